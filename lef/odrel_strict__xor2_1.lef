# Written by odrel.views.lef from the cell's GDS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO odrel_strict__xor2_1
  CLASS CORE ;
  FOREIGN odrel_strict__xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE odrel_dh ;
  PIN A
    ANTENNAGATEAREA  0.318000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.045 2.615 2.295 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA  0.318000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 3.145 2.155 4.455 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
        RECT 0.315 0.240 5.665 0.475 ;
        RECT 0.315 4.965 5.665 5.200 ;
        RECT 0.000 5.200 5.980 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 1.305 ;
        RECT 0.000 4.135 5.980 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.170 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  PIN X
    ANTENNADIFFAREA  0.286400 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.415 0.545 4.795 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 1.755 0.255 1.925 0.815 ;
        RECT 2.215 0.255 2.385 0.585 ;
        RECT 2.675 0.255 2.845 0.815 ;
        RECT 5.435 0.645 5.605 4.055 ;
        RECT 4.285 0.905 4.455 1.235 ;
        RECT 1.985 0.985 2.155 1.955 ;
        RECT 0.835 1.045 1.005 4.025 ;
        RECT 4.975 1.415 5.145 3.555 ;
        RECT 1.295 1.785 1.465 4.425 ;
        RECT 3.595 1.885 3.765 2.295 ;
        RECT 4.515 1.885 4.685 2.805 ;
        RECT 4.055 2.635 4.225 3.555 ;
        RECT 3.595 3.145 3.765 3.555 ;
        RECT 4.515 3.145 4.685 3.555 ;
        RECT 2.445 3.705 2.615 4.035 ;
        RECT 2.905 3.885 3.075 4.455 ;
        RECT 4.745 3.885 4.915 4.595 ;
        RECT 3.825 4.255 3.995 4.595 ;
        RECT 2.675 4.625 2.845 5.185 ;
        RECT 1.755 4.855 1.925 5.185 ;
        RECT 3.135 4.855 3.305 5.185 ;
      LAYER met1 ;
        RECT 1.695 0.615 5.665 0.845 ;
        RECT 0.775 1.015 4.515 1.245 ;
        RECT 0.315 1.385 5.205 1.615 ;
        RECT 1.235 1.755 2.215 1.985 ;
        RECT 3.535 2.095 5.665 2.325 ;
        RECT 3.535 3.115 4.745 3.345 ;
        RECT 0.775 3.825 2.675 4.055 ;
        RECT 2.845 3.855 5.665 4.085 ;
        RECT 1.235 4.225 4.055 4.455 ;
        RECT 0.315 4.595 2.905 4.825 ;
  END
END odrel_strict__xor2_1
END LIBRARY
