# Written by odrel.views.lef from the cell's GDS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO odrel_relaxed__xor2_1
  CLASS CORE ;
  FOREIGN odrel_relaxed__xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE odrel_dh ;
  PIN A
    ANTENNAGATEAREA  0.430500 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.675 1.075 2.845 2.295 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA  0.430500 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 4.085 1.235 4.675 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
        RECT 0.315 0.240 2.905 0.475 ;
        RECT 0.315 4.965 2.905 5.200 ;
        RECT 0.000 5.200 3.220 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 1.305 ;
        RECT 0.000 4.135 3.220 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.410 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN X
    ANTENNADIFFAREA  0.470000 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.675 3.145 2.845 4.795 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.835 0.255 1.005 0.815 ;
        RECT 1.295 0.255 1.465 0.585 ;
        RECT 1.755 0.255 1.925 0.815 ;
        RECT 0.375 0.645 0.545 3.965 ;
        RECT 1.525 1.025 1.695 1.355 ;
        RECT 0.835 1.625 1.005 2.295 ;
        RECT 1.755 1.625 1.925 2.805 ;
        RECT 1.295 2.635 1.465 3.915 ;
        RECT 2.215 2.955 2.385 3.625 ;
        RECT 0.835 3.145 1.005 3.915 ;
        RECT 1.755 3.145 1.925 3.625 ;
        RECT 1.985 3.795 2.155 4.415 ;
        RECT 1.755 4.625 1.925 5.185 ;
        RECT 0.835 4.855 1.005 5.185 ;
        RECT 2.215 4.855 2.385 5.185 ;
      LAYER met1 ;
        RECT 0.315 0.615 1.985 0.845 ;
        RECT 1.465 1.045 2.905 1.275 ;
        RECT 0.315 1.875 1.065 2.105 ;
        RECT 0.775 3.115 1.985 3.345 ;
        RECT 2.155 3.115 2.905 3.345 ;
        RECT 0.315 3.765 2.215 3.995 ;
        RECT 1.695 4.595 2.905 4.825 ;
  END
END odrel_relaxed__xor2_1
END LIBRARY
