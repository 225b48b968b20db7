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
        RECT 0.335 2.39 1.125 2.65 ;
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
        RECT 0.82 2.95 0.98 5.04 ;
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
        RECT 0.82 0 0.98 2.065 ;
        RECT 2.35 0 2.51 2.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.91 0.34 2.17 0.5 ;
      RECT 1.305 0.34 1.515 2.65 ;
      RECT 1.305 2.39 1.515 3.55 ;
      RECT 1.305 2.39 1.515 2.65 ;
      RECT 1.305 0.34 2.17 0.5 ;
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
        RECT 0.335 2.39 1.105 2.65 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.795 1.54 2.005 2.65 ;
        RECT 2.305 2.39 2.515 3.86 ;
        RECT 2.815 1.54 3.025 2.65 ;
        RECT 1.795 2.39 3.025 2.65 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 3.36 5.185 ;
        RECT 0.8 2.92 0.96 5.04 ;
        RECT 1.82 2.92 1.98 5.04 ;
        RECT 2.84 2.92 3 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 3.36 0.145 ;
        RECT 0.8 0 0.96 2.14 ;
        RECT 2.33 0 2.49 2.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.89 0.34 2.15 0.5 ;
      RECT 1.285 0.34 1.495 2.65 ;
      RECT 1.285 2.39 1.495 3.86 ;
      RECT 1.285 2.39 1.495 2.65 ;
      RECT 1.285 0.34 2.15 0.5 ;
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
        RECT 0.54 2.39 0.7 5.04 ;
        RECT 0.905 2.86 1.065 5.04 ;
        RECT 1.585 2.86 1.745 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 1.92 0.145 ;
        RECT 1.27 0 1.43 2.65 ;
        RECT 0.175 0 0.335 2.09 ;
        RECT 0.855 0 1.015 2.09 ;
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
        RECT 2.88 2.39 3.04 5.04 ;
        RECT 0.175 2.86 0.335 5.04 ;
        RECT 0.955 2.86 1.115 5.04 ;
        RECT 1.735 2.86 1.895 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 3.84 0.145 ;
        RECT 1.345 0 1.505 2.65 ;
        RECT 1.71 0 1.87 2.09 ;
        RECT 2.49 0 2.65 2.09 ;
        RECT 3.27 0 3.43 2.09 ;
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
        RECT 0.765 2.39 1.585 2.65 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.54 0.585 2.65 ;
        RECT 0.375 2.39 0.585 3.86 ;
        RECT 0.375 2.39 0.585 2.65 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 1.92 5.185 ;
        RECT 0.91 2.92 1.07 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 1.92 0.145 ;
        RECT 0.91 0 1.07 2.14 ;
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
        RECT 0 4.895 2.4 5.185 ;
        RECT 0.85 2.92 1.01 5.04 ;
        RECT 1.87 2.92 2.03 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 2.4 0.145 ;
        RECT 0.85 0 1.01 2.14 ;
        RECT 1.87 0 2.03 2.14 ;
    END
  END VSS
END inv_x2

MACRO si_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN si_bias 0 0 ;
  SIZE 6.24 BY 5.04 ;
  SYMMETRY X Y ;
  PIN VBP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 2.39 1.24 4.17 ;
        RECT 2.79 2.39 3 4.17 ;
        RECT 4.55 2.39 4.76 4.17 ;
        RECT 0.615 2.39 4.76 2.65 ;
      LAYER Metal2 ;
        RECT 0.86 2.375 1.06 3.505 ;
      LAYER Metal3 ;
        RECT 0 3.26 6.24 3.46 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 6.24 5.185 ;
        RECT 0.175 2.89 0.335 5.04 ;
        RECT 1.935 2.89 2.095 5.04 ;
        RECT 3.695 2.89 3.855 5.04 ;
        RECT 5.455 2.89 5.615 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 6.24 0.145 ;
    END
  END VSS
END si_bias

