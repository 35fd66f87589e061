VERSION 5.8 ;
MACRO ov_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END ov_inv_1
END LIBRARY
