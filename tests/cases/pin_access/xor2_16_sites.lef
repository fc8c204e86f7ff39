VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO crdl_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crdl_xor2_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.69 0.585 5.85 1.185 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.67 0.585 4.83 1.185 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.24 1.45 4.4 1.54 ;
        RECT 5.435 1.45 5.595 1.93 ;
        RECT 4.24 1.54 4.45 1.71 ;
        RECT 4.29 1.71 4.45 1.93 ;
        RECT 4.29 1.93 5.595 2.09 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 1.435 4.905 1.45 ;
        RECT 4.695 1.45 5.085 1.71 ;
        RECT 4.695 1.71 4.905 1.725 ;
    END
  END B_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.045 1.45 1.205 1.54 ;
        RECT 2.52 1.45 2.68 1.8 ;
        RECT 0.88 1.54 1.205 1.71 ;
        RECT 0.88 1.71 1.04 1.97 ;
        RECT 2.52 1.8 2.69 1.93 ;
        RECT 3.735 1.905 3.945 1.97 ;
        RECT 2.135 1.93 3.44 1.97 ;
        RECT 0.88 1.97 3.945 2.09 ;
        RECT 0.88 2.09 2.295 2.13 ;
        RECT 3.28 2.09 3.945 2.13 ;
        RECT 2.04 2.13 2.295 2.22 ;
        RECT 3.735 2.13 3.945 2.195 ;
    END
  END CK
  PIN EI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.99 1.45 2.34 1.71 ;
    END
  END EI
  PIN EO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 0.505 3.165 0.665 ;
        RECT 2.775 0.665 2.99 0.775 ;
        RECT 2.775 0.775 2.985 0.795 ;
    END
  END EO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.74 2.39 1.9 3.56 ;
        RECT 3.32 2.39 3.48 3.56 ;
        RECT 6.15 2.495 6.31 3.56 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 2.32 0.22 2.48 0.77 ;
        RECT 3.65 0.22 3.81 1.1 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.45 0.56 2.49 ;
        RECT 0.77 2.44 0.93 2.49 ;
        RECT 0.4 2.49 1.52 2.515 ;
        RECT 0.4 2.515 1.545 2.65 ;
        RECT 0.77 2.65 0.93 2.7 ;
        RECT 1.335 2.65 1.545 2.805 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.555 1.45 1.715 1.515 ;
        RECT 1.4 1.515 1.78 1.725 ;
    END
  END X_N
  OBS
    LAYER Metal1 ;
      RECT 0.855 0.44 1.065 0.52 ;
      RECT 1.275 0.44 1.485 0.63 ;
      RECT 1.815 0.495 2.025 0.51 ;
      RECT 4.215 0.505 4.425 0.585 ;
      RECT 6.135 0.505 6.345 0.585 ;
      RECT 1.7 0.51 2.025 0.77 ;
      RECT 0.28 0.52 0.44 0.975 ;
      RECT 0.79 0.52 1.065 0.78 ;
      RECT 4.16 0.585 4.425 0.795 ;
      RECT 5.18 0.585 5.34 0.995 ;
      RECT 6.135 0.585 6.36 0.635 ;
      RECT 1.275 0.63 1.52 0.87 ;
      RECT 6.135 0.635 6.82 0.795 ;
      RECT 1.815 0.77 2.025 0.785 ;
      RECT 0.855 0.78 1.065 0.79 ;
      RECT 4.16 0.795 4.32 1.185 ;
      RECT 6.2 0.795 6.36 1.185 ;
      RECT 6.66 0.795 6.82 1.67 ;
      RECT 3.255 0.825 3.465 0.975 ;
      RECT 1.36 0.87 1.52 0.975 ;
      RECT 2.295 0.955 2.505 1.02 ;
      RECT 0.28 0.975 0.56 1.02 ;
      RECT 1.36 0.975 1.97 1.02 ;
      RECT 3 0.975 3.465 1.02 ;
      RECT 0.815 0.995 1.105 1.02 ;
      RECT 5.135 0.995 5.425 1.205 ;
      RECT 0.28 1.02 1.105 1.135 ;
      RECT 1.36 1.02 3.465 1.115 ;
      RECT 1.36 1.115 3.44 1.135 ;
      RECT 0.4 1.135 1.105 1.18 ;
      RECT 1.81 1.135 3.16 1.18 ;
      RECT 0.815 1.18 1.105 1.205 ;
      RECT 2.295 1.18 2.505 1.245 ;
      RECT 3 1.18 3.16 1.71 ;
      RECT 3.735 1.435 3.945 1.45 ;
      RECT 3.48 1.45 3.945 1.71 ;
      RECT 6.16 1.45 6.32 1.54 ;
      RECT 6.16 1.54 6.36 1.645 ;
      RECT 6.095 1.645 6.385 1.855 ;
      RECT 6.66 1.67 7.05 1.8 ;
      RECT 3.735 1.71 3.945 1.725 ;
      RECT 6.66 1.8 7.28 1.83 ;
      RECT 6.89 1.83 7.28 1.96 ;
      RECT 7.12 1.96 7.28 1.97 ;
      RECT 7.12 1.97 7.33 2.13 ;
      RECT 5.81 2.06 6.65 2.19 ;
      RECT 7.17 2.13 7.33 2.68 ;
      RECT 5.81 2.19 6.8 2.22 ;
      RECT 5.81 2.22 5.97 2.32 ;
      RECT 6.49 2.22 6.8 2.35 ;
      RECT 2.735 2.295 3.025 2.32 ;
      RECT 2.53 2.32 3.025 2.505 ;
      RECT 5.69 2.32 5.97 2.42 ;
      RECT 6.64 2.35 6.8 2.42 ;
      RECT 3.735 2.405 3.945 2.695 ;
      RECT 5.13 2.42 5.29 2.425 ;
      RECT 5.64 2.42 5.97 2.48 ;
      RECT 6.64 2.42 6.82 2.63 ;
      RECT 5.13 2.425 5.385 2.47 ;
      RECT 4.29 2.44 4.45 2.47 ;
      RECT 4.29 2.47 5.385 2.63 ;
      RECT 5.64 2.48 5.85 2.6 ;
      RECT 2.53 2.505 2.69 2.65 ;
      RECT 2.11 2.515 2.32 2.805 ;
      RECT 5.64 2.6 5.8 2.68 ;
      RECT 4.29 2.63 4.465 2.685 ;
      RECT 5.13 2.63 5.385 2.68 ;
      RECT 6.66 2.63 6.82 2.68 ;
      RECT 5.175 2.68 5.385 2.715 ;
      RECT 4.175 2.685 4.465 2.895 ;
      RECT 3.76 2.695 3.92 3.09 ;
      RECT 2.135 2.805 2.295 3.3 ;
      RECT 7.095 2.885 7.305 3.315 ;
      RECT 5.655 2.905 5.865 3.04 ;
      RECT 6.49 3.01 6.65 3.065 ;
      RECT 0.855 3.025 1.065 3.09 ;
      RECT 2.755 3.025 2.985 3.04 ;
      RECT 1.335 3.035 1.545 3.09 ;
      RECT 2.755 3.04 3.085 3.185 ;
      RECT 5.2 3.04 5.36 3.09 ;
      RECT 5.655 3.04 5.97 3.195 ;
      RECT 6.49 3.065 6.865 3.275 ;
      RECT 0.855 3.09 1.545 3.25 ;
      RECT 3.76 3.09 5.36 3.25 ;
      RECT 2.775 3.185 3.085 3.3 ;
      RECT 5.69 3.195 5.97 3.25 ;
      RECT 0.855 3.25 1.065 3.315 ;
      RECT 1.335 3.25 1.545 3.325 ;
      RECT 3.76 3.25 3.92 3.3 ;
      RECT 5.2 3.25 5.36 3.3 ;
      RECT 5.81 3.25 5.97 3.3 ;
      RECT 6.49 3.275 6.65 3.3 ;
      RECT 2.775 3.3 2.985 3.315 ;
    LAYER Metal2 ;
      RECT 1.775 0.54 2.065 0.74 ;
      RECT 0.38 0.545 1.105 0.745 ;
      RECT 4.22 0.545 5.86 0.55 ;
      RECT 2.735 0.55 3.025 0.75 ;
      RECT 3.26 0.55 6.385 0.745 ;
      RECT 1.82 0.74 2.02 0.955 ;
      RECT 0.38 0.745 0.58 1.48 ;
      RECT 3.26 0.745 4.465 0.75 ;
      RECT 5.66 0.745 6.385 0.75 ;
      RECT 2.78 0.75 2.98 2.545 ;
      RECT 3.26 0.75 3.505 0.87 ;
      RECT 3.215 0.87 3.505 1.07 ;
      RECT 0.86 0.955 1.06 1 ;
      RECT 1.34 0.955 2.02 1 ;
      RECT 5.18 0.955 5.38 1 ;
      RECT 0.86 1 2.02 1.155 ;
      RECT 2.255 1 2.545 1.2 ;
      RECT 4.27 1 5.86 1.13 ;
      RECT 3.26 1.07 3.46 2.43 ;
      RECT 4.22 1.13 6.82 1.2 ;
      RECT 0.86 1.155 1.54 1.2 ;
      RECT 0.86 1.2 1.06 1.245 ;
      RECT 2.3 1.2 2.5 2.56 ;
      RECT 4.22 1.2 4.47 1.33 ;
      RECT 5.18 1.2 5.38 1.245 ;
      RECT 5.66 1.2 6.82 1.33 ;
      RECT 4.22 1.33 4.42 1.48 ;
      RECT 6.62 1.33 6.82 2.56 ;
      RECT 1.535 1.475 1.735 1.52 ;
      RECT 0.38 1.48 1.06 1.52 ;
      RECT 3.695 1.48 4.42 1.68 ;
      RECT 4.655 1.48 5.105 1.52 ;
      RECT 0.38 1.52 1.735 1.68 ;
      RECT 4.655 1.52 5.36 1.65 ;
      RECT 6.14 1.605 6.34 1.65 ;
      RECT 4.655 1.65 6.34 1.68 ;
      RECT 0.86 1.68 1.735 1.72 ;
      RECT 4.905 1.68 6.34 1.72 ;
      RECT 0.86 1.72 1.06 3.07 ;
      RECT 1.535 1.72 1.735 1.765 ;
      RECT 5.16 1.72 6.34 1.85 ;
      RECT 6.14 1.85 6.34 1.895 ;
      RECT 3.74 1.91 4.47 1.95 ;
      RECT 3.695 1.95 4.9 2.11 ;
      RECT 3.695 2.11 3.985 2.15 ;
      RECT 4.27 2.11 4.9 2.15 ;
      RECT 4.7 2.15 4.9 2.95 ;
      RECT 3.26 2.43 3.94 2.45 ;
      RECT 3.26 2.45 3.985 2.63 ;
      RECT 5.135 2.47 6.34 2.56 ;
      RECT 1.295 2.56 2.5 2.76 ;
      RECT 5.135 2.56 7.3 2.67 ;
      RECT 3.695 2.63 3.985 2.65 ;
      RECT 4.22 2.645 4.42 3.07 ;
      RECT 6.14 2.67 7.3 2.76 ;
      RECT 7.1 2.76 7.3 3.07 ;
      RECT 4.7 2.95 5.905 3.07 ;
      RECT 6.62 3.025 6.82 3.07 ;
      RECT 0.815 3.07 1.105 3.075 ;
      RECT 2.735 3.07 4.42 3.08 ;
      RECT 4.7 3.07 6.82 3.15 ;
      RECT 7.055 3.07 7.345 3.27 ;
      RECT 0.815 3.075 1.36 3.08 ;
      RECT 0.815 3.08 4.42 3.27 ;
      RECT 5.66 3.15 6.82 3.27 ;
      RECT 1.04 3.27 2.98 3.275 ;
      RECT 6.62 3.27 6.82 3.315 ;
      RECT 1.295 3.275 2.98 3.28 ;
  END
END crdl_xor2_1

END LIBRARY
