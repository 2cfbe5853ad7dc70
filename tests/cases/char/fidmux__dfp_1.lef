MACRO fidmux__dfp_1
  CLASS CORE ;
  SIZE 6.900 BY 3.330 ;
END fidmux__dfp_1
