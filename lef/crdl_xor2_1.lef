VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO crdl_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crdl_xor2_1 0 0 ;
  SIZE 10.56 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.865 0.515 4.075 0.945 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.305 0.515 2.515 0.945 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.915 0.985 2.125 1.475 ;
        RECT 1.915 1.475 2.2 1.725 ;
        RECT 1.99 1.725 2.2 1.765 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.695 0.985 2.905 1.415 ;
    END
  END B_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.035 0.985 5.245 1.905 ;
        RECT 5.425 1.865 5.635 1.905 ;
        RECT 5.035 1.905 5.635 2.115 ;
        RECT 5.425 2.115 5.635 2.155 ;
    END
  END CK
  PIN EI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.595 0.985 6.805 1.415 ;
    END
  END EI
  PIN EO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.765 0.515 7.975 2.675 ;
    END
  END EO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 2.305 1.785 3.56 ;
        RECT 3.235 2.305 3.445 3.56 ;
        RECT 0 3.56 10.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
        RECT 6.985 0.22 7.195 0.945 ;
        RECT 9.325 0.22 9.535 0.945 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.645 0.515 4.855 1.645 ;
        RECT 5.815 0.985 6.025 2.425 ;
        RECT 4.255 1.645 4.855 1.855 ;
        RECT 4.255 1.855 4.465 2.305 ;
        RECT 4.065 2.305 4.465 2.425 ;
        RECT 4.065 2.425 6.025 2.635 ;
        RECT 4.065 2.635 4.275 3.325 ;
        RECT 5.815 2.635 6.025 3.195 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 0.985 1.345 1.515 ;
        RECT 0.745 1.515 1.345 1.725 ;
        RECT 0.745 1.725 0.955 2.735 ;
    END
  END X_N
  OBS
    LAYER Metal1 ;
      RECT 0.745 0.515 0.955 0.985 ;
      RECT 1.525 0.515 1.735 1.905 ;
      RECT 3.085 0.515 3.295 1.905 ;
      RECT 5.425 0.515 5.635 1.635 ;
      RECT 6.205 0.515 6.415 0.985 ;
      RECT 8.545 0.515 8.755 0.945 ;
      RECT 3.475 0.985 3.685 1.765 ;
      RECT 4.255 0.985 4.465 1.415 ;
      RECT 7.375 0.985 7.585 2.155 ;
      RECT 8.155 0.985 8.365 3.195 ;
      RECT 8.935 0.985 9.145 1.635 ;
      RECT 1.16 1.905 1.735 2.115 ;
      RECT 2.82 1.905 3.295 2.115 ;
      RECT 3.65 1.995 3.86 3.105 ;
      RECT 1.16 2.115 1.37 3.325 ;
      RECT 2.82 2.115 3.03 2.285 ;
      RECT 1.99 2.125 2.2 3.105 ;
      RECT 2.405 2.305 2.615 2.805 ;
      RECT 2.82 2.675 3.03 3.325 ;
    LAYER Metal2 ;
      RECT 2.31 0.61 3.68 0.63 ;
      RECT 4.07 0.61 4.85 0.63 ;
      RECT 2.31 0.63 4.85 0.74 ;
      RECT 0.705 0.74 6.455 0.81 ;
      RECT 0.705 0.81 2.51 0.94 ;
      RECT 3.48 0.81 4.27 0.83 ;
      RECT 4.65 0.81 6.455 0.94 ;
      RECT 2.655 1.1 4.505 1.3 ;
      RECT 5.04 1.39 9.185 1.52 ;
      RECT 1.95 1.52 3.725 1.72 ;
      RECT 4.26 1.52 9.185 1.59 ;
      RECT 4.26 1.59 5.24 1.72 ;
      RECT 4.26 1.72 4.46 1.91 ;
      RECT 3.87 1.91 4.46 2.04 ;
      RECT 5.385 1.91 7.625 2.11 ;
      RECT 1.995 2.04 4.46 2.11 ;
      RECT 1.995 2.11 4.07 2.17 ;
      RECT 0.705 2.17 4.07 2.24 ;
      RECT 0.705 2.24 2.24 2.37 ;
      RECT 4.65 2.43 8.015 2.56 ;
      RECT 2.365 2.56 8.015 2.63 ;
      RECT 2.365 2.63 4.85 2.76 ;
      RECT 5.775 2.95 8.405 3.15 ;
      RECT 1.12 3.08 4.315 3.28 ;
  END
END crdl_xor2_1

END LIBRARY
