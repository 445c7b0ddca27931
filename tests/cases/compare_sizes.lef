VERSION 5.7 ;
MACRO demo__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE demo ;
END demo__inv_1
MACRO demo__inv_2
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END demo__inv_2
MACRO demo__garbled_1
  CLASS CORE ;
  SIZE 1.380 2.720 ;
END demo__garbled_1
MACRO demo__text_1
  CLASS CORE ;
  SIZE wide BY 2.720 ;
END demo__text_1
MACRO demo__unsized_1
  CLASS CORE ;
END demo__unsized_1
END LIBRARY
