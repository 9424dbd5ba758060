VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umtess__famirror_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN umtess__famirror_1 0 0 ;
  SIZE 8.74 BY 2.38 ;
  SYMMETRY X Y ;
  SITE umtess_7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.935 1.095 1.105 1.425 ;
        RECT 2.575 1.095 2.745 1.425 ;
        RECT 4.625 1.095 4.795 1.425 ;
        RECT 6.975 1.095 7.145 1.425 ;
      LAYER met1 ;
        RECT 0.875 1.075 1.165 1.305 ;
        RECT 2.515 1.075 2.805 1.305 ;
        RECT 4.565 1.075 4.855 1.305 ;
        RECT 6.915 1.075 7.205 1.305 ;
        RECT 1.02 1.12 7.06 1.26 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.455 1.095 0.625 1.425 ;
        RECT 0.455 1.095 0.625 1.615 ;
        RECT 2.095 1.095 2.265 1.425 ;
        RECT 2.095 1.095 2.265 1.615 ;
        RECT 5.105 1.095 5.275 1.425 ;
        RECT 5.105 1.095 5.275 1.615 ;
        RECT 6.495 1.095 6.665 1.425 ;
        RECT 6.495 1.095 6.665 1.615 ;
      LAYER met1 ;
        RECT 0.395 1.415 0.685 1.645 ;
        RECT 2.035 1.415 2.325 1.645 ;
        RECT 5.045 1.415 5.335 1.645 ;
        RECT 6.435 1.415 6.725 1.645 ;
        RECT 0.54 1.46 6.58 1.6 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 1.095 1.585 1.425 ;
        RECT 1.415 0.755 1.585 1.425 ;
        RECT 6.015 1.095 6.185 1.425 ;
        RECT 6.015 0.755 6.185 1.425 ;
      LAYER met1 ;
        RECT 1.355 0.735 1.645 0.965 ;
        RECT 5.955 0.735 6.245 0.965 ;
        RECT 1.5 0.78 6.1 0.92 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.395 0.255 3.565 0.585 ;
        RECT 3.395 1.785 3.565 2.115 ;
        RECT 3.395 0.42 3.565 1.95 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.355 0.255 8.525 0.585 ;
        RECT 8.355 1.785 8.525 2.115 ;
        RECT 8.355 0.42 8.525 1.95 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 8.74 0.085 ;
        RECT 0.695 0.255 0.865 0.585 ;
        RECT 0.695 0 0.865 0.42 ;
        RECT 2.815 0.255 2.985 0.585 ;
        RECT 2.815 0 2.985 0.42 ;
        RECT 4.865 0.255 5.035 0.585 ;
        RECT 4.865 0 5.035 0.42 ;
        RECT 5.775 0.255 5.945 0.585 ;
        RECT 5.775 0 5.945 0.42 ;
        RECT 7.875 0.255 8.045 0.585 ;
        RECT 7.875 0 8.045 0.42 ;
      LAYER met1 ;
        RECT 0 -0.17 8.74 0.17 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 8.74 1.28 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 1.28 8.74 2.38 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0 2.295 8.74 2.465 ;
        RECT 0.695 1.785 0.865 2.115 ;
        RECT 0.695 1.95 0.865 2.38 ;
        RECT 2.815 1.785 2.985 2.115 ;
        RECT 2.815 1.95 2.985 2.38 ;
        RECT 4.865 1.785 5.035 2.115 ;
        RECT 4.865 1.95 5.035 2.38 ;
        RECT 5.775 1.785 5.945 2.115 ;
        RECT 5.775 1.95 5.945 2.38 ;
        RECT 7.875 1.785 8.045 2.115 ;
        RECT 7.875 1.95 8.045 2.38 ;
      LAYER met1 ;
        RECT 0 2.21 8.74 2.55 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 3.055 1.095 3.225 1.425 ;
        RECT 3.055 0.755 3.225 1.425 ;
        RECT 8.015 1.095 8.185 1.425 ;
        RECT 0.215 0.255 0.385 0.585 ;
        RECT 0.215 1.785 0.385 2.115 ;
        RECT 1.175 0.255 1.345 0.585 ;
        RECT 1.175 1.785 1.345 2.115 ;
        RECT 1.755 0.255 1.925 0.585 ;
        RECT 1.755 1.785 1.925 2.115 ;
        RECT 1.755 0.42 1.925 1.95 ;
        RECT 3.955 0.255 4.125 0.585 ;
        RECT 3.955 1.785 4.125 2.115 ;
        RECT 3.955 0.42 4.125 1.95 ;
        RECT 4.385 0.255 4.555 0.585 ;
        RECT 4.385 1.785 4.555 2.115 ;
        RECT 5.345 0.255 5.515 0.585 ;
        RECT 5.345 1.785 5.515 2.115 ;
        RECT 7.315 0.255 7.485 0.585 ;
        RECT 7.315 1.785 7.485 2.115 ;
        RECT 7.315 0.42 7.485 1.95 ;
        RECT 1.755 0.755 3.225 0.925 ;
        RECT 4.385 0.42 4.555 0.925 ;
        RECT 5.345 0.42 5.515 0.925 ;
        RECT 4.385 0.755 5.515 0.925 ;
        RECT 7.4 1.175 8.1 1.345 ;
      LAYER met1 ;
        RECT 0.155 0.31 0.445 0.54 ;
        RECT 1.115 0.31 1.405 0.54 ;
        RECT 0.3 0.31 1.26 0.54 ;
        RECT 0.155 1.835 0.445 2.065 ;
        RECT 1.115 1.835 1.405 2.065 ;
        RECT 0.3 1.835 1.26 2.065 ;
        RECT 4.325 1.835 4.615 2.065 ;
        RECT 5.285 1.835 5.575 2.065 ;
        RECT 4.47 1.835 5.43 2.065 ;
        RECT 3.895 0.31 4.185 0.54 ;
        RECT 7.255 0.31 7.545 0.54 ;
        RECT 4.04 0.355 7.4 0.495 ;
  END
END umtess__famirror_1

END LIBRARY
