MACRO fidmux__mux2i_1
  CLASS CORE ;
  SIZE 3.840 BY 3.330 ;
END fidmux__mux2i_1
