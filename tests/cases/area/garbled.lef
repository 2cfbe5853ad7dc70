VERSION 5.7 ;
MACRO fidmux__mux2i_1
  CLASS CORE ;
  SIZE 3.840 BY ;
END fidmux__mux2i_1
END LIBRARY
