# Test input: an input with no gate area, an output with no diffusion area, and a supply with a gate area
VERSION 5.8 ;

MACRO tc_inv
  CLASS CORE ;
  SIZE 1.44 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 1.575 0.79 1.785 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.65 0.735 1.27 0.945 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.155 1.44 0.155 ;
    END
  END VSS
END tc_inv

END LIBRARY
