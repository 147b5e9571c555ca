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
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PROPERTY brenkSites 13 ;
  PROPERTY brenkPinTracks "a:5.28@1.355 b:3.36@1.720 rn:1.92@1.720 q:0.48@1.365-2.055" ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.197600 ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 1.250 5.425 1.460 ;
    END
  END a
  PIN b
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.197600 ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 1.615 3.505 1.825 ;
    END
  END b
  PIN rn
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.098800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.615 2.065 1.825 ;
    END
  END rn
  PIN q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.197600 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.220 0.585 2.200 ;
    END
  END q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.260 2.380 0.520 2.800 ;
        RECT 0.770 2.380 1.030 3.560 ;
        RECT 0.310 2.200 0.470 2.380 ;
        RECT 2.140 2.165 2.300 2.380 ;
        RECT 5.655 2.345 5.920 2.695 ;
        RECT 3.670 2.165 3.830 2.345 ;
        RECT 5.710 2.165 5.870 2.345 ;
        RECT 0.770 2.005 5.870 2.165 ;
        RECT 2.065 1.615 2.605 1.825 ;
        RECT 2.855 1.640 3.215 1.800 ;
        RECT 3.505 1.640 5.665 1.800 ;
        RECT 1.295 1.435 1.585 1.460 ;
        RECT 0.585 1.275 3.880 1.435 ;
        RECT 1.295 1.250 1.585 1.275 ;
        RECT 4.640 1.250 5.135 1.460 ;
        RECT 0.310 1.040 0.470 1.220 ;
        RECT 0.260 0.810 0.520 1.040 ;
        RECT 0.770 0.220 1.030 1.040 ;
        RECT 4.640 0.795 4.900 1.055 ;
        RECT 5.100 0.795 5.460 1.055 ;
        RECT 5.655 0.720 5.920 1.070 ;
        RECT 1.280 0.720 1.375 2.800 ;
        RECT 1.375 2.380 2.350 2.800 ;
        RECT 1.375 0.220 2.350 1.070 ;
        RECT 2.600 0.440 2.815 3.560 ;
        RECT 2.815 2.345 3.905 3.560 ;
        RECT 2.815 0.440 3.905 1.070 ;
        RECT 3.905 0.440 4.735 3.560 ;
        RECT 4.735 2.380 5.475 3.560 ;
        RECT 4.735 0.440 4.850 0.795 ;
      LAYER Metal2 ;
        RECT 1.340 0.780 1.540 2.735 ;
        RECT 3.740 0.780 3.940 2.635 ;
        RECT 5.660 0.780 5.860 2.635 ;
  END
END brk_c2r_x1
END LIBRARY
