# Test case: the size of hs_inv_1, all that hasp-char reads of its LEF
MACRO hs_inv_1
  SIZE 1.44 BY 7.56 ;
END hs_inv_1
