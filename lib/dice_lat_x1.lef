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
  SIZE 13.92 BY 5.04 ;
  SYMMETRY X ;
  SITE itsel_slice ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.37 1.185 1.57 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 6.86 0.31 7.06 4.73 ;
    END
  END G
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.105 1.79 13.92 1.99 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 13.92 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.565 2.165 0.775 2.455 ;
      RECT 0.59 0.56 0.75 2.165 ;
      RECT 0.59 2.455 0.75 4.415 ;
      RECT 0.935 1.325 0.96 1.615 ;
      RECT 0.96 1.31 1.12 3.92 ;
      RECT 1.12 1.325 1.145 1.615 ;
      RECT 1.33 0.22 1.49 0.82 ;
      RECT 1.33 4.155 1.49 4.82 ;
      RECT 1.675 1.325 1.7 1.615 ;
      RECT 1.7 1.31 1.86 3.73 ;
      RECT 1.86 1.325 1.885 1.615 ;
      RECT 2.07 0.625 2.23 4.49 ;
      RECT 2.415 1.745 2.625 2.035 ;
      RECT 2.44 1.31 2.6 1.745 ;
      RECT 2.785 0.905 2.995 1.195 ;
      RECT 2.785 3.845 2.995 4.135 ;
      RECT 2.81 0.625 2.97 0.905 ;
      RECT 2.81 1.195 2.97 3.845 ;
      RECT 2.81 4.135 2.97 4.48 ;
      RECT 3.155 2.585 3.365 2.875 ;
      RECT 3.155 3.425 3.365 3.715 ;
      RECT 3.18 1.31 3.34 2.585 ;
      RECT 3.18 3.715 3.34 4.05 ;
      RECT 3.55 0.22 3.71 0.885 ;
      RECT 3.55 4.22 3.71 4.82 ;
      RECT 3.895 2.165 4.105 2.455 ;
      RECT 3.92 1.31 4.08 2.165 ;
      RECT 3.92 2.455 4.08 3.73 ;
      RECT 4.29 0.625 4.45 4.49 ;
      RECT 4.635 1.745 4.845 2.035 ;
      RECT 4.66 1.31 4.82 1.745 ;
      RECT 5.005 0.485 5.215 0.775 ;
      RECT 5.005 3.425 5.215 3.715 ;
      RECT 5.03 0.775 5.19 3.425 ;
      RECT 5.03 3.715 5.19 4.48 ;
      RECT 5.375 0.905 5.585 1.195 ;
      RECT 5.375 3.005 5.585 3.295 ;
      RECT 5.4 1.195 5.56 1.57 ;
      RECT 5.4 3.295 5.56 4.05 ;
      RECT 5.77 0.22 5.93 0.885 ;
      RECT 5.77 4.22 5.93 4.82 ;
      RECT 6.115 0.905 6.325 1.195 ;
      RECT 6.115 3.005 6.325 3.295 ;
      RECT 6.14 1.195 6.3 3.005 ;
      RECT 7.225 2.165 7.435 2.455 ;
      RECT 7.25 0.56 7.41 2.165 ;
      RECT 7.25 2.455 7.41 4.415 ;
      RECT 7.595 1.325 7.62 1.615 ;
      RECT 7.62 1.31 7.78 3.92 ;
      RECT 7.78 1.325 7.805 1.615 ;
      RECT 7.99 0.22 8.15 0.82 ;
      RECT 7.99 4.155 8.15 4.82 ;
      RECT 8.335 1.325 8.36 1.615 ;
      RECT 8.36 1.31 8.52 3.73 ;
      RECT 8.52 1.325 8.545 1.615 ;
      RECT 8.73 0.625 8.89 4.49 ;
      RECT 9.075 1.745 9.285 2.035 ;
      RECT 9.1 1.31 9.26 1.745 ;
      RECT 9.445 0.905 9.655 1.195 ;
      RECT 9.47 0.625 9.63 0.905 ;
      RECT 9.47 1.195 9.63 4.48 ;
      RECT 9.815 0.485 10.025 0.775 ;
      RECT 9.815 2.585 10.025 2.875 ;
      RECT 9.84 0.775 10 1.57 ;
      RECT 9.84 2.875 10 4.05 ;
      RECT 10.21 0.22 10.37 0.885 ;
      RECT 10.21 4.22 10.37 4.82 ;
      RECT 10.555 2.165 10.765 2.455 ;
      RECT 10.58 1.31 10.74 2.165 ;
      RECT 10.58 2.455 10.74 3.73 ;
      RECT 10.95 0.625 11.11 4.49 ;
      RECT 11.295 1.745 11.505 2.035 ;
      RECT 11.32 1.31 11.48 1.745 ;
      RECT 11.665 2.585 11.875 2.875 ;
      RECT 11.69 0.625 11.85 2.585 ;
      RECT 11.69 2.875 11.85 4.48 ;
      RECT 12.035 0.905 12.245 1.195 ;
      RECT 12.035 3.845 12.245 4.135 ;
      RECT 12.06 1.195 12.22 1.57 ;
      RECT 12.06 3.79 12.22 3.845 ;
      RECT 12.06 4.135 12.22 4.355 ;
      RECT 12.43 0.22 12.59 0.885 ;
      RECT 12.43 4.22 12.59 4.82 ;
      RECT 12.775 0.905 12.985 1.195 ;
      RECT 12.8 1.195 12.96 3.35 ;
      RECT 13.145 1.745 13.355 2.035 ;
      RECT 13.17 0.55 13.33 1.745 ;
      RECT 13.17 2.035 13.33 4.47 ;
    LAYER Metal2 ;
      RECT 0.525 2.21 4.145 2.41 ;
      RECT 1.185 1.37 8.585 1.57 ;
      RECT 2.375 1.79 11.545 1.99 ;
      RECT 2.745 0.95 5.625 1.15 ;
      RECT 2.745 3.89 12.285 4.09 ;
      RECT 3.115 2.63 11.915 2.83 ;
      RECT 3.115 3.47 5.255 3.67 ;
      RECT 4.965 0.53 10.065 0.73 ;
      RECT 5.335 3.05 6.365 3.25 ;
      RECT 6.075 0.95 13.025 1.15 ;
      RECT 7.185 2.21 10.805 2.41 ;
  END
END dice_lat_x1

END LIBRARY
