VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hs_lsup_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hs_lsup_1 0 0 ;
  SIZE 14.4 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 4.515 0.865 4.725 ;
        RECT 0.38 3.675 2.98 3.885 ;
        RECT 0.64 3.885 0.8 4.515 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.575 1.155 13.345 1.365 ;
        RECT 4.525 0.735 4.685 1.155 ;
        RECT 4.525 1.155 13.345 1.365 ;
        RECT 11.335 1.365 11.495 2.16 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 14.4 7.78 ;
        RECT 0.175 5.075 0.335 7.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.4 0.22 ;
        RECT 3.695 0.22 3.855 1.05 ;
        RECT 0.175 0.22 0.335 1.1 ;
        RECT 2.355 0.22 2.515 2.85 ;
    END
  END VSS
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.24 14.4 3.48 ;
        RECT 8.445 1.55 8.605 3.24 ;
        RECT 12.115 1.56 12.275 3.24 ;
        RECT 12.625 1.56 12.785 3.24 ;
    END
  END VDDH
  OBS
    LAYER Metal1 ;
      RECT 7.205 0.735 10.945 0.945 ;
      RECT 10.825 1.55 10.985 1.575 ;
      RECT 10.655 1.575 10.985 1.785 ;
      RECT 10.825 1.785 10.985 1.995 ;
      RECT 10.24 1.995 10.985 2.205 ;
      RECT 3.185 0.89 3.345 2.415 ;
      RECT 6.065 1.55 6.225 2.415 ;
      RECT 3.185 2.415 8 2.625 ;
      RECT 9.585 2.415 10.015 2.625 ;
      RECT 11.675 2.415 11.935 2.625 ;
      RECT 0.685 0.5 0.845 2.835 ;
      RECT 1.525 0.89 1.685 2.835 ;
      RECT 7.84 2.625 8 2.835 ;
      RECT 10.24 2.205 10.4 2.835 ;
      RECT 11.725 2.625 11.885 2.835 ;
      RECT 3.185 2.625 3.345 2.85 ;
      RECT 0.685 2.835 1.345 3.045 ;
      RECT 1.525 2.835 1.825 3.045 ;
      RECT 7.775 2.835 8.065 3.045 ;
      RECT 9.215 2.835 10.4 3.045 ;
      RECT 11.615 2.835 11.905 3.045 ;
      RECT 3.185 3.675 9.505 3.885 ;
      RECT 9.695 3.675 11.905 3.885 ;
      RECT 3.185 3.885 3.345 4.095 ;
      RECT 9.76 3.885 9.92 4.095 ;
      RECT 1.055 4.095 2.15 4.305 ;
      RECT 2.56 4.095 3.345 4.305 ;
      RECT 7.775 4.095 9.92 4.305 ;
      RECT 2.56 4.305 2.72 4.515 ;
      RECT 1.535 4.515 2.72 4.725 ;
      RECT 1.12 4.305 1.28 4.935 ;
      RECT 0.685 4.935 1.28 5.145 ;
      RECT 0.685 5.145 0.845 6.015 ;
    LAYER Metal2 ;
      RECT 10.7 0.695 10.9 1.825 ;
      RECT 9.26 2.795 9.46 3.925 ;
      RECT 9.74 2.375 9.94 3.925 ;
      RECT 11.66 2.795 11.86 3.925 ;
      RECT 1.1 2.795 1.3 4.345 ;
      RECT 7.82 2.795 8.02 4.345 ;
      RECT 1.58 2.795 1.78 4.765 ;
  END
END hs_lsup_1

END LIBRARY
