VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
PROPERTYDEFINITIONS
  MACRO brenkSites INTEGER ;
  MACRO brenkPinTracks STRING ;
END PROPERTYDEFINITIONS
MACRO brk_c2_x1
  CLASS CORE ;
  FOREIGN brk_c2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PROPERTY brenkSites 17 ;
  PROPERTY brenkPinTracks "a:1.44@2.945-3.275 b:0.96@1.720-2.085 q:7.68@1.585-1.820" ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.197600 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 2.840 1.585 3.380 ;
    END
  END a
  PIN b
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.197600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.615 1.105 2.190 ;
    END
  END b
  PIN q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 7.575 1.440 7.930 1.965 ;
    END
  END q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.160 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.260 2.345 0.585 2.635 ;
        RECT 0.770 2.380 1.030 3.560 ;
        RECT 1.280 2.840 1.295 3.380 ;
        RECT 1.840 3.180 5.330 3.340 ;
        RECT 1.225 2.345 1.545 2.635 ;
        RECT 1.840 2.600 2.000 3.180 ;
        RECT 1.790 2.380 2.050 2.600 ;
        RECT 0.515 2.005 0.815 2.165 ;
        RECT 1.105 2.005 3.325 2.165 ;
        RECT 7.160 2.145 7.420 3.560 ;
        RECT 7.670 1.965 7.930 3.125 ;
        RECT 1.295 1.800 1.585 1.825 ;
        RECT 1.295 1.640 3.505 1.800 ;
        RECT 1.295 1.615 1.585 1.640 ;
        RECT 0.335 1.435 0.625 1.460 ;
        RECT 0.335 1.275 2.815 1.435 ;
        RECT 0.335 1.250 0.625 1.275 ;
        RECT 0.260 0.780 0.585 1.070 ;
        RECT 7.160 0.220 7.420 1.260 ;
        RECT 7.670 0.660 7.930 1.440 ;
        RECT 0.770 0.220 0.895 1.055 ;
        RECT 0.895 0.220 1.505 1.070 ;
        RECT 1.505 0.440 1.985 1.070 ;
        RECT 1.985 0.220 7.165 3.560 ;
      LAYER Metal2 ;
        RECT 0.380 0.780 0.580 2.635 ;
        RECT 1.340 0.780 1.540 2.635 ;
        RECT 2.300 0.780 2.500 2.635 ;
        RECT 2.780 0.780 2.980 3.405 ;
        RECT 3.260 0.780 3.460 2.635 ;
        RECT 3.740 0.375 3.940 3.040 ;
        RECT 4.220 0.780 4.420 3.405 ;
        RECT 4.700 0.780 4.900 2.635 ;
        RECT 5.660 0.780 5.860 2.635 ;
        RECT 6.620 0.780 6.820 2.635 ;
  END
END brk_c2_x1
END LIBRARY
