# Hand-written macro that runs into the next one without its END line

VERSION 5.8 ;

MACRO OPEN_CELL
  CLASS CORE ;
  SIZE 0.216 BY 0.27 ;

MACRO NEXT_CELL
  CLASS CORE ;
  SIZE 0.108 BY 0.27 ;
END NEXT_CELL

END LIBRARY
