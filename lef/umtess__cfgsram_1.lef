VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umtess__cfgsram_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN umtess__cfgsram_1 0 0 ;
  SIZE 2.76 BY 2.38 ;
  SYMMETRY X Y ;
  SITE umtess_7t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.245 0.255 0.415 0.845 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.345 0.255 2.515 0.845 ;
    END
  END D_N
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.335 1.015 0.505 1.345 ;
        RECT 2.255 1.015 2.425 1.345 ;
      LAYER met1 ;
        RECT 0.275 1.075 2.485 1.305 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.675 0.255 0.845 2.025 ;
        RECT 0.595 1.855 0.925 2.025 ;
        RECT 0.675 1.435 1.745 1.605 ;
        RECT 1.575 1.015 1.745 1.605 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.915 0.255 2.085 2.025 ;
        RECT 1.835 1.855 2.165 2.025 ;
        RECT 1.015 0.675 2.085 0.845 ;
        RECT 1.015 0.675 1.345 1.265 ;
    END
  END Q_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 2.76 0.085 ;
        RECT 1.215 0 1.545 0.505 ;
      LAYER met1 ;
        RECT 0 -0.17 2.76 0.17 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 2.76 1.28 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 1.28 2.76 2.38 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0 2.295 2.76 2.465 ;
        RECT 1.295 1.775 1.465 2.38 ;
      LAYER met1 ;
        RECT 0 2.21 2.76 2.55 ;
    END
  END VPWR
END umtess__cfgsram_1

END LIBRARY
