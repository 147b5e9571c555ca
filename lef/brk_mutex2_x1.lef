VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
PROPERTYDEFINITIONS
  MACRO brenkSites INTEGER ;
  MACRO brenkPinTracks STRING ;
END PROPERTYDEFINITIONS
MACRO brk_mutex2_x1
  CLASS CORE ;
  FOREIGN brk_mutex2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PROPERTY brenkSites 26 ;
  PROPERTY brenkPinTracks "r1:6.24@1.720,7.20@1.720 r2:4.80@1.720,5.28@1.720 g1:1.92@1.585-1.820 g2:11.04@1.585-1.820" ;
  PIN r1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.095 1.615 7.345 1.825 ;
    END
  END r1
  PIN r2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.655 1.615 5.545 1.825 ;
    END
  END r2
  PIN g1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.489600 ;
    PORT
      LAYER Metal1 ;
        RECT 1.750 1.440 2.025 1.965 ;
    END
  END g1
  PIN g2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.489600 ;
    PORT
      LAYER Metal1 ;
        RECT 10.935 1.440 11.330 1.965 ;
    END
  END g2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.480 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.480 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.170 2.145 0.430 3.560 ;
        RECT 1.190 2.145 1.450 3.560 ;
        RECT 1.700 2.145 1.960 3.225 ;
        RECT 2.210 2.145 2.470 3.560 ;
        RECT 1.750 1.965 1.910 2.145 ;
        RECT 4.570 2.165 4.730 2.380 ;
        RECT 5.590 2.165 5.750 2.380 ;
        RECT 4.570 2.005 7.810 2.165 ;
        RECT 0.730 1.640 1.750 1.800 ;
        RECT 2.210 1.640 2.930 1.800 ;
        RECT 1.750 1.260 1.910 1.440 ;
        RECT 0.170 0.220 0.430 1.260 ;
        RECT 1.190 0.220 1.450 1.260 ;
        RECT 1.700 0.660 1.960 1.260 ;
        RECT 2.210 0.220 2.470 1.260 ;
        RECT 10.610 2.145 10.870 3.560 ;
        RECT 11.120 2.145 11.380 3.225 ;
        RECT 11.630 2.145 11.890 3.560 ;
        RECT 11.170 1.965 11.330 2.145 ;
        RECT 10.150 1.640 10.935 1.800 ;
        RECT 7.535 1.435 7.825 1.460 ;
        RECT 4.520 1.275 7.825 1.435 ;
        RECT 6.580 1.070 6.740 1.275 ;
        RECT 7.535 1.250 7.825 1.275 ;
        RECT 11.170 1.260 11.330 1.440 ;
        RECT 10.610 0.220 10.870 1.260 ;
        RECT 11.120 0.660 11.380 1.260 ;
        RECT 11.630 0.220 11.890 1.260 ;
        RECT 0.680 0.660 0.940 3.225 ;
        RECT 2.720 0.220 4.255 3.560 ;
        RECT 4.255 2.380 5.695 3.560 ;
        RECT 4.255 0.220 5.695 1.070 ;
        RECT 5.695 2.380 5.865 2.740 ;
        RECT 5.695 0.780 5.865 1.070 ;
        RECT 6.530 2.380 7.745 3.560 ;
        RECT 6.530 0.220 7.745 1.070 ;
        RECT 7.745 0.220 10.360 3.560 ;
      LAYER Metal2 ;
        RECT 5.660 0.780 5.860 2.705 ;
        RECT 6.620 0.780 6.820 2.705 ;
        RECT 7.580 1.210 7.780 2.705 ;
  END
END brk_mutex2_x1
END LIBRARY
