VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umtess__fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN umtess__fill_2 0 0 ;
  SIZE 0.92 BY 2.38 ;
  SYMMETRY X Y ;
  SITE umtess_7t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 0.92 0.085 ;
      LAYER met1 ;
        RECT 0 -0.17 0.92 0.17 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 0.92 1.28 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 1.28 0.92 2.38 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0 2.295 0.92 2.465 ;
      LAYER met1 ;
        RECT 0 2.21 0.92 2.55 ;
    END
  END VPWR
END umtess__fill_2

END LIBRARY
