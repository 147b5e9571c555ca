VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
PROPERTYDEFINITIONS
  MACRO brenkSites INTEGER ;
  MACRO brenkPinTracks STRING ;
END PROPERTYDEFINITIONS
MACRO brk_c2r_x1
  CLASS CORE ;
  FOREIGN brk_c2r_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PROPERTY brenkSites 12 ;
  PROPERTY brenkPinTracks "a:3.84@3.085-3.275 b:1.92@3.085-3.275 rn:5.28@1.355-1.720 q:0.96@1.365-2.055" ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.234000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 2.980 3.985 3.380 ;
    END
  END a
  PIN b
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.234000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 2.980 2.065 3.380 ;
    END
  END b
  PIN rn
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 1.250 5.425 1.825 ;
    END
  END rn
  PIN q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.234000 ;
    ANTENNADIFFAREA 0.353400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.790 1.220 1.065 2.200 ;
    END
  END q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.760 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.760 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.230 2.380 0.490 3.560 ;
        RECT 0.740 2.380 1.000 2.800 ;
        RECT 1.250 2.380 1.510 3.560 ;
        RECT 2.065 2.980 2.275 3.380 ;
        RECT 1.760 2.415 2.025 2.765 ;
        RECT 2.270 2.380 2.530 2.740 ;
        RECT 3.545 2.980 3.695 3.380 ;
        RECT 3.290 2.380 3.550 2.740 ;
        RECT 3.800 2.705 4.060 2.740 ;
        RECT 3.735 2.415 4.060 2.705 ;
        RECT 4.310 2.380 4.570 2.740 ;
        RECT 5.330 2.380 5.590 2.740 ;
        RECT 0.790 2.200 0.950 2.380 ;
        RECT 5.380 2.165 5.540 2.380 ;
        RECT 1.250 2.005 5.540 2.165 ;
        RECT 2.015 1.640 4.825 1.800 ;
        RECT 1.065 1.275 3.040 1.435 ;
        RECT 5.075 1.250 5.135 1.825 ;
        RECT 0.790 1.040 0.950 1.220 ;
        RECT 0.230 0.220 0.490 1.040 ;
        RECT 0.740 0.810 1.000 1.040 ;
        RECT 1.250 0.220 1.510 1.040 ;
        RECT 4.820 0.795 5.080 1.055 ;
        RECT 5.330 0.220 5.590 1.055 ;
        RECT 1.760 0.720 2.465 2.415 ;
        RECT 2.465 0.440 3.295 3.560 ;
        RECT 3.295 0.440 4.385 2.415 ;
        RECT 4.385 0.440 4.735 1.055 ;
        RECT 4.820 2.380 5.080 3.560 ;
        RECT 4.735 0.440 5.030 0.795 ;
      LAYER Metal2 ;
        RECT 1.820 0.780 2.020 2.705 ;
        RECT 3.740 0.780 3.940 2.705 ;
  END
END brk_c2r_x1
END LIBRARY
