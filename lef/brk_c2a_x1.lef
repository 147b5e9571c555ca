VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
PROPERTYDEFINITIONS
  MACRO brenkSites INTEGER ;
  MACRO brenkPinTracks STRING ;
END PROPERTYDEFINITIONS
MACRO brk_c2a_x1
  CLASS CORE ;
  FOREIGN brk_c2a_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PROPERTY brenkSites 9 ;
  PROPERTY brenkPinTracks "a:0.48@1.720 b:1.44@1.720 q:3.84@1.365-2.055" ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.098800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.615 0.625 1.825 ;
    END
  END a
  PIN b
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.098800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.615 1.585 1.825 ;
    END
  END b
  PIN q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.098800 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.220 4.010 2.200 ;
    END
  END q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.230 2.380 0.490 3.560 ;
        RECT 3.290 2.380 3.550 3.560 ;
        RECT 3.800 2.380 4.060 2.800 ;
        RECT 0.790 2.165 0.950 2.345 ;
        RECT 3.850 2.200 4.010 2.380 ;
        RECT 0.790 2.005 3.550 2.165 ;
        RECT 0.315 1.615 0.335 1.825 ;
        RECT 0.625 1.615 0.765 1.825 ;
        RECT 1.585 1.615 1.765 1.825 ;
        RECT 2.015 1.640 3.735 1.800 ;
        RECT 0.280 1.275 2.480 1.435 ;
        RECT 0.280 1.055 0.440 1.275 ;
        RECT 0.230 0.795 0.490 1.055 ;
        RECT 1.300 1.055 1.460 1.275 ;
        RECT 3.850 1.040 4.010 1.220 ;
        RECT 3.290 0.220 3.550 1.040 ;
        RECT 3.800 0.810 4.060 1.040 ;
        RECT 0.740 2.345 0.895 2.635 ;
        RECT 0.740 0.780 0.895 1.070 ;
        RECT 0.895 2.345 1.025 2.635 ;
        RECT 0.895 0.780 1.025 1.070 ;
        RECT 1.025 2.345 1.985 3.560 ;
        RECT 1.025 0.220 1.985 1.070 ;
        RECT 1.985 0.220 3.040 2.800 ;
      LAYER Metal2 ;
        RECT 0.860 0.780 1.060 2.635 ;
        RECT 2.780 0.780 2.980 2.735 ;
  END
END brk_c2a_x1
END LIBRARY
