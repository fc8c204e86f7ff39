VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO crdl_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crdl_xor2_1 0 0 ;
  SIZE 9.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.375 0.515 3.585 0.945 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.515 2.025 0.945 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.425 0.985 1.635 1.255 ;
        RECT 1.425 1.255 1.785 1.465 ;
        RECT 1.575 1.465 1.785 1.635 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.205 0.955 2.415 1.415 ;
    END
  END B_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.545 0.955 4.755 1.415 ;
    END
  END CK
  PIN EI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.105 0.985 6.315 1.415 ;
    END
  END EI
  PIN EO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.275 0.515 7.485 2.285 ;
    END
  END EO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.085 2.305 2.295 3.56 ;
        RECT 3.745 2.305 3.955 3.56 ;
        RECT 0.745 2.405 0.955 3.56 ;
        RECT 4.255 2.405 4.465 3.56 ;
        RECT 0 3.56 9.6 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 6.495 0.22 6.705 0.945 ;
        RECT 8.835 0.22 9.045 0.945 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.325 0.985 5.535 2.405 ;
        RECT 5.085 2.405 5.535 2.725 ;
        RECT 5.085 2.725 5.295 3.325 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.645 0.985 0.855 2.155 ;
    END
  END X_N
  OBS
    LAYER Metal1 ;
      RECT 0.255 0.515 0.465 0.945 ;
      RECT 1.035 0.515 1.245 1.645 ;
      RECT 2.595 0.515 2.805 1.775 ;
      RECT 4.155 0.515 4.365 1.765 ;
      RECT 4.935 0.515 5.145 1.775 ;
      RECT 5.715 0.515 5.925 0.945 ;
      RECT 8.055 0.515 8.265 0.945 ;
      RECT 2.985 0.985 3.195 1.765 ;
      RECT 3.765 0.985 3.975 1.415 ;
      RECT 6.885 0.985 7.095 1.415 ;
      RECT 7.665 0.985 7.875 1.765 ;
      RECT 8.445 0.985 8.655 2.805 ;
      RECT 1.035 1.645 1.37 1.855 ;
      RECT 2.5 1.775 2.805 1.985 ;
      RECT 4.67 1.775 5.145 1.985 ;
      RECT 1.16 1.855 1.37 3.325 ;
      RECT 2.5 1.985 2.71 3.305 ;
      RECT 4.67 1.985 4.88 3.305 ;
      RECT 1.575 1.995 1.785 2.835 ;
      RECT 2.985 1.995 3.195 2.305 ;
      RECT 2.915 2.305 3.195 2.625 ;
      RECT 2.915 2.625 3.125 2.735 ;
      RECT 3.33 2.875 3.54 3.325 ;
    LAYER Metal2 ;
      RECT 1.82 0.48 5.92 0.61 ;
      RECT 0.215 0.61 5.965 0.68 ;
      RECT 0.215 0.68 2.02 0.81 ;
      RECT 5.675 0.68 5.965 0.81 ;
      RECT 2.165 1 3.58 1.1 ;
      RECT 4.505 1 5.53 1.1 ;
      RECT 2.165 1.1 4.015 1.2 ;
      RECT 4.505 1.1 7.135 1.2 ;
      RECT 3.38 1.2 4.015 1.3 ;
      RECT 5.33 1.2 7.135 1.3 ;
      RECT 1.535 1.39 2.02 1.52 ;
      RECT 1.535 1.52 3.235 1.59 ;
      RECT 4.115 1.52 7.915 1.72 ;
      RECT 1.82 1.59 3.235 1.72 ;
      RECT 0.605 1.91 1.63 2.04 ;
      RECT 0.605 2.04 1.825 2.11 ;
      RECT 2.945 2.04 7.525 2.24 ;
      RECT 1.43 2.11 1.825 2.24 ;
      RECT 1.535 2.56 8.695 2.76 ;
      RECT 1.12 3.08 5.335 3.28 ;
  END
END crdl_xor2_1

END LIBRARY
