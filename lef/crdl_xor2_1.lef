VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO crdl_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crdl_xor2_1 0 0 ;
  SIZE 12.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.885 0.585 4.095 1.185 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.325 0.585 2.535 1.185 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.935 0.955 2.145 1.725 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.715 1.295 2.925 1.725 ;
    END
  END B_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.565 1.295 5.775 1.765 ;
    END
  END CK
  PIN EI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.145 1.295 8.355 1.725 ;
    END
  END EI
  PIN EO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.825 0.43 10.035 0.525 ;
        RECT 10.335 0.5 10.545 0.525 ;
        RECT 9.825 0.525 10.545 0.735 ;
        RECT 9.825 0.735 10.035 2.155 ;
        RECT 10.335 0.735 10.545 1.1 ;
    END
  END EO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.225 2.305 2.435 3.56 ;
        RECT 3.805 2.305 4.015 3.56 ;
        RECT 0.745 2.355 0.955 3.56 ;
        RECT 4.315 2.355 4.525 3.56 ;
        RECT 8.195 2.41 8.405 3.56 ;
        RECT 9.755 2.41 9.965 3.56 ;
        RECT 0 3.56 12.48 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.48 0.22 ;
        RECT 7.755 0.22 7.965 0.855 ;
        RECT 9.045 0.22 9.255 0.86 ;
        RECT 11.895 0.22 12.105 1.1 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.855 0.91 7.065 1.905 ;
        RECT 6.855 1.905 7.505 2.115 ;
        RECT 7.295 2.115 7.505 3.315 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.645 1.295 0.855 2.155 ;
    END
  END X_N
  OBS
    LAYER Metal1 ;
      RECT 8.535 0.425 8.745 0.855 ;
      RECT 0.255 0.435 0.465 0.865 ;
      RECT 1.035 0.435 1.245 0.545 ;
      RECT 6.465 0.435 6.675 0.865 ;
      RECT 7.245 0.435 7.455 0.545 ;
      RECT 11.115 0.5 11.325 1.1 ;
      RECT 1.035 0.545 1.44 0.585 ;
      RECT 7.245 0.545 7.505 0.865 ;
      RECT 5.175 0.55 5.385 1.385 ;
      RECT 5.955 0.55 6.165 2.335 ;
      RECT 1.035 0.585 1.755 0.865 ;
      RECT 3.105 0.585 3.315 1.905 ;
      RECT 4.665 0.585 4.875 1.2 ;
      RECT 1.23 0.865 1.755 1.185 ;
      RECT 7.295 0.865 7.505 1.125 ;
      RECT 10.725 0.91 10.935 1.725 ;
      RECT 3.495 0.955 3.705 1.725 ;
      RECT 7.295 1.125 7.895 1.335 ;
      RECT 1.23 1.185 1.44 3.315 ;
      RECT 4.275 1.295 4.485 1.725 ;
      RECT 9.435 1.295 9.645 2.035 ;
      RECT 11.505 1.295 11.715 3.245 ;
      RECT 7.685 1.335 7.895 3.245 ;
      RECT 4.8 1.385 5.385 1.595 ;
      RECT 8.585 1.475 8.795 3.315 ;
      RECT 4.8 1.595 5.01 1.905 ;
      RECT 3.105 1.905 5.01 2.115 ;
      RECT 1.715 1.995 1.925 3.245 ;
      RECT 2.715 1.995 2.925 2.305 ;
      RECT 9.365 2.035 9.645 2.245 ;
      RECT 4.8 2.115 5.01 3.315 ;
      RECT 9.365 2.245 9.575 3.315 ;
      RECT 2.715 2.305 3.225 2.625 ;
      RECT 5.955 2.335 6.335 2.715 ;
      RECT 6.905 2.335 7.115 2.765 ;
      RECT 5.285 2.355 5.495 2.785 ;
      RECT 8.975 2.405 9.185 2.84 ;
      RECT 3.41 2.425 3.62 3.315 ;
      RECT 3.015 2.625 3.225 2.735 ;
      RECT 6.125 2.715 6.335 2.765 ;
      RECT 2.62 2.885 2.83 3.315 ;
      RECT 6.515 2.885 6.725 3.315 ;
    LAYER Metal2 ;
      RECT 0.215 0.545 8.785 0.745 ;
      RECT 4.625 0.955 10.975 1.155 ;
      RECT 1.895 1 3.745 1.2 ;
      RECT 2.675 1.41 4.525 1.61 ;
      RECT 5.525 1.52 9.685 1.72 ;
      RECT 0.605 1.91 1.75 2.04 ;
      RECT 9.785 1.91 10.075 2.04 ;
      RECT 0.605 2.04 1.965 2.11 ;
      RECT 2.675 2.04 10.075 2.11 ;
      RECT 1.55 2.11 1.965 2.24 ;
      RECT 2.675 2.11 10.03 2.24 ;
      RECT 6.865 2.45 9.225 2.65 ;
      RECT 1.19 2.47 6.205 2.67 ;
      RECT 1.675 3 11.755 3.2 ;
  END
END crdl_xor2_1

END LIBRARY
