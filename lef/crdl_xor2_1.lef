VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO crdl_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crdl_xor2_1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.535 0.51 8.745 0.575 ;
        RECT 8.535 0.575 8.82 0.8 ;
        RECT 8.66 0.8 8.82 1.22 ;
      LAYER Metal2 ;
        RECT 8.39 0.51 8.89 0.8 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.095 0.605 7.305 0.62 ;
        RECT 6.98 0.62 7.305 0.895 ;
        RECT 6.98 0.895 7.14 1.22 ;
      LAYER Metal2 ;
        RECT 6.95 0.605 7.45 0.895 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 1.475 6.825 1.765 ;
        RECT 8.08 1.52 8.24 2.06 ;
        RECT 6.64 1.765 6.825 1.93 ;
        RECT 6.64 1.93 7.14 2.06 ;
        RECT 6.64 2.06 8.24 2.09 ;
        RECT 6.98 2.09 8.24 2.22 ;
      LAYER Metal2 ;
        RECT 6.47 1.475 6.97 1.765 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.385 1.505 7.785 1.665 ;
        RECT 7.575 1.665 7.785 1.795 ;
      LAYER Metal2 ;
        RECT 7.43 1.505 7.93 1.55 ;
        RECT 7.43 1.55 8.74 1.75 ;
        RECT 7.43 1.75 7.93 1.795 ;
        RECT 8.54 1.75 8.74 1.895 ;
    END
  END B_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.28 1.02 4.4 1.15 ;
        RECT 2.8 1.15 4.4 1.18 ;
        RECT 2.8 1.18 3.44 1.31 ;
        RECT 4.24 1.18 4.4 1.78 ;
        RECT 2.8 1.31 2.96 2.005 ;
        RECT 1.36 1.52 1.52 1.865 ;
        RECT 1.335 1.865 1.545 1.93 ;
        RECT 1.335 1.93 1.76 2.005 ;
        RECT 1.335 2.005 2.96 2.155 ;
        RECT 1.6 2.155 2.96 2.165 ;
      LAYER Metal2 ;
        RECT 1.19 1.865 1.69 2.155 ;
    END
  END CK
  PIN EI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.28 1.52 3.44 1.57 ;
        RECT 3.22 1.57 3.44 1.83 ;
        RECT 3.255 1.83 3.44 1.865 ;
        RECT 3.255 1.865 3.465 2.155 ;
      LAYER Metal2 ;
        RECT 3.11 1.865 3.61 2.155 ;
    END
  END EI
  PIN EO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 0.535 4.425 0.55 ;
        RECT 4.215 0.55 4.64 0.81 ;
        RECT 4.215 0.81 4.425 0.825 ;
      LAYER Metal2 ;
        RECT 4.07 0.535 4.57 0.825 ;
        RECT 4.22 0.825 4.42 2.43 ;
        RECT 3.695 2.43 4.42 2.63 ;
    END
  END EO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.92 2.395 2.08 3.56 ;
        RECT 4.52 2.395 4.68 3.56 ;
        RECT 0 3.56 10.08 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 3.64 0.22 3.8 0.81 ;
        RECT 5.63 0.22 5.79 1.17 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.52 1.04 2.505 ;
        RECT 0.77 2.505 1.04 2.58 ;
        RECT 1.335 2.515 1.545 2.58 ;
        RECT 0.77 2.58 1.545 2.74 ;
        RECT 0.77 2.74 0.93 2.765 ;
        RECT 1.335 2.74 1.545 2.805 ;
      LAYER Metal2 ;
        RECT 1.775 0.58 2.5 0.78 ;
        RECT 2.3 0.78 2.5 1.39 ;
        RECT 3.74 1.345 3.94 1.39 ;
        RECT 2.3 1.39 3.94 1.59 ;
        RECT 2.3 1.59 2.5 2.56 ;
        RECT 3.74 1.59 3.94 1.635 ;
        RECT 1.295 2.56 2.545 2.76 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.385 2.065 1.54 ;
        RECT 2.32 1.52 2.48 1.54 ;
        RECT 1.775 1.54 2.48 1.595 ;
        RECT 1.84 1.595 2.48 1.7 ;
        RECT 2.32 1.7 2.48 1.78 ;
      LAYER Metal2 ;
        RECT 1.34 0.525 1.54 0.99 ;
        RECT 0.86 0.695 1.06 1 ;
        RECT 1.34 0.99 2.02 1.19 ;
        RECT 0.38 1 1.06 1.2 ;
        RECT 8.015 1 8.305 1.13 ;
        RECT 4.7 1.085 4.9 2.95 ;
        RECT 8.015 1.13 9.22 1.2 ;
        RECT 1.82 1.19 2.02 1.635 ;
        RECT 0.38 1.2 0.58 3.09 ;
        RECT 8.06 1.2 9.22 1.33 ;
        RECT 9.02 1.33 9.22 2.535 ;
        RECT 5.615 1.55 5.905 1.75 ;
        RECT 5.66 1.75 5.86 2.43 ;
        RECT 6.14 2.385 6.34 2.95 ;
        RECT 5.615 2.43 5.905 2.63 ;
        RECT 8.975 2.535 9.265 2.735 ;
        RECT 3.695 2.95 4.9 3.02 ;
        RECT 6.14 2.95 7.345 3.15 ;
        RECT 3.31 3.02 4.9 3.09 ;
        RECT 0.335 3.09 0.625 3.29 ;
        RECT 1.295 3.09 4.9 3.15 ;
        RECT 1.295 3.15 3.89 3.22 ;
        RECT 1.295 3.22 3.505 3.29 ;
    END
  END X_N
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.525 0.44 1.02 ;
      RECT 1.785 0.535 2.025 0.54 ;
      RECT 1.12 0.54 1.28 0.565 ;
      RECT 1.785 0.54 2.12 0.695 ;
      RECT 1.12 0.565 1.585 0.67 ;
      RECT 2.8 0.59 2.96 0.64 ;
      RECT 6.14 0.62 6.3 2.005 ;
      RECT 7.82 0.62 7.98 0.955 ;
      RECT 9.5 0.62 9.66 2.005 ;
      RECT 2.32 0.64 2.96 0.8 ;
      RECT 0.88 0.67 1.585 0.735 ;
      RECT 1.815 0.695 2.12 0.8 ;
      RECT 0.815 0.735 1.585 0.775 ;
      RECT 0.815 0.775 1.28 0.83 ;
      RECT 1.815 0.8 2.025 0.825 ;
      RECT 2.32 0.8 2.48 1.01 ;
      RECT 2.8 0.8 2.96 0.85 ;
      RECT 0.815 0.83 1.105 0.945 ;
      RECT 7.82 0.955 8.265 1.22 ;
      RECT 1.36 1.01 2.48 1.15 ;
      RECT 0.28 1.02 0.56 1.15 ;
      RECT 4.655 1.125 4.945 1.15 ;
      RECT 0.28 1.15 2.48 1.17 ;
      RECT 4.655 1.15 5.255 1.335 ;
      RECT 0.28 1.17 1.52 1.18 ;
      RECT 0.4 1.18 1.52 1.31 ;
      RECT 8.055 1.22 8.265 1.245 ;
      RECT 5.095 1.335 5.255 1.52 ;
      RECT 3.695 1.385 3.985 1.595 ;
      RECT 5.655 1.505 5.865 1.54 ;
      RECT 4.72 1.52 4.88 2.005 ;
      RECT 5.095 1.52 5.455 1.54 ;
      RECT 9.04 1.52 9.2 1.57 ;
      RECT 5.095 1.54 5.865 1.7 ;
      RECT 8.66 1.57 9.2 1.645 ;
      RECT 3.76 1.595 3.92 2.005 ;
      RECT 8.495 1.645 9.2 1.73 ;
      RECT 5.095 1.7 5.455 1.73 ;
      RECT 5.655 1.7 5.865 1.795 ;
      RECT 5.295 1.73 5.455 1.78 ;
      RECT 8.495 1.73 8.82 1.83 ;
      RECT 9.04 1.73 9.2 1.78 ;
      RECT 8.495 1.83 8.785 1.855 ;
      RECT 3.76 2.005 6.3 2.165 ;
      RECT 9.04 2.005 9.66 2.06 ;
      RECT 8.66 2.06 9.66 2.165 ;
      RECT 5.095 2.165 5.36 2.22 ;
      RECT 8.66 2.165 9.2 2.22 ;
      RECT 5.2 2.22 5.36 2.97 ;
      RECT 8.66 2.22 8.82 2.555 ;
      RECT 3.735 2.385 3.945 2.45 ;
      RECT 5.655 2.385 5.865 2.45 ;
      RECT 3.22 2.395 3.38 2.445 ;
      RECT 6.095 2.425 6.385 2.45 ;
      RECT 3.22 2.445 3.44 2.45 ;
      RECT 3.22 2.45 3.945 2.61 ;
      RECT 5.655 2.45 6.385 2.61 ;
      RECT 9.015 2.49 9.225 2.78 ;
      RECT 2.295 2.515 2.505 2.805 ;
      RECT 6.64 2.555 8.82 2.715 ;
      RECT 3.22 2.61 3.38 2.655 ;
      RECT 3.735 2.61 3.945 2.675 ;
      RECT 5.655 2.61 5.865 2.675 ;
      RECT 6.095 2.61 6.385 2.635 ;
      RECT 5.67 2.675 5.83 2.765 ;
      RECT 6.64 2.715 6.8 2.84 ;
      RECT 9.04 2.78 9.2 2.97 ;
      RECT 2.32 2.805 2.48 3.06 ;
      RECT 6.16 2.84 6.8 2.97 ;
      RECT 3.735 2.905 3.945 3.11 ;
      RECT 7.095 2.905 7.305 2.97 ;
      RECT 5.2 2.97 6.8 3 ;
      RECT 7.095 2.97 9.2 3.13 ;
      RECT 5.2 3 6.32 3.06 ;
      RECT 0.375 3.045 0.585 3.11 ;
      RECT 1.335 3.045 1.545 3.11 ;
      RECT 3.255 3.045 3.465 3.11 ;
      RECT 2.32 3.06 2.73 3.27 ;
      RECT 5.095 3.06 6.32 3.13 ;
      RECT 0.375 3.11 1.545 3.27 ;
      RECT 3.255 3.11 3.945 3.195 ;
      RECT 5.095 3.13 5.36 3.27 ;
      RECT 7.095 3.13 7.305 3.195 ;
      RECT 3.255 3.195 3.92 3.27 ;
      RECT 0.375 3.27 0.585 3.335 ;
      RECT 1.335 3.27 1.545 3.335 ;
      RECT 2.57 3.27 2.73 3.32 ;
      RECT 3.255 3.27 3.465 3.335 ;
      RECT 3.76 3.27 3.92 3.32 ;
      RECT 5.095 3.27 5.255 3.32 ;
    LAYER Via1 ;
      RECT 8.545 0.56 8.735 0.75 ;
      RECT 1.345 0.575 1.535 0.765 ;
      RECT 1.825 0.585 2.015 0.775 ;
      RECT 4.225 0.585 4.415 0.775 ;
      RECT 7.105 0.655 7.295 0.845 ;
      RECT 0.865 0.745 1.055 0.935 ;
      RECT 8.065 1.005 8.255 1.195 ;
      RECT 4.705 1.135 4.895 1.325 ;
      RECT 1.825 1.395 2.015 1.585 ;
      RECT 3.745 1.395 3.935 1.585 ;
      RECT 6.625 1.525 6.815 1.715 ;
      RECT 5.665 1.555 5.855 1.745 ;
      RECT 7.585 1.555 7.775 1.745 ;
      RECT 8.545 1.655 8.735 1.845 ;
      RECT 1.345 1.915 1.535 2.105 ;
      RECT 3.265 1.915 3.455 2.105 ;
      RECT 3.745 2.435 3.935 2.625 ;
      RECT 5.665 2.435 5.855 2.625 ;
      RECT 6.145 2.435 6.335 2.625 ;
      RECT 9.025 2.54 9.215 2.73 ;
      RECT 1.345 2.565 1.535 2.755 ;
      RECT 2.305 2.565 2.495 2.755 ;
      RECT 3.745 2.955 3.935 3.145 ;
      RECT 7.105 2.955 7.295 3.145 ;
      RECT 0.385 3.095 0.575 3.285 ;
      RECT 1.345 3.095 1.535 3.285 ;
      RECT 3.265 3.095 3.455 3.285 ;
  END
END crdl_xor2_1

END LIBRARY
