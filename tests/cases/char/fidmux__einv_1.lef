MACRO fidmux__einv_1
  CLASS CORE ;
  SIZE 2.400 BY 3.330 ;
END fidmux__einv_1
