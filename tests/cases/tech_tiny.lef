# Made-up test input, not taken from any kit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  LAYER LEF58_WIDTHTABLE STRING ;
END PROPERTYDEFINITIONS

LAYER V0
  TYPE CUT ;
  WIDTH 0.02 ;
END V0

LAYER M1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.04 ;
  WIDTH 0.02 ; # min width
  SPACING 0.02 ;
END M1

LAYER M2
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PROPERTY LEF58_WIDTHTABLE "
  WIDTHTABLE 0.5 0.9 ;
  WIDTH 0.7 ;
  " ;
  WIDTH 0.03 ;
  PITCH 0.05 0.06 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0.0
    WIDTH 0.0 0.03
    WIDTH 0.9 0.08 ;
END M2

LAYER V2
  TYPE CUT ;
  WIDTH 0.03 ;
END V2

LAYER M3
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.08 0.07 ;
  WIDTH 0.04 ;
END M3

VIA VIA23 DEFAULT
  LAYER M2 ;
    RECT -0.02 -0.02 0.02 0.02 ;
  LAYER M3 ;
    RECT -0.02 -0.02 0.02 0.02 ;
END VIA23

END LIBRARY
