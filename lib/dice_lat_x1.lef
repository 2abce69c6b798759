# ITSEL cell abstract (written by itsel.views.lef; regenerate, do not edit)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE itsel_slice
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END itsel_slice

MACRO dice_lat_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dice_lat_x1 0 0 ;
  SIZE 11.04 BY 5.04 ;
  SYMMETRY X ;
  SITE itsel_slice ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.21 1.825 2.41 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 5.9 0.31 6.1 4.73 ;
    END
  END G
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.32 3.89 11.04 4.09 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 11.04 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.465 1.325 0.675 1.615 ;
      RECT 0.49 0.55 0.65 1.325 ;
      RECT 0.49 1.615 0.65 4.47 ;
      RECT 0.835 2.165 1.045 2.455 ;
      RECT 0.86 1.31 1.02 2.165 ;
      RECT 0.86 2.455 1.02 3.35 ;
      RECT 1.23 0.22 1.39 1.15 ;
      RECT 1.23 3.53 1.39 4.82 ;
      RECT 1.575 2.165 1.785 2.455 ;
      RECT 1.6 1.31 1.76 2.165 ;
      RECT 1.6 2.455 1.76 3.35 ;
      RECT 1.945 0.905 2.155 1.195 ;
      RECT 1.97 0.55 2.13 0.905 ;
      RECT 1.97 1.195 2.13 4.47 ;
      RECT 2.315 1.745 2.525 2.035 ;
      RECT 2.34 1.31 2.5 1.745 ;
      RECT 2.685 4.265 2.895 4.555 ;
      RECT 2.71 0.625 2.87 4.265 ;
      RECT 3.055 2.585 3.265 2.875 ;
      RECT 3.055 3.425 3.265 3.715 ;
      RECT 3.08 1.31 3.24 2.585 ;
      RECT 3.08 3.715 3.24 4.05 ;
      RECT 3.45 0.22 3.61 0.885 ;
      RECT 3.45 4.22 3.61 4.82 ;
      RECT 3.795 4.265 4.005 4.555 ;
      RECT 3.82 1.31 3.98 4.265 ;
      RECT 4.165 0.485 4.375 0.775 ;
      RECT 4.165 2.585 4.375 2.875 ;
      RECT 4.19 0.775 4.35 1.05 ;
      RECT 4.19 2.875 4.35 4.48 ;
      RECT 4.535 1.745 4.745 2.035 ;
      RECT 4.56 1.31 4.72 1.745 ;
      RECT 4.905 3.005 5.115 3.295 ;
      RECT 4.93 0.55 5.09 3.005 ;
      RECT 5.415 0.485 5.625 0.775 ;
      RECT 5.415 3.425 5.625 3.715 ;
      RECT 5.44 0.775 5.6 3.425 ;
      RECT 5.925 0.905 6.135 1.195 ;
      RECT 5.95 0.55 6.11 0.905 ;
      RECT 6.295 1.745 6.505 2.035 ;
      RECT 6.32 1.31 6.48 1.745 ;
      RECT 6.665 4.265 6.875 4.555 ;
      RECT 6.69 0.625 6.85 4.265 ;
      RECT 7.035 0.485 7.245 0.775 ;
      RECT 7.035 2.585 7.245 2.875 ;
      RECT 7.06 0.775 7.22 1.57 ;
      RECT 7.06 2.875 7.22 4.05 ;
      RECT 7.43 0.22 7.59 0.885 ;
      RECT 7.43 4.22 7.59 4.82 ;
      RECT 7.775 1.325 7.8 1.615 ;
      RECT 7.8 1.31 7.96 3.35 ;
      RECT 7.96 1.325 7.985 1.615 ;
      RECT 8.145 3.005 8.355 3.295 ;
      RECT 8.17 0.55 8.33 3.005 ;
      RECT 8.17 3.295 8.33 4.47 ;
      RECT 8.515 1.745 8.725 2.035 ;
      RECT 8.54 1.31 8.7 1.745 ;
      RECT 8.885 2.585 9.095 2.875 ;
      RECT 8.885 3.425 9.095 3.715 ;
      RECT 8.91 0.625 9.07 2.585 ;
      RECT 8.91 3.715 9.07 4.48 ;
      RECT 9.255 4.265 9.465 4.555 ;
      RECT 9.28 1.31 9.44 4.265 ;
      RECT 9.65 0.22 9.81 0.885 ;
      RECT 9.65 4.22 9.81 4.82 ;
      RECT 9.995 4.265 10.205 4.555 ;
      RECT 10.02 1.31 10.18 4.265 ;
      RECT 10.365 3.845 10.575 4.135 ;
      RECT 10.39 0.55 10.55 3.845 ;
      RECT 10.39 4.135 10.55 4.47 ;
    LAYER Metal2 ;
      RECT 0.425 1.37 8.025 1.57 ;
      RECT 1.905 0.95 6.175 1.15 ;
      RECT 2.275 1.79 8.765 1.99 ;
      RECT 2.645 4.31 4.045 4.51 ;
      RECT 3.015 2.63 9.135 2.83 ;
      RECT 3.015 3.47 9.135 3.67 ;
      RECT 4.125 0.53 7.285 0.73 ;
      RECT 4.865 3.05 8.395 3.25 ;
      RECT 6.625 4.31 10.245 4.51 ;
  END
END dice_lat_x1

END LIBRARY
