# ============================================================================
# lefread_garbled.lef   brk_c2_x1 with a RECT of three numbers
# ============================================================================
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
  PROPERTY brenkPinTracks "a:1.44@2.945-3.275 b:0.96@1.720-2.085,1.92@2.085 q:7.68@1.585-1.820" ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.197600 ;
    PORT
      LAYER Metal1 ;
        RECT 1.210 2.840 1.660 3.380 ;
    END
  END a
  PIN b
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.197600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.165 1.105 2.190 ;
        RECT 1.775 2.165 2.065 2.190 ;
        RECT 0.515 2.005 3.325 ;
        RECT 0.815 1.615 1.105 2.005 ;
        RECT 1.775 1.980 2.065 2.005 ;
    END
  END b
  PIN q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 7.670 1.965 7.930 3.125 ;
        RECT 7.575 1.440 7.930 1.965 ;
        RECT 7.670 0.660 7.930 1.440 ;
    END
  END q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.160 4.000 ;
        RECT 0.770 2.380 1.030 3.560 ;
        RECT 6.140 2.380 6.400 3.560 ;
        RECT 7.160 2.145 7.420 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.770 0.220 1.030 1.055 ;
        RECT 6.140 0.220 6.400 1.055 ;
        RECT 7.160 0.220 7.420 1.260 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.735 3.340 3.025 3.365 ;
        RECT 4.175 3.340 4.465 3.365 ;
        RECT 1.840 3.180 5.330 3.340 ;
        RECT 0.260 2.345 0.585 2.635 ;
        RECT 1.225 2.345 1.545 2.635 ;
        RECT 1.840 2.600 2.000 3.180 ;
        RECT 2.735 3.155 3.025 3.180 ;
        RECT 4.175 3.155 4.465 3.180 ;
        RECT 3.695 2.975 3.985 3.000 ;
        RECT 2.860 2.815 4.310 2.975 ;
        RECT 1.790 2.380 2.050 2.600 ;
        RECT 2.295 2.345 2.560 2.695 ;
        RECT 2.860 2.600 3.020 2.815 ;
        RECT 3.695 2.790 4.310 2.815 ;
        RECT 2.810 2.380 3.070 2.600 ;
        RECT 3.255 2.345 3.580 2.635 ;
        RECT 4.150 2.600 4.310 2.790 ;
        RECT 4.100 2.380 4.360 2.600 ;
        RECT 4.610 2.345 4.905 2.660 ;
        RECT 5.170 2.600 5.330 3.180 ;
        RECT 5.120 2.380 5.380 2.600 ;
        RECT 5.630 2.345 5.890 2.705 ;
        RECT 6.615 2.345 6.910 2.660 ;
        RECT 6.700 2.165 6.860 2.345 ;
        RECT 4.865 2.005 6.860 2.165 ;
        RECT 1.295 1.800 1.585 1.825 ;
        RECT 3.215 1.800 3.505 1.825 ;
        RECT 1.295 1.640 3.505 1.800 ;
        RECT 1.295 1.615 1.585 1.640 ;
        RECT 3.215 1.615 3.505 1.640 ;
        RECT 4.655 1.800 4.945 1.825 ;
        RECT 4.655 1.640 7.165 1.800 ;
        RECT 4.655 1.615 4.945 1.640 ;
        RECT 0.335 1.435 0.625 1.460 ;
        RECT 2.255 1.435 2.545 1.460 ;
        RECT 5.615 1.435 5.905 1.460 ;
        RECT 0.335 1.275 2.815 1.435 ;
        RECT 4.355 1.275 5.905 1.435 ;
        RECT 0.335 1.250 0.625 1.275 ;
        RECT 2.255 1.250 2.545 1.275 ;
        RECT 5.615 1.250 5.905 1.275 ;
        RECT 0.260 0.780 0.585 1.070 ;
        RECT 1.280 0.720 1.545 1.070 ;
        RECT 1.790 0.795 2.050 1.055 ;
        RECT 1.840 0.600 2.000 0.795 ;
        RECT 2.240 0.780 2.560 1.070 ;
        RECT 2.750 0.780 3.070 1.070 ;
        RECT 3.255 0.780 3.580 1.070 ;
        RECT 4.100 0.780 4.425 1.070 ;
        RECT 4.610 0.780 4.930 1.070 ;
        RECT 5.120 0.795 5.380 1.055 ;
        RECT 3.695 0.600 3.985 0.625 ;
        RECT 5.170 0.600 5.330 0.795 ;
        RECT 5.630 0.710 5.890 1.070 ;
        RECT 6.615 0.755 6.910 1.070 ;
        RECT 1.840 0.440 5.330 0.600 ;
        RECT 3.695 0.415 3.985 0.440 ;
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
