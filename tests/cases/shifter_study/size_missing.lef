# A LEF with no SIZE
MACRO hs_lsup_1
  CLASS CORE ;
END hs_lsup_1
