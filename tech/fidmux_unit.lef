VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE fidmux_unit
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.33 ;
END fidmux_unit

END LIBRARY
