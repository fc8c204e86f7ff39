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
        RECT 8.055 0.5 8.265 0.565 ;
        RECT 7.94 0.565 8.265 0.79 ;
        RECT 7.94 0.79 8.1 1.185 ;
      LAYER Metal2 ;
        RECT 7.91 0.5 8.41 0.79 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.42 0.585 6.58 0.955 ;
        RECT 6.42 0.955 6.825 1.185 ;
        RECT 6.615 1.185 6.825 1.245 ;
      LAYER Metal2 ;
        RECT 6.47 0.955 6.97 1.245 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 1.435 6.345 1.5 ;
        RECT 5.655 1.475 5.865 1.54 ;
        RECT 6.13 1.5 6.345 1.54 ;
        RECT 5.655 1.54 6.345 1.7 ;
        RECT 5.655 1.7 5.865 1.765 ;
        RECT 6.135 1.7 6.345 1.725 ;
      LAYER Metal2 ;
        RECT 5.51 1.475 6.01 1.48 ;
        RECT 5.51 1.48 7.345 1.68 ;
        RECT 5.51 1.68 6.01 1.765 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.64 1.45 6.8 1.905 ;
        RECT 6.615 1.905 6.825 2.195 ;
      LAYER Metal2 ;
        RECT 8.06 1.605 8.26 1.95 ;
        RECT 6.47 1.905 6.97 1.95 ;
        RECT 6.47 1.95 8.26 2.15 ;
        RECT 6.47 2.15 6.97 2.195 ;
    END
  END B_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.435 1.735 1.595 ;
        RECT 1.335 1.595 1.545 1.725 ;
      LAYER Metal2 ;
        RECT 1.78 1 3.94 1.2 ;
        RECT 1.78 1.2 1.98 1.48 ;
        RECT 3.74 1.2 3.94 1.635 ;
        RECT 1.295 1.48 1.98 1.68 ;
        RECT 1.78 1.68 1.98 1.91 ;
        RECT 1.78 1.91 2.02 2.04 ;
        RECT 1.78 2.04 2.5 2.11 ;
        RECT 1.82 2.11 2.5 2.24 ;
        RECT 2.3 2.24 2.5 2.42 ;
        RECT 2.3 2.42 2.98 2.47 ;
        RECT 2.3 2.47 3.73 2.56 ;
        RECT 2.3 2.56 5.47 2.62 ;
        RECT 2.78 2.62 5.47 2.67 ;
        RECT 3.53 2.67 5.47 2.76 ;
        RECT 5.27 2.76 5.47 2.95 ;
        RECT 7.1 2.905 7.3 2.95 ;
        RECT 8.06 2.905 8.26 2.95 ;
        RECT 5.27 2.95 8.26 3.15 ;
        RECT 7.1 3.15 7.3 3.195 ;
        RECT 8.06 3.15 8.26 3.195 ;
    END
  END CK
  PIN EI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.665 1.435 2.985 1.725 ;
      LAYER Metal2 ;
        RECT 2.63 1.435 3.13 1.725 ;
    END
  END EI
  PIN EO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 0.5 3.945 0.515 ;
        RECT 3.735 0.515 4.24 0.61 ;
        RECT 3.735 0.61 4.465 0.79 ;
        RECT 4.08 0.79 4.465 0.795 ;
        RECT 4.175 0.795 4.465 0.82 ;
      LAYER Metal2 ;
        RECT 3.59 0.5 4.09 0.57 ;
        RECT 3.59 0.57 4.42 0.79 ;
        RECT 4.22 0.79 4.42 1.91 ;
        RECT 4.06 1.91 4.42 1.95 ;
        RECT 2.735 1.95 4.42 2.11 ;
        RECT 2.735 2.11 4.26 2.15 ;
    END
  END EO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.99 2.39 2.15 3.56 ;
        RECT 4.07 2.39 4.23 3.56 ;
        RECT 7.65 2.495 7.81 3.56 ;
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
        RECT 3.32 0.22 3.48 0.77 ;
        RECT 5.15 0.22 5.31 1.1 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.45 1.04 1.645 ;
        RECT 0.815 1.645 1.105 1.855 ;
      LAYER Metal2 ;
        RECT 1.34 0.91 1.54 1 ;
        RECT 0.86 1 1.54 1.2 ;
        RECT 4.835 1 5.905 1.2 ;
        RECT 0.86 1.2 1.06 2.47 ;
        RECT 4.835 1.2 5.035 1.95 ;
        RECT 8.54 1.735 8.74 2.43 ;
        RECT 4.655 1.95 5.035 2.04 ;
        RECT 4.655 2.04 5.84 2.15 ;
        RECT 4.835 2.15 5.84 2.17 ;
        RECT 4.835 2.17 6.085 2.24 ;
        RECT 5.64 2.24 6.085 2.37 ;
        RECT 5.885 2.37 6.085 2.42 ;
        RECT 5.885 2.42 6.82 2.43 ;
        RECT 5.885 2.43 8.74 2.62 ;
        RECT 0.815 2.47 1.105 2.515 ;
        RECT 0.815 2.515 1.465 2.56 ;
        RECT 0.815 2.56 1.585 2.67 ;
        RECT 6.62 2.62 8.74 2.63 ;
        RECT 0.935 2.67 1.585 2.715 ;
        RECT 1.295 2.715 1.585 2.76 ;
        RECT 1.34 2.76 1.54 3.08 ;
        RECT 4.7 3.025 4.9 3.07 ;
        RECT 2.3 3.07 2.735 3.075 ;
        RECT 3.01 3.07 4.9 3.08 ;
        RECT 2.3 3.075 2.8 3.08 ;
        RECT 1.34 3.08 4.9 3.27 ;
        RECT 1.34 3.27 3.21 3.28 ;
        RECT 4.7 3.27 4.9 3.315 ;
        RECT 2.395 3.28 2.775 3.385 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 0.5 4.905 0.79 ;
        RECT 1.04 0.52 1.2 0.57 ;
        RECT 0.77 0.57 1.2 0.78 ;
        RECT 0.77 0.78 0.93 0.975 ;
        RECT 4.72 0.79 4.88 1.02 ;
        RECT 0.4 0.975 0.93 1.135 ;
        RECT 2.32 0.975 3.92 1.02 ;
        RECT 2.32 1.02 4.88 1.135 ;
        RECT 0.4 1.135 0.56 2.06 ;
        RECT 2.32 1.135 2.48 1.5 ;
        RECT 3.28 1.135 3.44 2.06 ;
        RECT 3.76 1.135 4.88 1.18 ;
        RECT 4.72 1.18 4.88 1.45 ;
        RECT 4.72 1.45 5.015 1.54 ;
        RECT 2.08 1.5 2.48 1.71 ;
        RECT 4.72 1.54 5.45 1.66 ;
        RECT 4.855 1.66 5.45 1.7 ;
        RECT 4.855 1.7 5.015 1.71 ;
        RECT 5.29 1.7 5.45 2.45 ;
        RECT 2.08 1.71 2.24 1.8 ;
        RECT 1.8 1.8 2.24 1.93 ;
        RECT 1.36 1.93 2.24 1.96 ;
        RECT 1.36 1.96 1.96 2.06 ;
        RECT 0.4 2.06 1.96 2.09 ;
        RECT 3.28 2.06 3.71 2.22 ;
        RECT 0.4 2.09 1.52 2.22 ;
        RECT 0.4 2.22 0.56 2.97 ;
        RECT 3.55 2.22 3.71 3.3 ;
        RECT 6.13 2.42 6.29 2.45 ;
        RECT 5.29 2.45 6.29 2.61 ;
        RECT 5.29 2.61 5.45 2.7 ;
        RECT 6.13 2.61 6.29 2.68 ;
        RECT 0.4 2.97 1.04 3.09 ;
        RECT 1.36 3.04 1.52 3.09 ;
        RECT 0.4 3.09 1.52 3.13 ;
        RECT 0.88 3.13 1.52 3.25 ;
        RECT 1.36 3.25 1.52 3.3 ;
      LAYER Metal2 ;
        RECT 7.1 0.435 7.3 0.48 ;
        RECT 5.885 0.48 7.3 0.545 ;
        RECT 4.655 0.545 7.3 0.68 ;
        RECT 4.655 0.68 6.085 0.745 ;
        RECT 7.1 0.68 7.3 0.725 ;
        RECT 7.325 0.955 7.78 1.13 ;
        RECT 7.325 1.13 9.22 1.155 ;
        RECT 7.58 1.155 9.22 1.33 ;
        RECT 9.02 1.33 9.22 3.07 ;
        RECT 8.975 3.07 9.265 3.27 ;
    END
  END X_N
  OBS
    LAYER Metal1 ;
      RECT 0.375 0.465 0.585 0.52 ;
      RECT 7.055 0.475 7.345 0.685 ;
      RECT 2.56 0.51 2.72 0.535 ;
      RECT 0.28 0.52 0.585 0.78 ;
      RECT 1.8 0.52 1.96 0.635 ;
      RECT 2.255 0.535 2.72 0.745 ;
      RECT 5.66 0.585 5.82 0.955 ;
      RECT 8.7 0.585 8.86 0.975 ;
      RECT 1.58 0.635 1.96 0.795 ;
      RECT 7.12 0.685 7.34 0.795 ;
      RECT 2.56 0.745 2.72 0.77 ;
      RECT 0.375 0.78 0.585 0.785 ;
      RECT 1.58 0.795 1.74 0.89 ;
      RECT 7.18 0.795 7.34 0.91 ;
      RECT 1.36 0.89 1.74 0.95 ;
      RECT 7.18 0.91 7.575 1.185 ;
      RECT 1.295 0.95 1.74 1.05 ;
      RECT 5.655 0.955 5.865 1.245 ;
      RECT 8.7 0.975 9.2 1.185 ;
      RECT 1.295 1.05 1.585 1.16 ;
      RECT 7.365 1.185 7.575 1.2 ;
      RECT 9.04 1.185 9.2 1.8 ;
      RECT 3.695 1.385 3.985 1.595 ;
      RECT 7.12 1.41 7.76 1.435 ;
      RECT 7.095 1.435 7.76 1.57 ;
      RECT 4.24 1.45 4.4 1.97 ;
      RECT 8.08 1.45 8.24 1.645 ;
      RECT 7.095 1.57 7.305 1.725 ;
      RECT 7.6 1.57 7.76 1.71 ;
      RECT 3.76 1.595 3.92 1.78 ;
      RECT 8.015 1.645 8.305 1.855 ;
      RECT 8.495 1.775 8.785 1.8 ;
      RECT 8.495 1.8 9.2 1.96 ;
      RECT 2.775 1.905 2.985 2.19 ;
      RECT 4.695 1.905 4.905 1.97 ;
      RECT 8.495 1.96 8.785 1.985 ;
      RECT 9.04 1.96 9.2 2.42 ;
      RECT 4.24 1.97 4.905 2.13 ;
      RECT 7.18 2.06 8.1 2.19 ;
      RECT 4.48 2.13 4.905 2.195 ;
      RECT 2.51 2.19 2.985 2.195 ;
      RECT 7.12 2.19 8.72 2.22 ;
      RECT 2.51 2.195 2.96 2.39 ;
      RECT 4.48 2.195 4.88 2.48 ;
      RECT 7.12 2.22 7.34 2.35 ;
      RECT 7.94 2.22 8.72 2.35 ;
      RECT 7.12 2.35 7.28 2.42 ;
      RECT 8.41 2.35 8.72 2.63 ;
      RECT 2.51 2.39 3.19 2.63 ;
      RECT 6.89 2.42 7.28 2.6 ;
      RECT 9.04 2.42 9.33 2.63 ;
      RECT 0.855 2.425 1.065 2.44 ;
      RECT 0.77 2.44 1.065 2.58 ;
      RECT 4.72 2.48 4.88 2.49 ;
      RECT 4.72 2.49 5.015 2.65 ;
      RECT 1.335 2.515 1.545 2.58 ;
      RECT 0.77 2.58 1.545 2.7 ;
      RECT 6.89 2.6 7.05 2.68 ;
      RECT 3.03 2.63 3.19 2.65 ;
      RECT 8.41 2.63 8.57 2.68 ;
      RECT 9.17 2.63 9.33 2.68 ;
      RECT 4.855 2.65 5.015 2.97 ;
      RECT 0.855 2.7 1.545 2.715 ;
      RECT 0.88 2.715 1.545 2.74 ;
      RECT 1.335 2.74 1.545 2.805 ;
      RECT 7.055 2.945 7.345 3.155 ;
      RECT 8.015 2.945 8.305 3.155 ;
      RECT 4.855 2.97 6.8 3.04 ;
      RECT 2.485 3.025 2.695 3.035 ;
      RECT 9.015 3.025 9.225 3.09 ;
      RECT 2.485 3.035 2.985 3.315 ;
      RECT 4.72 3.04 6.8 3.065 ;
      RECT 8.56 3.04 8.72 3.09 ;
      RECT 4.655 3.065 6.8 3.13 ;
      RECT 8.56 3.09 9.225 3.25 ;
      RECT 4.655 3.13 5.015 3.26 ;
      RECT 6.64 3.13 6.8 3.3 ;
      RECT 7.12 3.155 7.28 3.34 ;
      RECT 8.08 3.155 8.24 3.34 ;
      RECT 8.56 3.25 8.72 3.3 ;
      RECT 9.015 3.25 9.225 3.315 ;
      RECT 4.655 3.26 4.945 3.275 ;
      RECT 4.72 3.275 4.88 3.3 ;
      RECT 2.775 3.315 2.985 3.325 ;
    LAYER Metal2 ;
      RECT 0.38 0.48 2.02 0.54 ;
      RECT 2.3 0.495 2.5 0.54 ;
      RECT 0.335 0.54 2.5 0.68 ;
      RECT 0.335 0.68 0.625 0.74 ;
      RECT 1.82 0.68 2.5 0.74 ;
      RECT 2.3 0.74 2.5 0.785 ;
  END
END crdl_xor2_1

END LIBRARY
