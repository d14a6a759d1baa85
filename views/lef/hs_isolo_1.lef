VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hs_isolo_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hs_isolo_1 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.377 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 4.515 2.785 4.725 ;
        RECT 1.91 4.095 2.24 4.305 ;
        RECT 2.08 4.305 2.24 4.515 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1898 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 4.095 0.865 4.305 ;
    END
  END ISO
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7344 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.575 3.745 1.785 ;
        RECT 3.235 0.55 3.395 1.575 ;
        RECT 3.52 1.785 3.68 2.835 ;
        RECT 3.455 2.835 3.745 3.045 ;
        RECT 3.235 3.675 3.745 3.885 ;
        RECT 3.235 3.885 3.395 6.28 ;
      LAYER Metal2 ;
        RECT 3.5 2.795 3.7 3.925 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 3.84 7.78 ;
        RECT 0.685 5.11 0.845 7.34 ;
        RECT 1.195 5 1.355 7.34 ;
        RECT 2.215 5 2.375 7.34 ;
        RECT 2.725 5 2.885 7.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.685 0.22 0.845 0.86 ;
        RECT 2.725 0.22 2.885 1.15 ;
        RECT 1.195 0.22 1.355 1.86 ;
    END
  END VSS
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.24 3.84 3.48 ;
    END
  END VDDH
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.6 0.335 2.415 ;
      RECT 2.215 0.58 2.375 2.415 ;
      RECT 0.175 2.415 1.66 2.625 ;
      RECT 1.96 2.415 3.19 2.625 ;
      RECT 1.12 2.625 1.28 2.835 ;
      RECT 1.96 2.625 2.12 2.835 ;
      RECT 1.055 2.835 1.345 3.045 ;
      RECT 1.535 2.835 2.12 3.045 ;
      RECT 1.055 3.675 1.345 3.885 ;
      RECT 1.12 3.885 1.28 4.515 ;
      RECT 0.175 4.515 1.28 4.725 ;
      RECT 1.535 4.515 1.825 4.725 ;
      RECT 1.6 4.725 1.76 4.935 ;
      RECT 1.6 4.935 1.865 5.145 ;
      RECT 0.175 4.725 0.335 5.71 ;
      RECT 1.705 5.145 1.865 6.28 ;
    LAYER Metal2 ;
      RECT 1.1 2.795 1.3 3.925 ;
      RECT 1.58 2.795 1.78 4.765 ;
  END
END hs_isolo_1

END LIBRARY
