VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hs_lsdn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hs_lsdn_2 0 0 ;
  SIZE 6.72 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.615 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.855 4.515 6.625 4.725 ;
        RECT 2.4 4.515 6.625 4.725 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4688 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 4.095 0.865 4.305 ;
        RECT 0.175 0.55 0.335 1.575 ;
        RECT 1.195 0.55 1.355 1.575 ;
        RECT 0.175 1.575 1.355 1.785 ;
        RECT 0.64 1.785 0.8 1.995 ;
        RECT 0.575 1.995 0.865 2.205 ;
        RECT 0.575 3.675 0.865 3.885 ;
        RECT 0.64 3.885 0.8 4.095 ;
        RECT 0.175 4.305 0.335 4.515 ;
        RECT 0.175 4.515 1.355 4.725 ;
        RECT 0.175 4.725 0.335 6.28 ;
        RECT 1.195 4.725 1.355 6.28 ;
      LAYER Metal2 ;
        RECT 0.62 1.955 0.82 3.925 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 6.72 7.78 ;
        RECT 0.685 5 0.845 7.34 ;
        RECT 2.865 5.375 3.025 7.34 ;
        RECT 3.375 5.375 3.535 7.34 ;
        RECT 4.935 5.375 5.095 7.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 2.865 0.22 3.025 1.05 ;
        RECT 0.685 0.22 0.845 1.15 ;
    END
  END VSS
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.24 6.72 3.48 ;
    END
  END VDDH
  OBS
    LAYER Metal1 ;
      RECT 2.035 0.735 2.195 2.415 ;
      RECT 0.38 2.415 2.24 2.625 ;
      RECT 2.08 2.625 2.24 2.835 ;
      RECT 2.015 2.835 2.305 3.045 ;
      RECT 2.015 3.675 2.305 3.885 ;
      RECT 2.035 3.885 2.195 4.935 ;
      RECT 2.035 4.935 5.875 5.145 ;
      RECT 2.035 5.145 2.195 6.655 ;
      RECT 4.155 5.145 4.315 6.655 ;
      RECT 5.715 5.145 5.875 6.655 ;
    LAYER Metal2 ;
      RECT 2.06 2.795 2.26 3.925 ;
  END
END hs_lsdn_2

END LIBRARY
