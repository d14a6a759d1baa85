# Test input: hs_inv_1's pins with a gate area that is not a number
VERSION 5.8 ;

MACRO tc_inv
  CLASS CORE ;
  SIZE 1.44 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.28o8 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 1.575 0.79 1.785 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7344 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.65 0.735 1.27 0.945 ;
    END
  END Y
END tc_inv

END LIBRARY
