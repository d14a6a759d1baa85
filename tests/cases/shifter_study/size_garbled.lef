# A LEF whose SIZE is not two numbers
MACRO hs_lsup_1
  CLASS CORE ;
  SIZE 15.36 BY 7,56 ;
END hs_lsup_1
