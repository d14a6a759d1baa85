VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hs_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hs_inv_1 0 0 ;
  SIZE 1.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2808 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.575 0.865 1.785 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7344 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 0.735 1.345 0.945 ;
        RECT 0.685 0.55 0.845 0.735 ;
        RECT 0.685 0.945 0.845 1.15 ;
        RECT 1.12 0.945 1.28 2.835 ;
        RECT 1.055 2.835 1.345 3.045 ;
        RECT 0.685 3.675 1.345 3.885 ;
        RECT 0.685 3.885 0.845 6.28 ;
      LAYER Metal2 ;
        RECT 1.1 2.795 1.3 3.925 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 1.44 7.78 ;
        RECT 0.175 5 0.335 7.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.175 0.22 0.335 1.15 ;
    END
  END VSS
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.24 1.44 3.48 ;
    END
  END VDDH
END hs_inv_1

END LIBRARY
