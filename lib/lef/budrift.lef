VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE budrift_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END budrift_site

MACRO buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x1 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.39 1.105 2.65 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.54 2.025 2.65 ;
        RECT 1.815 2.39 2.025 3.86 ;
        RECT 1.815 2.39 2.025 2.65 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 2.88 5.185 ;
        RECT 0.8 2.95 0.96 5.04 ;
        RECT 2.35 2.92 2.51 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 2.88 0.145 ;
        RECT 0.8 0 0.96 2.065 ;
        RECT 2.35 0 2.51 2.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.91 0.34 2.17 0.5 ;
      RECT 1.285 0.34 1.495 2.65 ;
      RECT 1.285 2.39 1.495 3.55 ;
      RECT 1.285 2.39 1.495 2.65 ;
      RECT 1.285 0.34 2.17 0.5 ;
  END
END buf_x1

MACRO buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x2 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 2.39 3.025 2.65 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.54 0.545 2.65 ;
        RECT 0.845 2.39 1.055 3.86 ;
        RECT 1.355 1.54 1.565 2.65 ;
        RECT 0.335 2.39 1.565 2.65 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 3.36 5.185 ;
        RECT 0.36 2.92 0.52 5.04 ;
        RECT 1.38 2.92 1.54 5.04 ;
        RECT 2.4 2.92 2.56 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 3.36 0.145 ;
        RECT 0.87 0 1.03 2.14 ;
        RECT 2.4 0 2.56 2.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.21 0.34 1.47 0.5 ;
      RECT 1.865 0.34 2.075 2.65 ;
      RECT 1.865 2.39 2.075 3.86 ;
      RECT 1.865 2.39 2.075 2.65 ;
      RECT 1.21 0.34 2.075 0.5 ;
  END
END buf_x2

MACRO decap_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN decap_4 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 1.92 5.185 ;
        RECT 1.27 2.39 1.43 5.04 ;
        RECT 0.175 2.86 0.335 5.04 ;
        RECT 0.855 2.86 1.015 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 1.92 0.145 ;
        RECT 0.54 0 0.7 2.65 ;
        RECT 0.905 0 1.065 2.09 ;
        RECT 1.585 0 1.745 2.09 ;
    END
  END VSS
END decap_4

MACRO decap_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN decap_8 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 3.84 5.185 ;
        RECT 1.345 2.39 1.505 5.04 ;
        RECT 1.71 2.86 1.87 5.04 ;
        RECT 2.49 2.86 2.65 5.04 ;
        RECT 3.27 2.86 3.43 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 3.84 0.145 ;
        RECT 2.88 0 3.04 2.65 ;
        RECT 0.175 0 0.335 2.09 ;
        RECT 0.955 0 1.115 2.09 ;
        RECT 1.735 0 1.895 2.09 ;
    END
  END VSS
END decap_8

MACRO fill_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fill_1 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 0.48 5.185 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 0.48 0.145 ;
    END
  END VSS
END fill_1

MACRO fill_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fill_2 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 0.96 5.185 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 0.96 0.145 ;
    END
  END VSS
END fill_2

MACRO fill_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fill_4 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 1.92 5.185 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 1.92 0.145 ;
    END
  END VSS
END fill_4

MACRO inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.39 1.155 2.65 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.54 1.545 2.65 ;
        RECT 1.335 2.39 1.545 3.86 ;
        RECT 1.335 2.39 1.545 2.65 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 1.92 5.185 ;
        RECT 0.85 2.92 1.01 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 1.92 0.145 ;
        RECT 0.85 0 1.01 2.14 ;
    END
  END VSS
END inv_x1

MACRO inv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x2 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.245 2.39 2.065 2.65 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.54 1.065 2.65 ;
        RECT 0.855 2.39 1.065 3.86 ;
        RECT 0.855 2.39 1.065 2.65 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 2.4 5.185 ;
        RECT 0.37 2.92 0.53 5.04 ;
        RECT 1.39 2.92 1.55 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 2.4 0.145 ;
        RECT 0.37 0 0.53 2.14 ;
        RECT 1.39 0 1.55 2.14 ;
    END
  END VSS
END inv_x2