MACRO si_cascode_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN si_cascode_bias 0 0 ;
  SIZE 13.92 BY 5.04 ;
  SYMMETRY X Y ;
  PIN VBP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 8.625 4.54 8.885 4.7 ;
        RECT 2.42 2.39 2.63 4.7 ;
        RECT 4.18 2.89 4.39 4.7 ;
        RECT 5.94 2.89 6.15 4.7 ;
        RECT 7.7 2.89 7.91 4.7 ;
        RECT 2.255 2.39 2.63 2.65 ;
      LAYER Metal2 ;
        RECT 2.3 2.375 2.5 3.505 ;
      LAYER Metal3 ;
        RECT 0 3.26 13.92 3.46 ;
      LAYER Metal1 ;
        RECT 2.42 4.54 8.885 4.7 ;
    END
  END VBP
  PIN VBPC
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 2.39 1.24 3.8 ;
        RECT 1.03 2.39 1.655 2.65 ;
      LAYER Metal2 ;
        RECT 1.34 2.375 1.54 3.925 ;
      LAYER Metal3 ;
        RECT 0 3.68 13.92 3.88 ;
    END
  END VBPC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 13.92 5.185 ;
        RECT 0.175 2.86 0.335 5.04 ;
        RECT 1.935 2.86 2.095 5.04 ;
        RECT 9.115 2.89 9.275 5.04 ;
        RECT 10.875 2.89 11.035 5.04 ;
        RECT 12.635 2.89 12.795 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 13.92 0.145 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.3 2.39 3.51 4.17 ;
      RECT 5.06 2.39 5.27 4.17 ;
      RECT 6.82 2.39 7.03 4.17 ;
      RECT 8.21 2.39 8.42 4.17 ;
      RECT 9.97 2.39 10.18 4.17 ;
      RECT 11.73 2.39 11.94 4.17 ;
      RECT 13.49 2.39 13.7 4.17 ;
      RECT 3.3 2.39 13.7 2.65 ;
  END
END si_cascode_bias

MACRO si_inv_f1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN si_inv_f1 0 0 ;
  SIZE 9.12 BY 5.04 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.485 0.34 7.745 0.5 ;
        RECT 0.71 1.24 0.92 2.65 ;
        RECT 8.14 0.34 8.35 2.11 ;
        RECT 0.335 2.39 1.105 2.65 ;
        RECT 7.485 0.34 8.35 0.5 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.9 2.39 2.11 4.17 ;
        RECT 3.66 2.39 3.87 4.17 ;
        RECT 5.42 2.39 5.63 4.17 ;
        RECT 6.61 1.24 6.82 2.65 ;
        RECT 7.63 1.24 7.84 2.65 ;
        RECT 1.9 2.39 8.47 2.65 ;
    END
  END OUT
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 2.39 1.645 2.65 ;
      LAYER Metal2 ;
        RECT 1.34 2.375 1.54 3.505 ;
      LAYER Metal3 ;
        RECT 0 3.26 9.12 3.46 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 9.12 5.185 ;
        RECT 1.045 2.89 1.205 5.04 ;
        RECT 2.805 2.89 2.965 5.04 ;
        RECT 4.565 2.89 4.725 5.04 ;
        RECT 6.325 2.89 6.485 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 9.12 0.145 ;
        RECT 0.225 0 0.385 2.18 ;
        RECT 1.245 0 1.405 2.18 ;
        RECT 6.125 0 6.285 2.18 ;
        RECT 7.145 0 7.305 2.18 ;
        RECT 8.675 0 8.835 2.11 ;
    END
  END VSS
END si_inv_f1

MACRO si_inv_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN si_inv_f2 0 0 ;
  SIZE 12.96 BY 5.04 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.46 0.34 1.72 0.5 ;
        RECT 0.855 0.34 1.065 2.11 ;
        RECT 12.07 1.24 12.28 2.65 ;
        RECT 12.07 2.39 12.62 2.65 ;
        RECT 0.855 0.34 1.72 0.5 ;
    END
  END IN
  PIN OUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.365 1.24 1.575 2.65 ;
        RECT 1.535 2.39 1.745 4.17 ;
        RECT 2.385 1.24 2.595 2.65 ;
        RECT 3.295 2.39 3.505 4.17 ;
        RECT 5.055 2.39 5.265 4.17 ;
        RECT 0.515 2.39 5.265 2.65 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.66 1.24 5.87 2.65 ;
        RECT 6.68 1.24 6.89 2.65 ;
        RECT 7.36 2.39 7.57 4.17 ;
        RECT 9.12 2.39 9.33 4.17 ;
        RECT 10.88 2.39 11.09 4.17 ;
        RECT 5.66 2.39 11.09 2.65 ;
    END
  END OUT2
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 11.345 2.39 11.695 2.65 ;
      LAYER Metal2 ;
        RECT 11.42 2.375 11.62 3.505 ;
      LAYER Metal3 ;
        RECT 0 3.26 12.96 3.46 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 12.96 5.185 ;
        RECT 0.68 2.89 0.84 5.04 ;
        RECT 2.44 2.89 2.6 5.04 ;
        RECT 4.2 2.89 4.36 5.04 ;
        RECT 5.96 2.89 6.12 5.04 ;
        RECT 6.505 2.89 6.665 5.04 ;
        RECT 8.265 2.89 8.425 5.04 ;
        RECT 10.025 2.89 10.185 5.04 ;
        RECT 11.785 2.89 11.945 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 12.96 0.145 ;
        RECT 0.37 0 0.53 2.11 ;
        RECT 1.9 0 2.06 2.18 ;
        RECT 2.92 0 3.08 2.18 ;
        RECT 5.175 0 5.335 2.18 ;
        RECT 6.195 0 6.355 2.18 ;
        RECT 11.585 0 11.745 2.18 ;
        RECT 12.605 0 12.765 2.18 ;
    END
  END VSS
