VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE umtess_7t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 2.38 ;
END umtess_7t

END LIBRARY