MACRO si_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN si_bias 0 0 ;
  SIZE 5.28 BY 5.04 ;
  SYMMETRY X Y ;
  PIN VBP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 2.39 1.61 4.27 ;
        RECT 3.16 2.39 3.37 4.27 ;
        RECT 4.92 2.39 5.13 4.27 ;
        RECT 1.4 2.39 5.13 2.65 ;
      LAYER Metal2 ;
        RECT 1.82 2.375 2.02 3.505 ;
      LAYER Metal3 ;
        RECT 0 3.26 5.28 3.46 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 5.28 5.185 ;
        RECT 0.545 2.99 0.705 5.04 ;
        RECT 2.305 2.99 2.465 5.04 ;
        RECT 4.065 2.99 4.225 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 5.28 0.145 ;
    END
  END VSS
END si_bias

MACRO si_inv_f1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN si_inv_f1 0 0 ;
  SIZE 8.16 BY 5.04 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.33 0.34 1.59 0.5 ;
        RECT 0.725 0.34 0.935 2.11 ;
        RECT 7.275 1.24 7.485 2.65 ;
        RECT 7.055 2.39 7.825 2.65 ;
        RECT 0.725 0.34 1.59 0.5 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.235 1.24 1.445 2.65 ;
        RECT 2.255 1.24 2.465 2.65 ;
        RECT 2.565 2.39 2.775 4.27 ;
        RECT 4.325 2.39 4.535 4.27 ;
        RECT 6.085 2.39 6.295 4.27 ;
        RECT 0.605 2.39 6.295 2.65 ;
    END
  END OUT
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 6.515 2.39 6.865 2.65 ;
      LAYER Metal2 ;
        RECT 6.62 2.375 6.82 3.505 ;
      LAYER Metal3 ;
        RECT 0 3.26 8.16 3.46 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 8.16 5.185 ;
        RECT 3.47 2.99 3.63 5.04 ;
        RECT 5.23 2.99 5.39 5.04 ;
        RECT 6.99 2.99 7.15 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 8.16 0.145 ;
        RECT 0.24 0 0.4 2.11 ;
        RECT 1.77 0 1.93 2.18 ;
        RECT 2.79 0 2.95 2.18 ;
        RECT 6.79 0 6.95 2.18 ;
        RECT 7.81 0 7.97 2.18 ;
    END
  END VSS
END si_inv_f1

MACRO si_inv_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN si_inv_f2 0 0 ;
  SIZE 11.04 BY 5.04 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.265 0.34 1.525 0.5 ;
        RECT 0.66 0.34 0.87 2.11 ;
        RECT 10.12 1.24 10.33 2.65 ;
        RECT 9.935 2.39 10.705 2.65 ;
        RECT 0.66 0.34 1.525 0.5 ;
    END
  END IN
  PIN OUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.46 2.39 0.67 4.27 ;
        RECT 1.17 1.24 1.38 2.65 ;
        RECT 2.19 1.24 2.4 2.65 ;
        RECT 2.22 2.39 2.43 4.27 ;
        RECT 3.98 2.39 4.19 4.27 ;
        RECT 0.32 2.39 4.19 2.65 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.59 1.24 4.8 2.65 ;
        RECT 5.41 2.39 5.62 4.27 ;
        RECT 5.61 1.24 5.82 2.65 ;
        RECT 7.17 2.39 7.38 4.27 ;
        RECT 8.93 2.39 9.14 4.27 ;
        RECT 4.59 2.39 9.14 2.65 ;
    END
  END OUT2
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 9.395 2.39 9.745 2.65 ;
      LAYER Metal2 ;
        RECT 9.5 2.375 9.7 3.505 ;
      LAYER Metal3 ;
        RECT 0 3.26 11.04 3.46 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 11.04 5.185 ;
        RECT 1.365 2.99 1.525 5.04 ;
        RECT 3.125 2.99 3.285 5.04 ;
        RECT 4.885 2.99 5.045 5.04 ;
        RECT 6.315 2.99 6.475 5.04 ;
        RECT 8.075 2.99 8.235 5.04 ;
        RECT 9.835 2.99 9.995 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 11.04 0.145 ;
        RECT 0.175 0 0.335 2.11 ;
        RECT 1.705 0 1.865 2.18 ;
        RECT 2.725 0 2.885 2.18 ;
        RECT 4.105 0 4.265 2.18 ;
        RECT 5.125 0 5.285 2.18 ;
        RECT 9.635 0 9.795 2.18 ;
        RECT 10.655 0 10.815 2.18 ;
    END
  END VSS
