# ITSEL cell abstract (written by itsel.views.lef; regenerate, do not edit)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE itsel_slice
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END itsel_slice

MACRO tapcap_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tapcap_x1 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X ;
  SITE itsel_slice ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.48 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END tapcap_x1

END LIBRARY