END si_inv_f2

MACRO si_inv_f3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN si_inv_f3 0 0 ;
  SIZE 18.24 BY 5.04 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.265 0.34 1.525 0.5 ;
        RECT 0.66 0.34 0.87 2.11 ;
        RECT 12.09 1.24 12.3 2.65 ;
        RECT 11.855 2.39 12.64 2.65 ;
        RECT 0.66 0.34 1.525 0.5 ;
    END
  END IN
  PIN OUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.17 1.24 1.38 2.65 ;
        RECT 1.535 2.39 1.745 4.17 ;
        RECT 2.19 1.24 2.4 2.65 ;
        RECT 3.295 2.39 3.505 4.17 ;
        RECT 5.055 2.39 5.265 4.17 ;
        RECT 0.54 2.39 5.265 2.65 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.48 2.39 13.69 4.17 ;
        RECT 13.62 1.24 13.83 2.65 ;
        RECT 14.64 1.24 14.85 2.65 ;
        RECT 15.24 2.39 15.45 4.17 ;
        RECT 17 2.39 17.21 4.17 ;
        RECT 13.48 2.39 17.21 2.65 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 0.34 5.865 2.65 ;
        RECT 6.675 1.24 6.885 2.65 ;
        RECT 7.355 2.39 7.565 4.17 ;
        RECT 9.115 2.39 9.325 4.17 ;
        RECT 10.875 2.39 11.085 4.17 ;
        RECT 5.655 2.39 11.085 2.65 ;
        RECT 5.655 0.34 5.865 0.5 ;
    END
  END OUT3
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 11.315 2.39 11.665 2.65 ;
      LAYER Metal2 ;
        RECT 11.42 2.375 11.62 3.505 ;
      LAYER Metal3 ;
        RECT 0 3.26 18.24 3.46 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 18.24 5.185 ;
        RECT 0.68 2.89 0.84 5.04 ;
        RECT 2.44 2.89 2.6 5.04 ;
        RECT 4.2 2.89 4.36 5.04 ;
        RECT 5.96 2.89 6.12 5.04 ;
        RECT 6.5 2.89 6.66 5.04 ;
        RECT 8.26 2.89 8.42 5.04 ;
        RECT 10.02 2.89 10.18 5.04 ;
        RECT 11.78 2.89 11.94 5.04 ;
        RECT 12.625 2.89 12.785 5.04 ;
        RECT 14.385 2.89 14.545 5.04 ;
        RECT 16.145 2.89 16.305 5.04 ;
        RECT 17.905 2.89 18.065 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 18.24 0.145 ;
        RECT 0.175 0 0.335 2.11 ;
        RECT 1.705 0 1.865 2.18 ;
        RECT 2.725 0 2.885 2.18 ;
        RECT 5.17 0 5.33 2.18 ;
        RECT 6.19 0 6.35 2.18 ;
        RECT 11.605 0 11.765 2.18 ;
        RECT 12.625 0 12.785 2.18 ;
        RECT 13.135 0 13.295 2.18 ;
        RECT 14.155 0 14.315 2.18 ;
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
        RECT 0.855 2.92 1.065 4.7 ;
        RECT 0.855 4.54 1.065 4.7 ;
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
        RECT 0.855 0.34 1.065 2.14 ;
        RECT 0.855 0.34 1.065 0.5 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 1.44 5.185 ;
        RECT 0.37 2.85 0.53 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 1.44 0.145 ;
        RECT 0.37 0 0.53 2.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.855 2.39 1.065 3.11 ;
      RECT 0.735 2.39 1.065 2.65 ;
  END
END tielo

END LIBRARY
