# ITSEL cell abstract (written by itsel.views.lef; regenerate, do not edit)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE itsel_slice
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END itsel_slice

MACRO ms_dffr_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ms_dffr_x1 0 0 ;
  SIZE 18.24 BY 5.04 ;
  SYMMETRY X ;
  SITE itsel_slice ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 13.1 0.31 13.3 4.73 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.37 1.125 1.57 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.575 4.31 10.375 4.51 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.485 0.95 18.24 1.15 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 18.24 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.505 3.845 0.715 4.135 ;
      RECT 0.53 0.625 0.69 3.845 ;
      RECT 0.53 4.135 0.69 4.415 ;
      RECT 0.875 1.325 0.9 1.615 ;
      RECT 0.875 2.165 1.085 2.455 ;
      RECT 0.9 1.31 1.06 2.165 ;
      RECT 0.9 2.455 1.06 3.92 ;
      RECT 1.06 1.325 1.085 1.615 ;
      RECT 1.27 0.625 1.43 1.19 ;
      RECT 1.27 4.155 1.43 4.82 ;
      RECT 1.615 1.325 1.64 1.615 ;
      RECT 1.615 4.265 1.825 4.555 ;
      RECT 1.64 1.31 1.8 4.265 ;
      RECT 1.8 1.325 1.825 1.615 ;
      RECT 1.985 3.845 2.195 4.135 ;
      RECT 2.01 0.22 2.17 0.885 ;
      RECT 2.01 4.135 2.17 4.415 ;
      RECT 2.355 1.325 2.565 1.615 ;
      RECT 2.38 1.31 2.54 1.325 ;
      RECT 2.38 1.615 2.54 1.875 ;
      RECT 2.75 0.55 2.91 1.15 ;
      RECT 2.75 4.155 2.91 4.82 ;
      RECT 3.095 2.165 3.305 2.455 ;
      RECT 3.12 1.31 3.28 2.165 ;
      RECT 3.12 2.455 3.28 3.92 ;
      RECT 3.49 0.55 3.65 4.415 ;
      RECT 3.835 0.485 4.045 0.775 ;
      RECT 3.835 4.265 4.045 4.555 ;
      RECT 3.86 0.775 4.02 1.57 ;
      RECT 3.86 3.66 4.02 4.265 ;
      RECT 4.205 1.745 4.415 2.035 ;
      RECT 4.205 2.585 4.415 2.875 ;
      RECT 4.23 0.625 4.39 1.745 ;
      RECT 4.23 2.035 4.39 2.585 ;
      RECT 4.23 4.155 4.39 4.82 ;
      RECT 4.575 1.325 4.6 1.615 ;
      RECT 4.575 2.165 4.785 2.455 ;
      RECT 4.6 1.31 4.76 2.165 ;
      RECT 4.76 1.325 4.785 1.615 ;
      RECT 4.945 3.425 5.155 3.715 ;
      RECT 4.97 0.22 5.13 0.885 ;
      RECT 4.97 3.715 5.13 4.49 ;
      RECT 5.315 3.845 5.525 4.135 ;
      RECT 5.34 1.31 5.5 3.845 ;
      RECT 5.685 3.425 5.895 3.715 ;
      RECT 5.71 0.55 5.87 3.425 ;
      RECT 5.71 4.22 5.87 4.82 ;
      RECT 6.055 0.485 6.265 0.775 ;
      RECT 6.055 2.165 6.265 2.455 ;
      RECT 6.08 0.775 6.24 1.57 ;
      RECT 6.08 2.455 6.24 4.05 ;
      RECT 6.425 1.325 6.635 1.615 ;
      RECT 6.425 2.585 6.635 2.875 ;
      RECT 6.45 0.625 6.61 1.325 ;
      RECT 6.45 2.875 6.61 4.48 ;
      RECT 6.795 1.745 7.005 2.035 ;
      RECT 6.795 4.265 7.005 4.555 ;
      RECT 6.82 1.31 6.98 1.745 ;
      RECT 6.82 3.66 6.98 4.265 ;
      RECT 7.19 0.22 7.35 0.885 ;
      RECT 7.19 4.22 7.35 4.82 ;
      RECT 7.535 0.905 7.745 1.195 ;
      RECT 7.535 2.585 7.745 2.875 ;
      RECT 7.56 1.195 7.72 1.57 ;
      RECT 7.56 2.875 7.72 4.05 ;
      RECT 7.905 1.325 8.115 1.615 ;
      RECT 7.905 2.165 8.115 2.455 ;
      RECT 7.93 0.55 8.09 1.325 ;
      RECT 7.93 1.615 8.09 2.165 ;
      RECT 7.93 2.455 8.09 4.48 ;
      RECT 9.015 0.905 9.225 1.195 ;
      RECT 9.04 0.56 9.2 0.905 ;
      RECT 9.04 1.195 9.2 4.49 ;
      RECT 9.385 4.265 9.595 4.555 ;
      RECT 9.41 1.31 9.57 4.265 ;
      RECT 9.78 0.22 9.94 0.82 ;
      RECT 9.78 4.155 9.94 4.82 ;
      RECT 10.125 0.905 10.335 1.195 ;
      RECT 10.125 4.265 10.335 4.555 ;
      RECT 10.15 1.195 10.31 1.57 ;
      RECT 10.15 3.66 10.31 4.265 ;
      RECT 10.495 1.745 10.705 2.035 ;
      RECT 10.495 3.845 10.705 4.135 ;
      RECT 10.52 0.55 10.68 1.745 ;
      RECT 10.52 4.135 10.68 4.415 ;
      RECT 10.865 1.325 11.075 1.615 ;
      RECT 10.89 1.31 11.05 1.325 ;
      RECT 10.89 1.615 11.05 1.875 ;
      RECT 11.26 0.55 11.42 4.49 ;
      RECT 11.605 2.585 11.815 2.875 ;
      RECT 11.63 1.31 11.79 2.585 ;
      RECT 11.63 2.875 11.79 3.73 ;
      RECT 12 0.22 12.16 0.82 ;
      RECT 12 4.22 12.16 4.82 ;
      RECT 12.345 3.845 12.555 4.135 ;
      RECT 12.37 1.31 12.53 3.845 ;
      RECT 12.715 1.745 12.925 2.035 ;
      RECT 12.74 0.56 12.9 1.745 ;
      RECT 12.74 2.035 12.9 4.48 ;
      RECT 13.825 0.485 14.035 0.775 ;
      RECT 13.85 0.775 14.01 4.49 ;
      RECT 14.195 1.325 14.22 1.615 ;
      RECT 14.22 1.31 14.38 3.73 ;
      RECT 14.38 1.325 14.405 1.615 ;
      RECT 14.59 0.22 14.75 1.15 ;
      RECT 14.59 3.89 14.75 4.82 ;
      RECT 14.935 2.165 15.145 2.455 ;
      RECT 14.96 1.31 15.12 2.165 ;
      RECT 14.96 2.455 15.12 3.73 ;
      RECT 15.33 0.55 15.49 4.49 ;
      RECT 15.675 1.325 15.885 1.615 ;
      RECT 15.7 1.31 15.86 1.325 ;
      RECT 15.7 1.615 15.86 1.875 ;
      RECT 16.045 3.845 16.255 4.135 ;
      RECT 16.07 0.56 16.23 3.845 ;
      RECT 16.07 4.135 16.23 4.48 ;
      RECT 16.415 1.745 16.625 2.035 ;
      RECT 16.44 1.31 16.6 1.745 ;
      RECT 16.44 2.035 16.6 4.05 ;
      RECT 16.81 0.22 16.97 0.82 ;
      RECT 16.81 4.22 16.97 4.82 ;
      RECT 17.155 3.845 17.365 4.135 ;
      RECT 17.18 1.31 17.34 3.845 ;
      RECT 17.525 0.905 17.735 1.195 ;
      RECT 17.55 0.55 17.71 0.905 ;
      RECT 17.55 1.195 17.71 4.47 ;
    LAYER Metal2 ;
      RECT 0.465 3.89 5.565 4.09 ;
      RECT 0.835 2.21 3.345 2.41 ;
      RECT 1.575 1.37 2.605 1.57 ;
      RECT 3.795 0.53 14.075 0.73 ;
      RECT 4.165 1.79 7.045 1.99 ;
      RECT 4.165 2.63 11.855 2.83 ;
      RECT 4.535 1.37 8.155 1.57 ;
      RECT 4.535 2.21 6.305 2.41 ;
      RECT 4.905 3.47 5.935 3.67 ;
      RECT 7.495 0.95 10.375 1.15 ;
      RECT 7.865 2.21 15.185 2.41 ;
      RECT 10.455 1.79 16.665 1.99 ;
      RECT 10.455 3.89 17.405 4.09 ;
      RECT 10.825 1.37 15.925 1.57 ;
  END
END ms_dffr_x1

END LIBRARY
