VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hs_lsup_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hs_lsup_1 0 0 ;
  SIZE 18.24 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.367 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 4.515 0.865 4.725 ;
        RECT 0.38 4.095 16.74 4.305 ;
        RECT 0.64 4.305 0.8 4.515 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.9032 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.155 2.785 1.365 ;
        RECT 2.355 0.89 2.515 1.155 ;
        RECT 2.355 1.365 2.515 2.415 ;
        RECT 2.355 2.415 2.72 2.835 ;
        RECT 4.015 0.89 4.175 2.835 ;
        RECT 7.215 1.56 7.375 2.835 ;
        RECT 2.355 2.835 2.785 2.85 ;
        RECT 2.495 2.85 2.785 3.045 ;
        RECT 3.935 2.835 4.225 3.045 ;
        RECT 6.815 2.835 7.375 3.045 ;
        RECT 2.495 4.515 7.105 4.725 ;
      LAYER Metal2 ;
        RECT 2.54 2.795 2.74 4.765 ;
        RECT 3.98 2.795 4.18 4.765 ;
        RECT 6.86 2.795 7.06 4.765 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 18.24 7.78 ;
        RECT 0.175 5.07 0.335 7.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
        RECT 0.175 0.22 0.335 1.45 ;
        RECT 1.525 0.22 1.685 2.85 ;
        RECT 3.185 0.22 3.345 2.85 ;
        RECT 4.845 0.22 5.005 2.85 ;
        RECT 16.945 0.22 17.105 2.85 ;
    END
  END VSS
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.24 18.24 3.48 ;
        RECT 7.995 1.56 8.155 3.24 ;
        RECT 11.285 1.55 11.445 3.24 ;
        RECT 14.575 1.56 14.735 3.24 ;
    END
  END VDDH
  OBS
    LAYER Metal1 ;
      RECT 7.555 0.735 14.225 0.945 ;
      RECT 5.675 0.89 5.835 1.155 ;
      RECT 14.065 0.945 14.225 1.155 ;
      RECT 16.115 0.89 16.275 1.155 ;
      RECT 5.675 1.155 11.84 1.365 ;
      RECT 14.065 1.155 16.275 1.365 ;
      RECT 8.505 1.365 8.665 2.205 ;
      RECT 14.065 1.365 14.225 2.205 ;
      RECT 11.68 1.365 11.84 2.415 ;
      RECT 11.68 2.415 12.885 2.625 ;
      RECT 0.685 0.51 0.845 2.835 ;
      RECT 5.675 1.365 5.835 2.85 ;
      RECT 16.115 1.365 16.275 2.85 ;
      RECT 0.685 2.835 1.345 3.045 ;
      RECT 1.055 3.675 5.47 3.885 ;
      RECT 1.055 4.515 1.345 4.725 ;
      RECT 1.12 4.725 1.28 4.935 ;
      RECT 0.685 4.935 1.28 5.145 ;
      RECT 0.685 5.145 0.845 6.69 ;
    LAYER Metal2 ;
      RECT 1.1 2.795 1.3 4.765 ;
  END
END hs_lsup_1

END LIBRARY
