VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO crdl_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crdl_xor2_1 0 0 ;
  SIZE 11.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.495 0.605 9.705 0.895 ;
        RECT 9.5 0.895 9.66 1.22 ;
      LAYER Metal2 ;
        RECT 9.35 0.605 9.85 0.895 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.575 0.605 7.785 0.62 ;
        RECT 7.575 0.62 7.98 0.895 ;
        RECT 7.82 0.895 7.98 1.22 ;
      LAYER Metal2 ;
        RECT 7.43 0.605 7.93 0.895 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.405 1.515 7.825 1.675 ;
        RECT 7.535 1.675 7.825 1.725 ;
        RECT 7.6 1.725 7.76 1.78 ;
      LAYER Metal2 ;
        RECT 7.58 1.13 10.18 1.33 ;
        RECT 7.58 1.33 7.78 1.765 ;
        RECT 9.98 1.33 10.18 2.375 ;
        RECT 9.98 2.375 10.81 2.665 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.055 1.505 8.455 1.665 ;
        RECT 8.055 1.665 8.265 1.795 ;
      LAYER Metal2 ;
        RECT 8.015 1.55 9.745 1.75 ;
        RECT 9.5 1.75 9.7 2.905 ;
        RECT 9.35 2.905 9.85 3.195 ;
    END
  END B_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 0.535 5.385 0.6 ;
        RECT 5.095 0.6 5.385 0.825 ;
        RECT 5.095 0.825 5.255 1.01 ;
        RECT 4.72 1.01 5.455 1.15 ;
        RECT 1.96 1.15 5.83 1.17 ;
        RECT 1.96 1.17 4.88 1.31 ;
        RECT 5.295 1.17 5.83 1.28 ;
        RECT 5.295 1.28 6.32 1.31 ;
        RECT 1.96 1.31 2.12 1.41 ;
        RECT 4 1.31 4.4 1.44 ;
        RECT 5.67 1.31 6.32 1.44 ;
        RECT 1.6 1.41 2.12 1.52 ;
        RECT 4.24 1.44 4.4 1.78 ;
        RECT 6.095 1.44 6.32 1.545 ;
        RECT 1.36 1.52 2.12 1.57 ;
        RECT 6.095 1.545 6.385 1.755 ;
        RECT 1.36 1.57 1.76 1.73 ;
        RECT 1.36 1.73 1.52 1.78 ;
        RECT 6.16 1.755 6.32 1.78 ;
      LAYER Metal2 ;
        RECT 5.03 0.535 5.53 0.825 ;
        RECT 6.14 1.505 6.34 3.09 ;
        RECT 6.14 3.09 7.205 3.29 ;
    END
  END CK
  PIN EI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.065 1.505 3.465 1.665 ;
        RECT 3.255 1.665 3.465 1.795 ;
      LAYER Metal2 ;
        RECT 3.11 1.505 3.61 1.795 ;
    END
  END EI
  PIN EO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 0.525 4.425 0.55 ;
        RECT 4.215 0.55 4.64 0.735 ;
        RECT 4.175 0.735 4.64 0.81 ;
        RECT 4.175 0.81 4.465 0.945 ;
      LAYER Metal2 ;
        RECT 4.07 0.525 4.57 0.815 ;
        RECT 4.07 0.815 4.42 0.87 ;
        RECT 3.98 0.87 4.42 1.07 ;
        RECT 3.98 1.07 4.18 2.04 ;
        RECT 3.74 2.04 4.18 2.24 ;
        RECT 3.74 2.24 3.94 2.42 ;
        RECT 3.215 2.42 3.94 2.62 ;
    END
  END EO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 6.51 2.39 6.67 3.56 ;
        RECT 1.92 2.395 2.08 3.56 ;
        RECT 4.52 2.395 4.68 3.56 ;
        RECT 0 3.56 11.04 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
        RECT 3.64 0.22 3.8 0.81 ;
        RECT 5.63 0.22 5.79 0.76 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.32 1.52 2.48 1.93 ;
        RECT 4.72 1.52 4.88 1.735 ;
        RECT 4.695 1.735 4.905 2.005 ;
        RECT 1.84 1.93 2.73 2.005 ;
        RECT 1.6 2.005 4.905 2.025 ;
        RECT 1.6 2.025 4.88 2.06 ;
        RECT 0.815 2.035 1.105 2.06 ;
        RECT 0.815 2.06 4.88 2.09 ;
        RECT 0.815 2.09 2 2.165 ;
        RECT 2.57 2.09 4.88 2.165 ;
        RECT 0.815 2.165 1.76 2.22 ;
        RECT 3.76 2.165 3.92 2.44 ;
        RECT 0.815 2.22 1.105 2.245 ;
        RECT 3.76 2.44 4.16 2.6 ;
        RECT 4 2.6 4.16 3.06 ;
        RECT 3.76 3.06 4.16 3.27 ;
        RECT 3.76 3.27 3.92 3.32 ;
      LAYER Metal2 ;
        RECT 0.815 0.99 1.105 1.13 ;
        RECT 5.66 1 7.16 1.085 ;
        RECT 5.66 1.085 7.3 1.2 ;
        RECT 0.75 1.13 1.105 1.19 ;
        RECT 0.75 1.19 1.06 1.33 ;
        RECT 5.66 1.2 5.86 1.78 ;
        RECT 6.96 1.2 7.3 1.33 ;
        RECT 0.75 1.33 0.95 1.995 ;
        RECT 7.1 1.33 7.3 1.985 ;
        RECT 4.655 1.78 5.86 1.98 ;
        RECT 5.615 1.98 5.86 2.04 ;
        RECT 7.1 1.985 7.53 2.04 ;
        RECT 0.75 1.995 1.06 2.24 ;
        RECT 5.615 2.04 5.905 2.24 ;
        RECT 7.1 2.04 8 2.17 ;
        RECT 7.1 2.17 8.74 2.185 ;
        RECT 7.33 2.185 8.74 2.24 ;
        RECT 0.86 2.24 1.06 3.09 ;
        RECT 7.8 2.24 8.74 2.37 ;
        RECT 8.495 2.37 8.74 2.425 ;
        RECT 8.495 2.425 8.785 2.625 ;
        RECT 0.815 3.09 1.105 3.29 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.52 1.04 1.67 ;
        RECT 0.4 1.67 1.04 1.83 ;
        RECT 0.4 1.83 0.56 2.555 ;
        RECT 1.335 2.49 1.545 2.555 ;
        RECT 0.77 2.505 0.93 2.555 ;
        RECT 0.4 2.555 1.545 2.715 ;
        RECT 0.77 2.715 0.93 2.765 ;
        RECT 1.335 2.715 1.545 2.78 ;
      LAYER Metal2 ;
        RECT 1.34 0.945 1.54 2.535 ;
        RECT 1.295 2.535 1.585 2.56 ;
        RECT 1.295 2.56 2.02 2.735 ;
        RECT 1.34 2.735 2.02 2.76 ;
        RECT 1.82 2.76 2.02 2.82 ;
        RECT 1.82 2.82 2.545 3.02 ;
        RECT 3.215 2.95 4.42 3.09 ;
        RECT 3.215 3.09 5.425 3.15 ;
        RECT 4.22 3.15 5.425 3.29 ;
    END
  END X_N
  OBS
    LAYER Metal1 ;
      RECT 0.335 0.475 0.625 0.5 ;
      RECT 0.28 0.5 0.625 0.685 ;
      RECT 6.47 0.5 6.63 0.67 ;
      RECT 1.12 0.54 1.28 0.59 ;
      RECT 1.96 0.54 2.12 0.59 ;
      RECT 2.585 0.565 2.985 0.725 ;
      RECT 0.88 0.59 1.28 0.8 ;
      RECT 1.84 0.59 2.12 0.64 ;
      RECT 6.98 0.62 7.14 1.01 ;
      RECT 8.66 0.62 8.82 1.54 ;
      RECT 10.34 0.62 10.5 2.005 ;
      RECT 1.6 0.64 2.12 0.8 ;
      RECT 6.47 0.67 6.8 0.83 ;
      RECT 0.28 0.685 0.44 1.125 ;
      RECT 2.775 0.725 2.985 0.855 ;
      RECT 0.88 0.8 1.065 0.945 ;
      RECT 1.6 0.8 1.76 0.985 ;
      RECT 6.64 0.83 6.8 1.505 ;
      RECT 0.855 0.945 1.065 1.235 ;
      RECT 1.295 0.985 1.76 1.17 ;
      RECT 6.98 1.01 7.28 1.125 ;
      RECT 9.015 1.085 9.225 1.375 ;
      RECT 6.98 1.125 7.345 1.22 ;
      RECT 1.295 1.17 1.585 1.195 ;
      RECT 7.055 1.22 7.345 1.335 ;
      RECT 9.04 1.375 9.2 1.78 ;
      RECT 6.615 1.505 6.825 1.795 ;
      RECT 9.495 1.505 9.705 1.57 ;
      RECT 5.295 1.52 5.455 1.57 ;
      RECT 10 1.52 10.16 1.57 ;
      RECT 8.66 1.54 8.86 1.7 ;
      RECT 5.095 1.57 5.455 1.78 ;
      RECT 9.495 1.57 10.16 1.73 ;
      RECT 8.7 1.7 8.86 1.93 ;
      RECT 9.495 1.73 9.705 1.795 ;
      RECT 10 1.73 10.16 1.78 ;
      RECT 5.095 1.78 5.255 2.555 ;
      RECT 8.56 1.93 8.86 2.005 ;
      RECT 5.655 1.995 5.865 2.285 ;
      RECT 6.16 2.005 8.86 2.09 ;
      RECT 10 2.005 10.5 2.06 ;
      RECT 9.52 2.06 10.5 2.165 ;
      RECT 6.16 2.09 8.72 2.165 ;
      RECT 6.16 2.165 6.32 3.1 ;
      RECT 7.82 2.165 8.02 2.6 ;
      RECT 9.52 2.165 10.16 2.22 ;
      RECT 9.52 2.22 9.68 2.44 ;
      RECT 5.67 2.285 5.84 2.61 ;
      RECT 3.255 2.375 3.465 2.395 ;
      RECT 10.455 2.375 10.665 2.44 ;
      RECT 8.535 2.38 8.745 2.39 ;
      RECT 7.35 2.39 7.51 2.445 ;
      RECT 8.535 2.39 8.86 2.44 ;
      RECT 3.14 2.395 3.465 2.655 ;
      RECT 9.935 2.415 10.225 2.44 ;
      RECT 8.535 2.44 9.68 2.6 ;
      RECT 9.935 2.44 10.665 2.6 ;
      RECT 7.12 2.445 7.51 2.53 ;
      RECT 7.055 2.53 7.51 2.65 ;
      RECT 5.095 2.555 5.455 2.715 ;
      RECT 7.86 2.6 8.02 2.65 ;
      RECT 8.535 2.6 8.86 2.65 ;
      RECT 9.935 2.6 10.225 2.625 ;
      RECT 10.455 2.6 10.665 2.665 ;
      RECT 5.67 2.61 5.83 2.765 ;
      RECT 7.055 2.65 7.345 2.74 ;
      RECT 8.535 2.65 8.745 2.67 ;
      RECT 3.255 2.655 3.465 2.665 ;
      RECT 5.295 2.715 5.455 3.045 ;
      RECT 2.295 2.775 2.505 2.97 ;
      RECT 3.255 2.905 3.465 2.97 ;
      RECT 9.495 2.905 9.705 3.335 ;
      RECT 2.295 2.97 3.465 3.065 ;
      RECT 0.855 3.045 1.065 3.11 ;
      RECT 5.175 3.045 5.455 3.06 ;
      RECT 6.955 3.045 7.165 3.06 ;
      RECT 7.575 3.045 7.785 3.11 ;
      RECT 1.36 3.06 1.52 3.11 ;
      RECT 5.095 3.06 5.455 3.1 ;
      RECT 6.955 3.06 7.28 3.32 ;
      RECT 8.08 3.06 8.24 3.11 ;
      RECT 2.32 3.065 3.465 3.13 ;
      RECT 5.095 3.1 6.32 3.26 ;
      RECT 0.855 3.11 1.52 3.27 ;
      RECT 7.575 3.11 8.24 3.27 ;
      RECT 2.32 3.13 2.73 3.27 ;
      RECT 3.255 3.13 3.465 3.195 ;
      RECT 5.095 3.26 5.385 3.32 ;
      RECT 0.855 3.27 1.065 3.335 ;
      RECT 1.36 3.27 1.52 3.32 ;
      RECT 2.57 3.27 2.73 3.32 ;
      RECT 7.575 3.27 7.785 3.335 ;
      RECT 8.08 3.27 8.24 3.32 ;
      RECT 5.175 3.32 5.385 3.335 ;
      RECT 6.955 3.32 7.165 3.335 ;
    LAYER Metal2 ;
      RECT 0.38 0.435 0.58 0.48 ;
      RECT 0.38 0.48 1.54 0.53 ;
      RECT 0.38 0.53 2.5 0.58 ;
      RECT 0.38 0.58 2.75 0.61 ;
      RECT 0.38 0.61 3.025 0.68 ;
      RECT 0.38 0.68 0.58 0.725 ;
      RECT 1.34 0.68 3.025 0.73 ;
      RECT 2.3 0.73 3.025 0.78 ;
      RECT 2.55 0.78 3.025 0.81 ;
      RECT 6.575 1.55 6.865 1.75 ;
      RECT 6.62 1.75 6.82 2.42 ;
      RECT 6.62 2.42 7.16 2.49 ;
      RECT 6.62 2.49 7.3 2.535 ;
      RECT 6.62 2.535 7.53 2.62 ;
      RECT 6.96 2.62 7.53 2.69 ;
      RECT 6.96 2.69 7.78 2.735 ;
      RECT 7.1 2.735 7.78 2.78 ;
      RECT 7.33 2.78 7.78 2.89 ;
      RECT 7.535 2.89 7.78 3.09 ;
      RECT 7.535 3.09 7.825 3.29 ;
    LAYER Via1 ;
      RECT 0.385 0.485 0.575 0.675 ;
      RECT 4.225 0.575 4.415 0.765 ;
      RECT 5.185 0.585 5.375 0.775 ;
      RECT 2.785 0.615 2.975 0.805 ;
      RECT 7.585 0.655 7.775 0.845 ;
      RECT 9.505 0.655 9.695 0.845 ;
      RECT 0.865 0.995 1.055 1.185 ;
      RECT 1.345 0.995 1.535 1.185 ;
      RECT 7.105 1.135 7.295 1.325 ;
      RECT 9.025 1.135 9.215 1.325 ;
      RECT 7.585 1.525 7.775 1.715 ;
      RECT 3.265 1.555 3.455 1.745 ;
      RECT 6.145 1.555 6.335 1.745 ;
      RECT 6.625 1.555 6.815 1.745 ;
      RECT 8.065 1.555 8.255 1.745 ;
      RECT 9.505 1.555 9.695 1.745 ;
      RECT 4.705 1.785 4.895 1.975 ;
      RECT 0.865 2.045 1.055 2.235 ;
      RECT 5.665 2.045 5.855 2.235 ;
      RECT 3.265 2.425 3.455 2.615 ;
      RECT 9.985 2.425 10.175 2.615 ;
      RECT 10.465 2.425 10.655 2.615 ;
      RECT 8.545 2.43 8.735 2.62 ;
      RECT 1.345 2.54 1.535 2.73 ;
      RECT 7.105 2.54 7.295 2.73 ;
      RECT 2.305 2.825 2.495 3.015 ;
      RECT 3.265 2.955 3.455 3.145 ;
      RECT 9.505 2.955 9.695 3.145 ;
      RECT 0.865 3.095 1.055 3.285 ;
      RECT 5.185 3.095 5.375 3.285 ;
      RECT 6.965 3.095 7.155 3.285 ;
      RECT 7.585 3.095 7.775 3.285 ;
  END
END crdl_xor2_1

END LIBRARY
