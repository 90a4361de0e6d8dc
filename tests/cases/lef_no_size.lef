# Hand-written macros for the area reader

VERSION 5.8 ;

MACRO SIZED_CELL
  CLASS CORE ;
  SIZE 0.216 BY 0.27 ;
END SIZED_CELL

MACRO UNSIZED_CELL
  CLASS CORE ;
  ORIGIN 0 0 ;
  PIN A
    DIRECTION INPUT ;
  END A
END UNSIZED_CELL

END LIBRARY
