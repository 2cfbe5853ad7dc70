MACRO fidmux__inv_1
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
END fidmux__inv_1
