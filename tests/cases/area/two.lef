VERSION 5.7 ;
MACRO small_a
  CLASS CORE ;
  SIZE 0.92 BY 2.38 ;
END small_a
MACRO small_b
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
END small_b
MACRO no_size
  CLASS CORE ;
END no_size
MACRO bad_size
  SIZE 1.38 BY two ;
END bad_size
END LIBRARY
