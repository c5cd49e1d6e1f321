VERSION 5.7 ;
MACRO small_inv
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END small_inv
MACRO small_nosize
  CLASS CORE ;
END small_nosize
MACRO small_bad
  CLASS CORE ;
  SIZE 1.380 2.720 ;
END small_bad
END LIBRARY
