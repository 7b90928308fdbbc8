VERSION 5.7 ;

MACRO sg13g2_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_2

MACRO sg13g2_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.88 BY three ;
  SITE CoreSite ;
END sg13g2_inv_4

END LIBRARY
