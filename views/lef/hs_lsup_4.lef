VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hs_lsup_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hs_lsup_4 0 0 ;
  SIZE 22.08 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.812 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 4.515 0.865 4.725 ;
        RECT 0.38 4.095 3.49 4.305 ;
        RECT 0.64 4.305 0.8 4.515 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.8304 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.215 1.155 9.985 1.365 ;
        RECT 9.505 0.89 9.665 1.155 ;
        RECT 6.185 0.89 6.345 2.415 ;
        RECT 6.185 2.415 6.56 2.835 ;
        RECT 7.845 0.89 8.005 2.835 ;
        RECT 9.505 1.365 9.665 2.835 ;
        RECT 11.165 0.89 11.325 2.835 ;
        RECT 14.315 1.54 14.475 2.835 ;
        RECT 15.875 1.54 16.035 2.835 ;
        RECT 6.185 2.835 6.625 2.85 ;
        RECT 6.335 2.85 6.625 3.045 ;
        RECT 7.775 2.835 8.065 3.045 ;
        RECT 9.215 2.835 9.665 3.045 ;
        RECT 11.135 2.835 11.425 3.045 ;
        RECT 14.015 2.835 14.475 3.045 ;
        RECT 15.455 2.835 16.035 3.045 ;
        RECT 14.015 3.675 15.745 3.885 ;
        RECT 14.08 3.885 14.24 4.095 ;
        RECT 6.335 4.095 14.24 4.305 ;
      LAYER Metal2 ;
        RECT 14.06 2.795 14.26 3.925 ;
        RECT 15.5 2.795 15.7 3.925 ;
        RECT 6.38 2.795 6.58 4.345 ;
        RECT 7.82 2.795 8.02 4.345 ;
        RECT 9.26 2.795 9.46 4.345 ;
        RECT 11.18 2.795 11.38 4.345 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 22.08 7.78 ;
        RECT 0.175 5 0.335 7.34 ;
        RECT 1.195 5 1.355 7.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 22.08 0.22 ;
        RECT 0.175 0.22 0.335 1.5 ;
        RECT 1.195 0.22 1.355 1.5 ;
        RECT 2.035 0.22 2.195 2.85 ;
        RECT 3.695 0.22 3.855 2.85 ;
        RECT 5.355 0.22 5.515 2.85 ;
        RECT 7.015 0.22 7.175 2.85 ;
        RECT 8.675 0.22 8.835 2.85 ;
        RECT 10.335 0.22 10.495 2.85 ;
        RECT 11.995 0.22 12.155 2.85 ;
    END
  END VSS
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.24 22.08 3.48 ;
        RECT 13.535 1.54 13.695 3.24 ;
        RECT 15.095 1.54 15.255 3.24 ;
        RECT 16.655 1.54 16.815 3.24 ;
        RECT 18.645 1.55 18.805 3.24 ;
        RECT 20.635 1.54 20.795 3.24 ;
    END
  END VDDH
  OBS
    LAYER Metal1 ;
      RECT 12.64 0.735 19.595 0.945 ;
      RECT 17.92 1.155 20.285 1.365 ;
      RECT 17.165 0.945 17.325 2.205 ;
      RECT 20.125 1.365 20.285 2.205 ;
      RECT 17.92 1.365 18.08 2.415 ;
      RECT 17.44 2.415 18.115 2.625 ;
      RECT 0.685 0.56 0.845 2.835 ;
      RECT 2.865 0.89 3.025 2.835 ;
      RECT 4.525 0.89 4.685 2.835 ;
      RECT 12.64 0.945 12.8 2.835 ;
      RECT 17.44 2.625 17.6 2.835 ;
      RECT 0.575 2.835 0.865 3.045 ;
      RECT 2.865 2.835 3.265 3.045 ;
      RECT 4.415 2.835 4.705 3.045 ;
      RECT 12.575 2.835 12.865 3.045 ;
      RECT 17.375 2.835 17.665 3.045 ;
      RECT 0.575 3.675 11.79 3.885 ;
      RECT 16 3.675 17.665 3.885 ;
      RECT 16 3.885 16.16 4.095 ;
      RECT 4.415 4.095 4.705 4.305 ;
      RECT 14.56 4.095 16.16 4.305 ;
      RECT 4.48 4.305 4.64 4.515 ;
      RECT 14.56 4.305 14.72 4.515 ;
      RECT 2.975 4.515 3.265 4.725 ;
      RECT 4.48 4.515 14.72 4.725 ;
      RECT 3.04 4.725 3.2 4.935 ;
      RECT 0.575 4.935 0.865 5.145 ;
      RECT 3.04 4.935 12.865 5.145 ;
      RECT 0.685 5.145 0.845 6.96 ;
    LAYER Metal2 ;
      RECT 17.42 2.795 17.62 3.925 ;
      RECT 4.46 2.795 4.66 4.345 ;
      RECT 3.02 2.795 3.22 4.765 ;
      RECT 0.62 2.795 0.82 5.185 ;
      RECT 12.62 2.795 12.82 5.185 ;
  END
END hs_lsup_4

END LIBRARY
