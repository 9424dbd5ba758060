VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umtess__cfglatch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN umtess__cfglatch_1 0 0 ;
  SIZE 4.14 BY 2.38 ;
  SYMMETRY X Y ;
  SITE umtess_7t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.695 0.29 2.865 0.62 ;
        RECT 2.695 1.7 2.865 2.03 ;
        RECT 2.695 0.29 2.865 2.03 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.55 1.175 1.88 1.345 ;
        RECT 3.595 1.095 3.765 1.425 ;
        RECT 1.55 1.175 1.88 1.53 ;
        RECT 3.595 1.095 3.765 1.53 ;
      LAYER met1 ;
        RECT 1.57 1.145 1.86 1.375 ;
        RECT 3.535 1.145 3.825 1.375 ;
        RECT 1.57 1.145 3.825 1.375 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.275 0.29 1.445 0.62 ;
        RECT 1.275 1.7 1.445 2.03 ;
        RECT 1.275 0.255 1.445 0.62 ;
        RECT 1.275 1.7 1.445 2.125 ;
      LAYER met1 ;
        RECT 1.245 0.31 1.475 0.6 ;
        RECT 1.245 1.72 1.475 2.01 ;
        RECT 1.29 0.31 1.43 2.01 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.03 1.175 1.36 1.345 ;
        RECT 0.29 0.29 0.46 0.62 ;
        RECT 0.29 1.7 0.46 2.03 ;
        RECT 0.29 0.29 0.46 2.03 ;
        RECT 1.03 1.175 1.36 1.36 ;
        RECT 0.29 1.36 1.36 1.53 ;
    END
  END Q_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 4.14 0.085 ;
        RECT 0.845 0.29 1.015 0.62 ;
        RECT 0.845 0 1.015 0.455 ;
        RECT 3.685 0.29 3.855 0.62 ;
        RECT 3.685 0 3.855 0.455 ;
      LAYER met1 ;
        RECT 0 -0.17 4.14 0.17 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 4.14 1.28 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 1.28 4.14 2.38 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0 2.295 4.14 2.465 ;
        RECT 0.845 1.7 1.015 2.03 ;
        RECT 0.845 1.865 1.015 2.38 ;
        RECT 3.685 1.7 3.855 2.03 ;
        RECT 3.685 1.865 3.855 2.38 ;
      LAYER met1 ;
        RECT 0 2.21 4.14 2.55 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.63 0.86 0.8 1.19 ;
        RECT 3.035 1 3.205 1.33 ;
        RECT 2.265 0.29 2.435 0.62 ;
        RECT 2.265 1.7 2.435 2.03 ;
        RECT 2.265 0.29 2.435 2.03 ;
        RECT 3.255 0.29 3.425 0.62 ;
        RECT 3.255 1.7 3.425 2.03 ;
        RECT 3.255 0.29 3.425 2.03 ;
        RECT 0.63 0.835 2.435 1.005 ;
        RECT 3.12 1 3.34 1.33 ;
  END
END umtess__cfglatch_1

END LIBRARY
