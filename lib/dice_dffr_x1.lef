# ITSEL cell abstract (written by itsel.views.lef; regenerate, do not edit)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE itsel_slice
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END itsel_slice

MACRO dice_dffr_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dice_dffr_x1 0 0 ;
  SIZE 30.72 BY 5.04 ;
  SYMMETRY X ;
  SITE itsel_slice ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 20.78 0.31 20.98 4.73 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.37 1.075 1.57 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.525 4.31 28.455 4.51 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30 0.95 30.72 1.15 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 30.72 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 30.72 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.455 1.745 0.665 2.035 ;
      RECT 0.48 0.625 0.64 1.745 ;
      RECT 0.48 4.155 0.64 4.82 ;
      RECT 0.825 1.325 0.85 1.615 ;
      RECT 0.85 1.31 1.01 3.92 ;
      RECT 1.01 1.325 1.035 1.615 ;
      RECT 1.195 1.745 1.405 2.035 ;
      RECT 1.22 0.625 1.38 1.19 ;
      RECT 1.22 2.035 1.38 4.415 ;
      RECT 1.565 4.265 1.775 4.555 ;
      RECT 1.59 1.31 1.75 4.265 ;
      RECT 1.935 2.585 2.145 2.875 ;
      RECT 1.935 3.425 2.145 3.715 ;
      RECT 1.96 0.22 2.12 0.885 ;
      RECT 1.96 2.875 2.12 3.425 ;
      RECT 1.96 4.155 2.12 4.82 ;
      RECT 2.305 1.745 2.515 2.035 ;
      RECT 2.305 3.005 2.515 3.295 ;
      RECT 2.33 1.31 2.49 1.745 ;
      RECT 2.33 2.035 2.49 3.005 ;
      RECT 2.33 3.295 2.49 3.73 ;
      RECT 2.7 0.55 2.86 4.49 ;
      RECT 3.045 0.485 3.255 0.775 ;
      RECT 3.07 0.775 3.23 1.57 ;
      RECT 3.415 2.165 3.625 2.455 ;
      RECT 3.415 3.425 3.625 3.715 ;
      RECT 3.44 0.55 3.6 2.165 ;
      RECT 3.44 3.715 3.6 4.47 ;
      RECT 3.785 0.905 3.995 1.195 ;
      RECT 3.785 2.585 3.995 2.875 ;
      RECT 3.785 4.265 3.995 4.555 ;
      RECT 3.81 1.195 3.97 2.585 ;
      RECT 3.81 3.09 3.97 4.265 ;
      RECT 4.18 0.22 4.34 1.15 ;
      RECT 4.18 4.155 4.34 4.82 ;
      RECT 4.525 4.265 4.735 4.555 ;
      RECT 4.55 1.31 4.71 4.265 ;
      RECT 4.895 2.585 5.105 2.875 ;
      RECT 4.92 0.55 5.08 1.15 ;
      RECT 4.92 2.875 5.08 4.415 ;
      RECT 5.265 1.325 5.29 1.615 ;
      RECT 5.265 3.845 5.475 4.135 ;
      RECT 5.29 1.31 5.45 3.845 ;
      RECT 5.45 1.325 5.475 1.615 ;
      RECT 5.635 2.585 5.845 2.875 ;
      RECT 5.66 0.55 5.82 2.585 ;
      RECT 5.66 4.22 5.82 4.82 ;
      RECT 6.005 0.485 6.215 0.775 ;
      RECT 6.005 2.165 6.215 2.455 ;
      RECT 6.03 0.775 6.19 1.57 ;
      RECT 6.03 2.455 6.19 4.05 ;
      RECT 6.375 1.745 6.585 2.035 ;
      RECT 6.4 0.625 6.56 1.745 ;
      RECT 6.4 2.035 6.56 4.48 ;
      RECT 6.745 1.325 6.955 1.615 ;
      RECT 6.745 4.265 6.955 4.555 ;
      RECT 6.77 1.31 6.93 1.325 ;
      RECT 6.77 1.615 6.93 1.875 ;
      RECT 6.77 3.66 6.93 4.265 ;
      RECT 7.14 0.22 7.3 0.885 ;
      RECT 7.14 4.22 7.3 4.82 ;
      RECT 7.485 1.745 7.695 2.035 ;
      RECT 7.485 2.585 7.695 2.875 ;
      RECT 7.485 3.425 7.695 3.715 ;
      RECT 7.51 1.31 7.67 1.745 ;
      RECT 7.51 2.035 7.67 2.585 ;
      RECT 7.51 3.715 7.67 4.05 ;
      RECT 7.855 2.165 8.065 2.455 ;
      RECT 7.88 0.625 8.04 2.165 ;
      RECT 7.88 2.455 8.04 4.48 ;
      RECT 8.225 1.745 8.435 2.035 ;
      RECT 8.225 3.425 8.435 3.715 ;
      RECT 8.25 2.035 8.41 3.425 ;
      RECT 8.965 1.325 9.175 1.615 ;
      RECT 8.965 3.425 9.175 3.715 ;
      RECT 8.99 0.625 9.15 1.325 ;
      RECT 8.99 1.615 9.15 3.425 ;
      RECT 8.99 3.715 9.15 4.48 ;
      RECT 9.335 1.745 9.545 2.035 ;
      RECT 9.335 2.585 9.545 2.875 ;
      RECT 9.36 1.31 9.52 1.745 ;
      RECT 9.36 2.875 9.52 4.05 ;
      RECT 9.73 0.22 9.89 0.885 ;
      RECT 9.73 4.22 9.89 4.82 ;
      RECT 10.075 2.165 10.285 2.455 ;
      RECT 10.075 3.425 10.285 3.715 ;
      RECT 10.1 1.31 10.26 2.165 ;
      RECT 10.1 3.715 10.26 4.05 ;
      RECT 10.445 1.745 10.655 2.035 ;
      RECT 10.47 0.625 10.63 1.745 ;
      RECT 10.47 2.035 10.63 4.48 ;
      RECT 10.815 0.485 11.025 0.775 ;
      RECT 10.815 4.265 11.025 4.555 ;
      RECT 10.84 0.775 11 1.57 ;
      RECT 10.84 3.66 11 4.265 ;
      RECT 11.185 3.425 11.395 3.715 ;
      RECT 11.21 0.55 11.37 3.425 ;
      RECT 11.21 4.155 11.37 4.82 ;
      RECT 11.555 3.845 11.765 4.135 ;
      RECT 11.58 1.31 11.74 3.845 ;
      RECT 11.925 3.425 12.135 3.715 ;
      RECT 11.95 0.55 12.11 1.15 ;
      RECT 11.95 3.715 12.11 4.415 ;
      RECT 12.295 4.265 12.505 4.555 ;
      RECT 12.32 1.31 12.48 4.265 ;
      RECT 12.69 0.22 12.85 1.15 ;
      RECT 12.69 4.155 12.85 4.82 ;
      RECT 13.035 0.905 13.245 1.195 ;
      RECT 13.06 1.195 13.22 1.57 ;
      RECT 13.405 1.325 13.615 1.615 ;
      RECT 13.405 3.845 13.615 4.135 ;
      RECT 13.43 0.55 13.59 1.325 ;
      RECT 13.43 1.615 13.59 3.845 ;
      RECT 13.775 0.485 13.985 0.775 ;
      RECT 13.8 0.775 13.96 1.57 ;
      RECT 14.17 0.55 14.33 4.49 ;
      RECT 14.515 3.005 14.725 3.295 ;
      RECT 14.54 1.31 14.7 3.005 ;
      RECT 14.54 3.295 14.7 3.73 ;
      RECT 14.91 0.22 15.07 1.15 ;
      RECT 14.91 3.89 15.07 4.82 ;
      RECT 15.255 3.425 15.465 3.715 ;
      RECT 15.28 1.31 15.44 3.425 ;
      RECT 15.28 3.715 15.44 3.73 ;
      RECT 15.625 0.485 15.835 0.775 ;
      RECT 15.65 0.775 15.81 4.49 ;
      RECT 16.365 0.485 16.575 0.775 ;
      RECT 16.365 1.745 16.575 2.035 ;
      RECT 16.39 0.775 16.55 1.745 ;
      RECT 16.735 3.005 16.945 3.295 ;
      RECT 16.76 0.55 16.92 3.005 ;
      RECT 17.105 1.325 17.13 1.615 ;
      RECT 17.105 3.425 17.315 3.715 ;
      RECT 17.13 1.31 17.29 3.425 ;
      RECT 17.29 1.325 17.315 1.615 ;
      RECT 17.5 0.55 17.66 4.49 ;
      RECT 17.845 2.585 18.055 2.875 ;
      RECT 17.87 1.31 18.03 2.585 ;
      RECT 17.87 2.875 18.03 3.73 ;
      RECT 18.24 0.22 18.4 1.15 ;
      RECT 18.24 3.89 18.4 4.82 ;
      RECT 18.585 2.165 18.795 2.455 ;
      RECT 18.61 1.31 18.77 2.165 ;
      RECT 18.61 2.455 18.77 3.73 ;
      RECT 18.98 0.55 19.14 4.49 ;
      RECT 19.325 1.325 19.535 1.615 ;
      RECT 19.325 2.585 19.535 2.875 ;
      RECT 19.325 3.845 19.535 4.135 ;
      RECT 19.35 1.31 19.51 1.325 ;
      RECT 19.35 1.615 19.51 1.875 ;
      RECT 19.35 2.875 19.51 3.845 ;
      RECT 19.695 1.745 19.905 2.035 ;
      RECT 19.72 0.56 19.88 1.745 ;
      RECT 19.72 2.035 19.88 4.48 ;
      RECT 20.065 2.165 20.275 2.455 ;
      RECT 20.065 3.005 20.275 3.295 ;
      RECT 20.09 1.31 20.25 2.165 ;
      RECT 20.09 3.295 20.25 4.05 ;
      RECT 20.46 0.22 20.62 0.82 ;
      RECT 20.46 4.22 20.62 4.82 ;
      RECT 20.805 1.745 21.015 2.035 ;
      RECT 20.805 3.425 21.015 3.715 ;
      RECT 20.83 1.31 20.99 1.745 ;
      RECT 20.83 3.715 20.99 4.05 ;
      RECT 21.175 3.005 21.385 3.295 ;
      RECT 21.2 0.56 21.36 3.005 ;
      RECT 21.2 3.295 21.36 4.48 ;
      RECT 21.545 0.905 21.755 1.195 ;
      RECT 21.57 1.195 21.73 1.57 ;
      RECT 21.915 1.745 22.125 2.035 ;
      RECT 21.915 3.845 22.125 4.135 ;
      RECT 21.94 0.22 22.1 0.885 ;
      RECT 21.94 2.035 22.1 3.845 ;
      RECT 21.94 4.135 22.1 4.415 ;
      RECT 22.285 4.265 22.495 4.555 ;
      RECT 22.31 1.31 22.47 4.265 ;
      RECT 22.655 0.905 22.865 1.195 ;
      RECT 22.68 0.625 22.84 0.905 ;
      RECT 22.68 4.22 22.84 4.82 ;
      RECT 23.025 0.485 23.235 0.775 ;
      RECT 23.025 1.745 23.235 2.035 ;
      RECT 23.025 3.845 23.235 4.135 ;
      RECT 23.05 0.775 23.21 1.745 ;
      RECT 23.05 3.79 23.21 3.845 ;
      RECT 23.05 4.135 23.21 4.355 ;
      RECT 23.395 2.165 23.605 2.455 ;
      RECT 23.42 2.455 23.58 4.48 ;
      RECT 23.765 0.485 23.975 0.775 ;
      RECT 23.765 3.005 23.975 3.295 ;
      RECT 23.79 0.775 23.95 3.005 ;
      RECT 24.135 2.165 24.345 2.455 ;
      RECT 24.16 0.55 24.32 2.165 ;
      RECT 24.505 1.325 24.715 1.615 ;
      RECT 24.53 1.31 24.69 1.325 ;
      RECT 24.53 1.615 24.69 1.875 ;
      RECT 24.9 0.55 25.06 4.49 ;
      RECT 25.245 1.745 25.455 2.035 ;
      RECT 25.27 1.31 25.43 1.745 ;
      RECT 25.27 2.035 25.43 3.73 ;
      RECT 25.64 0.22 25.8 1.15 ;
      RECT 25.64 3.89 25.8 4.82 ;
      RECT 25.985 2.585 26.195 2.875 ;
      RECT 26.01 1.31 26.17 2.585 ;
      RECT 26.01 2.875 26.17 3.73 ;
      RECT 26.38 0.55 26.54 4.49 ;
      RECT 26.725 1.325 26.935 1.615 ;
      RECT 26.75 1.31 26.91 1.325 ;
      RECT 26.75 1.615 26.91 1.875 ;
      RECT 27.095 2.585 27.305 2.875 ;
      RECT 27.095 3.425 27.305 3.715 ;
      RECT 27.12 0.56 27.28 2.585 ;
      RECT 27.12 2.875 27.28 3.425 ;
      RECT 27.12 3.715 27.28 4.48 ;
      RECT 27.465 0.485 27.675 0.775 ;
      RECT 27.465 2.165 27.675 2.455 ;
      RECT 27.49 0.775 27.65 1.57 ;
      RECT 27.49 2.455 27.65 4.05 ;
      RECT 27.86 0.22 28.02 0.82 ;
      RECT 27.86 4.22 28.02 4.82 ;
      RECT 28.205 2.585 28.415 2.875 ;
      RECT 28.205 4.265 28.415 4.555 ;
      RECT 28.23 1.31 28.39 2.585 ;
      RECT 28.23 3.66 28.39 4.265 ;
      RECT 28.575 2.165 28.785 2.455 ;
      RECT 28.575 3.425 28.785 3.715 ;
      RECT 28.6 0.56 28.76 2.165 ;
      RECT 28.6 3.715 28.76 4.415 ;
      RECT 28.945 0.905 29.155 1.195 ;
      RECT 28.97 1.195 29.13 1.57 ;
      RECT 29.34 0.22 29.5 1.15 ;
      RECT 29.34 3.53 29.5 4.82 ;
      RECT 29.685 3.425 29.895 3.715 ;
      RECT 29.71 1.31 29.87 3.425 ;
      RECT 30.055 0.905 30.265 1.195 ;
      RECT 30.08 0.55 30.24 0.905 ;
      RECT 30.08 1.195 30.24 4.47 ;
    LAYER Metal2 ;
      RECT 0.415 1.79 2.555 1.99 ;
      RECT 1.075 1.37 5.515 1.57 ;
      RECT 1.895 2.63 4.035 2.83 ;
      RECT 1.895 3.47 3.665 3.67 ;
      RECT 2.265 3.05 14.765 3.25 ;
      RECT 3.005 0.53 15.875 0.73 ;
      RECT 3.375 2.21 18.835 2.41 ;
      RECT 3.745 0.95 29.195 1.15 ;
      RECT 4.855 2.63 5.885 2.83 ;
      RECT 5.225 3.89 11.805 4.09 ;
      RECT 6.335 1.79 7.735 1.99 ;
      RECT 6.705 1.37 13.655 1.57 ;
      RECT 7.445 2.63 18.095 2.83 ;
      RECT 7.445 3.47 8.475 3.67 ;
      RECT 8.185 1.79 16.615 1.99 ;
      RECT 8.925 3.47 10.325 3.67 ;
      RECT 11.145 3.47 12.175 3.67 ;
      RECT 13.365 3.89 19.575 4.09 ;
      RECT 15.215 3.47 17.355 3.67 ;
      RECT 16.325 0.53 23.275 0.73 ;
      RECT 16.695 3.05 24.015 3.25 ;
      RECT 17.065 1.37 26.975 1.57 ;
      RECT 19.285 2.63 26.235 2.83 ;
      RECT 19.655 1.79 22.165 1.99 ;
      RECT 20.025 2.21 28.825 2.41 ;
      RECT 20.765 3.47 29.935 3.67 ;
      RECT 21.875 3.89 23.275 4.09 ;
      RECT 22.985 1.79 25.495 1.99 ;
      RECT 23.725 0.53 27.715 0.73 ;
      RECT 27.055 2.63 28.455 2.83 ;
  END
END dice_dffr_x1

END LIBRARY
