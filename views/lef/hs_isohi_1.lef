VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hs_isohi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hs_isohi_1 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3146 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 1.345 4.305 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3146 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.575 0.865 1.785 ;
    END
  END ISO
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7344 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.575 2.785 1.785 ;
        RECT 2.215 0.55 2.375 0.735 ;
        RECT 2.08 0.735 2.375 1.15 ;
        RECT 2.08 1.15 2.24 1.575 ;
        RECT 2.56 1.785 2.72 2.835 ;
        RECT 2.495 2.835 2.785 3.045 ;
        RECT 2.215 3.675 2.785 3.885 ;
        RECT 2.215 3.885 2.375 6.28 ;
      LAYER Metal2 ;
        RECT 2.54 2.795 2.74 3.925 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 2.88 7.78 ;
        RECT 0.175 5.08 0.335 7.34 ;
        RECT 1.705 5 1.865 7.34 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.685 0.22 0.845 0.86 ;
        RECT 1.705 0.22 1.865 1.15 ;
    END
  END VSS
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.24 2.88 3.48 ;
    END
  END VDDH
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.6 0.335 1.155 ;
      RECT 1.195 0.6 1.355 1.155 ;
      RECT 0.175 1.155 1.355 1.365 ;
      RECT 1.195 1.365 1.355 2.415 ;
      RECT 1.195 2.415 2.17 2.625 ;
      RECT 1.6 2.625 1.76 2.835 ;
      RECT 1.535 2.835 1.825 3.045 ;
      RECT 1.535 3.675 1.825 3.885 ;
      RECT 1.6 3.885 1.76 4.515 ;
      RECT 1.195 4.515 1.76 4.725 ;
      RECT 1.195 4.725 1.355 6.7 ;
    LAYER Metal2 ;
      RECT 1.58 2.795 1.78 3.925 ;
  END
END hs_isohi_1

END LIBRARY
