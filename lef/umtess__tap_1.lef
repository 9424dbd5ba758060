VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umtess__tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN umtess__tap_1 0 0 ;
  SIZE 0.46 BY 2.38 ;
  SYMMETRY X Y ;
  SITE umtess_7t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 0.46 0.085 ;
        RECT 0.145 0 0.315 0.685 ;
      LAYER met1 ;
        RECT 0 -0.17 0.46 0.17 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0 2.295 0.46 2.465 ;
        RECT 0.145 1.695 0.315 2.38 ;
      LAYER met1 ;
        RECT 0 2.21 0.46 2.55 ;
    END
  END VPWR
END umtess__tap_1

END LIBRARY
