VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umtess__mux4pass_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN umtess__mux4pass_1 0 0 ;
  SIZE 6.9 BY 2.38 ;
  SYMMETRY X Y ;
  SITE umtess_7t ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.255 0.365 0.935 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.595 1.225 0.935 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.895 0.255 4.065 0.935 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.035 0.595 3.205 0.935 ;
    END
  END A3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.76 1.445 1.09 1.615 ;
        RECT 3.17 1.445 3.5 1.615 ;
        RECT 0.84 1.445 1.01 1.955 ;
        RECT 3.25 1.445 3.42 1.955 ;
        RECT 0.84 1.785 3.42 1.955 ;
    END
  END S0
  PIN S0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.36 1.365 0.53 1.695 ;
    END
  END S0_N
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.215 1.445 2.545 1.615 ;
    END
  END S1
  PIN S1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.715 1.445 2.045 1.615 ;
    END
  END S1_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.185 1.625 5.355 1.955 ;
        RECT 5.185 0.28 5.355 0.61 ;
      LAYER met1 ;
        RECT 5.125 0.33 5.415 0.56 ;
        RECT 5.125 1.755 5.415 1.985 ;
        RECT 5.2 0.33 5.34 1.985 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 6.9 0.085 ;
        RECT 5.615 0 5.785 0.525 ;
        RECT 6.52 0 6.69 0.525 ;
      LAYER met1 ;
        RECT 0 -0.17 6.9 0.17 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 6.9 1.28 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 1.28 6.9 2.38 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0 2.295 6.9 2.465 ;
        RECT 4.755 1.625 4.925 1.955 ;
        RECT 4.755 1.625 4.925 2.38 ;
        RECT 5.615 1.625 5.785 1.955 ;
        RECT 5.615 1.625 5.785 2.38 ;
      LAYER met1 ;
        RECT 0 2.21 6.9 2.55 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.625 0.255 0.795 0.925 ;
        RECT 1.615 0.255 1.785 0.925 ;
        RECT 2.475 0.255 2.645 0.925 ;
        RECT 3.465 0.255 3.635 0.925 ;
        RECT 0.625 0.255 1.785 0.425 ;
        RECT 2.475 0.255 3.635 0.425 ;
        RECT 2.045 0.255 2.215 1.275 ;
        RECT 2.045 1.105 3.84 1.275 ;
        RECT 3.67 1.105 3.84 1.425 ;
        RECT 3.67 1.255 6.045 1.425 ;
        RECT 3.975 1.625 4.145 1.955 ;
        RECT 3.975 1.255 4.145 1.955 ;
        RECT 6.245 1.625 6.415 1.955 ;
        RECT 6.09 0.575 6.26 0.905 ;
        RECT 5.875 1.095 6.045 1.425 ;
        RECT 5.195 0.845 5.695 1.015 ;
        RECT 5.525 0.755 6.415 0.925 ;
        RECT 6.245 0.755 6.415 1.955 ;
        RECT 6.09 0.575 6.26 0.925 ;
  END
END umtess__mux4pass_1

END LIBRARY
