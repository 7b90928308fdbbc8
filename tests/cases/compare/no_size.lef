VERSION 5.7 ;

MACRO sg13g2_inv_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END sg13g2_inv_8

MACRO sg13g2_inv_16
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_16

END LIBRARY
