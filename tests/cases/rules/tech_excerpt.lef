VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

LAYER Cont
  TYPE CUT ;
  SPACING 0.18 ;
  WIDTH 0.16 ;
END Cont

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  OFFSET 0.0 ;
  WIDTH 0.16 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00 10.00
  WIDTH 0.00 0.18 0.18 0.18
  WIDTH 0.30 0.18 0.22 0.22
  WIDTH 10.0 0.18 0.22 0.60 ;
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  OFFSET 0.0 ;
  WIDTH 0.20 ;
END Metal2

VIA Via1_XX DEFAULT
  LAYER Metal1 ;
    RECT -0.19 -0.1 0.19 0.1 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.145 -0.105 0.145 0.105 ;
END Via1_XX

END LIBRARY
