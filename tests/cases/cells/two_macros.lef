# Two macros whose names share a prefix, the longer one first
VERSION 5.7 ;
MACRO capin_12
  CLASS CORE ;
  SIZE 5.520 BY 2.720 ;
END capin_12
MACRO capin_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END capin_1
MACRO capin_nosize
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
END capin_nosize
MACRO capin_garbled
  CLASS CORE ;
  SIZE 1.380 BY ;
END capin_garbled
END LIBRARY
