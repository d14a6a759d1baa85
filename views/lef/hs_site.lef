VERSION 5.8 ;

SITE hs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END hs_site

END LIBRARY
