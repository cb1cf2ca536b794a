# Small macros for the kit reader tests
VERSION 5.7 ;

MACRO kit_sized
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END kit_sized

MACRO kit_nosize
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
END kit_nosize

MACRO kit_badsize
  CLASS CORE ;
  SIZE wide BY 2.720 ;
END kit_badsize

END LIBRARY