END si_inv_f2

MACRO si_inv_f3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN si_inv_f3 0 0 ;
  SIZE 15.84 BY 5.04 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.46 0.34 1.72 0.5 ;
        RECT 0.855 0.34 1.065 2.11 ;
        RECT 14.95 1.24 15.16 2.65 ;
        RECT 14.95 2.39 15.5 2.65 ;
        RECT 0.855 0.34 1.72 0.5 ;
    END
  END IN
  PIN OUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 2.39 1.06 4.27 ;
        RECT 1.365 1.24 1.575 2.65 ;
        RECT 2.385 1.24 2.595 2.65 ;
        RECT 2.61 2.39 2.82 4.27 ;
        RECT 4.37 2.39 4.58 4.27 ;
        RECT 0.735 2.39 4.58 2.65 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.13 2.39 6.34 4.27 ;
        RECT 7.89 2.39 8.1 4.27 ;
        RECT 9.45 1.24 9.66 2.65 ;
        RECT 9.65 2.39 9.86 4.27 ;
        RECT 10.47 1.24 10.68 2.65 ;
        RECT 6.13 2.39 10.68 2.65 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.04 2.39 11.25 4.27 ;
        RECT 12.315 1.24 12.525 2.65 ;
        RECT 12.8 2.39 13.01 4.27 ;
        RECT 13.335 1.24 13.545 2.65 ;
        RECT 14.56 2.39 14.77 4.27 ;
        RECT 11.04 2.39 14.77 2.65 ;
    END
  END OUT3
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 5.6 2.39 5.95 2.65 ;
      LAYER Metal2 ;
        RECT 5.66 2.375 5.86 3.505 ;
      LAYER Metal3 ;
        RECT 0 3.26 15.84 3.46 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 15.84 5.185 ;
        RECT 1.755 2.99 1.915 5.04 ;
        RECT 3.515 2.99 3.675 5.04 ;
        RECT 5.275 2.99 5.435 5.04 ;
        RECT 7.035 2.99 7.195 5.04 ;
        RECT 8.795 2.99 8.955 5.04 ;
        RECT 10.185 2.99 10.345 5.04 ;
        RECT 11.945 2.99 12.105 5.04 ;
        RECT 13.705 2.99 13.865 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 15.84 0.145 ;
        RECT 0.37 0 0.53 2.11 ;
        RECT 1.9 0 2.06 2.18 ;
        RECT 2.92 0 3.08 2.18 ;
        RECT 9.985 0 10.145 2.18 ;
        RECT 11.005 0 11.165 2.18 ;
        RECT 11.83 0 11.99 2.18 ;
        RECT 12.85 0 13.01 2.18 ;
        RECT 14.465 0 14.625 2.18 ;
        RECT 15.485 0 15.645 2.18 ;
    END
  END VSS
END si_inv_f3

MACRO tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tap 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 0.96 5.185 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 0.96 0.145 ;
    END
  END VSS
END tap

MACRO tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tiehi 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 2.39 1.065 3.86 ;
        RECT 0.855 2.39 1.065 2.65 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 1.44 5.185 ;
        RECT 0.37 2.92 0.53 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 1.44 0.145 ;
        RECT 0.88 0 1.04 2.19 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.345 1.93 0.555 2.65 ;
      RECT 0.345 2.39 0.675 2.65 ;
  END
END tiehi

MACRO tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tielo 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.34 0.585 2.14 ;
        RECT 0.375 0.34 0.585 0.5 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 1.44 5.185 ;
        RECT 0.4 2.85 0.56 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 1.44 0.145 ;
        RECT 0.91 0 1.07 2.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.885 2.39 1.095 3.11 ;
      RECT 0.765 2.39 1.095 2.65 ;
  END
END tielo

END LIBRARY
