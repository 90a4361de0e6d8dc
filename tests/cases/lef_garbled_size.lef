# Hand-written macro whose SIZE height is not a number

VERSION 5.8 ;

MACRO GARBLED_CELL
  CLASS CORE ;
  SIZE 0.216 BY 0.2x7 ;
END GARBLED_CELL

END LIBRARY
