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
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PROPERTY brenkSites 8 ;
  PROPERTY brenkPinTracks "a:0.48@1.355-1.720 b:1.44@2.945-3.275 q:2.88@1.365-2.055" ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.098800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.250 0.625 1.825 ;
    END
  END a
  PIN b
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.098800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 2.840 1.585 3.380 ;
    END
  END b
  PIN q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.098800 ;
    ANTENNADIFFAREA 0.353400 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 1.220 2.985 2.200 ;
    END
  END q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.200 2.380 0.460 2.600 ;
        RECT 0.710 2.380 0.970 3.560 ;
        RECT 1.585 2.840 1.735 3.380 ;
        RECT 1.150 2.380 1.550 2.615 ;
        RECT 1.730 2.380 1.990 2.600 ;
        RECT 2.240 2.380 2.500 3.560 ;
        RECT 2.750 2.380 3.010 2.800 ;
        RECT 3.260 2.380 3.520 3.560 ;
        RECT 0.250 2.165 0.410 2.380 ;
        RECT 2.800 2.200 2.960 2.380 ;
        RECT 0.250 2.005 2.500 2.165 ;
        RECT 0.625 1.250 0.715 1.825 ;
        RECT 0.965 1.275 2.775 1.435 ;
        RECT 0.200 0.220 0.460 1.055 ;
        RECT 0.710 0.795 0.970 1.055 ;
        RECT 2.800 1.040 2.960 1.220 ;
        RECT 2.240 0.220 2.500 1.040 ;
        RECT 2.750 0.810 3.010 1.040 ;
        RECT 3.260 0.220 3.520 1.040 ;
        RECT 0.760 0.440 0.895 0.795 ;
        RECT 0.895 0.440 1.025 0.795 ;
        RECT 1.025 0.440 1.985 2.380 ;
        RECT 1.985 0.795 1.990 1.055 ;
      LAYER Metal2 ;
        RECT 1.340 0.780 1.540 2.230 ;
  END
END brk_c2a_x1
END LIBRARY
