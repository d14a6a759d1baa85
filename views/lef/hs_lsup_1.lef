VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hs_lsup_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hs_lsup_1 0 0 ;
  SIZE 15.36 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.2331 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 4.515 0.865 4.725 ;
        RECT 0.38 4.095 13.96 4.305 ;
        RECT 0.64 4.305 0.8 4.515 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3332 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.655 1.155 11.425 1.365 ;
        RECT 11.995 0.735 12.155 1.155 ;
        RECT 9.945 1.155 12.155 1.365 ;
        RECT 9.945 1.365 10.105 2.16 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 15.36 7.78 ;
        RECT 0.175 5.075 0.335 7.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.36 0.22 ;
        RECT 12.825 0.22 12.985 1.05 ;
        RECT 0.175 0.22 0.335 1.1 ;
        RECT 1.525 0.22 1.685 2.85 ;
        RECT 14.165 0.22 14.325 2.85 ;
    END
  END VSS
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.24 15.36 3.48 ;
        RECT 6.275 1.55 6.435 3.24 ;
        RECT 9.165 1.56 9.325 3.24 ;
        RECT 10.455 1.56 10.615 3.24 ;
    END
  END VDDH
  OBS
    LAYER Metal1 ;
      RECT 5.035 0.735 11.425 0.945 ;
      RECT 2.355 0.89 2.515 1.155 ;
      RECT 2.355 1.155 7.04 1.365 ;
      RECT 13.335 0.89 13.495 1.575 ;
      RECT 11.135 1.575 13.495 1.785 ;
      RECT 3.895 1.365 4.055 2.205 ;
      RECT 8.655 0.945 8.815 2.205 ;
      RECT 6.88 1.365 7.04 2.415 ;
      RECT 13.335 1.785 13.495 2.415 ;
      RECT 6.88 2.415 7.675 2.625 ;
      RECT 12.36 2.415 13.495 2.625 ;
      RECT 0.685 0.5 0.845 2.835 ;
      RECT 2.355 1.365 2.515 2.85 ;
      RECT 13.335 2.625 13.495 2.85 ;
      RECT 0.685 2.835 1.345 3.045 ;
      RECT 1.055 3.675 2.15 3.885 ;
      RECT 1.055 4.515 1.345 4.725 ;
      RECT 1.12 4.725 1.28 4.935 ;
      RECT 0.685 4.935 1.28 5.145 ;
      RECT 0.685 5.145 0.845 6.015 ;
    LAYER Metal2 ;
      RECT 11.18 0.695 11.38 1.825 ;
      RECT 1.1 2.795 1.3 4.765 ;
  END
END hs_lsup_1

END LIBRARY
