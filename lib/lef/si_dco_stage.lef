VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO si_dco_stage
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN si_dco_stage 0 0 ;
  SIZE 9.12 BY 5.04 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0 2.37 0.625 2.67 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 5.135 2.37 9.12 2.67 ;
    END
  END OUT
  PIN VBP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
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
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 9.12 0.145 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.225 0.145 0.385 2.18 ;
      RECT 1.245 0.145 1.405 2.18 ;
      RECT 6.125 0.145 6.285 2.18 ;
      RECT 7.145 0.145 7.305 2.18 ;
      RECT 8.675 0.145 8.835 2.11 ;
      RECT 7.485 0.34 8.35 0.5 ;
      RECT 8.14 0.5 8.35 2.11 ;
      RECT 0.71 1.24 0.92 2.39 ;
      RECT 6.61 1.24 6.82 2.39 ;
      RECT 7.63 1.24 7.84 2.39 ;
      RECT 0.335 2.39 1.105 2.65 ;
      RECT 1.295 2.39 1.645 2.65 ;
      RECT 1.9 2.39 8.47 2.65 ;
      RECT 1.9 2.65 2.11 4.17 ;
      RECT 3.66 2.65 3.87 4.17 ;
      RECT 5.42 2.65 5.63 4.17 ;
      RECT 1.045 2.89 1.205 4.895 ;
      RECT 2.805 2.89 2.965 4.895 ;
      RECT 4.565 2.89 4.725 4.895 ;
      RECT 6.325 2.89 6.485 4.895 ;
    LAYER Metal2 ;
      RECT 0.335 2.27 0.625 2.77 ;
      RECT 5.135 2.27 5.425 2.77 ;
      RECT 1.34 2.375 1.54 3.505 ;
    LAYER Metal3 ;
      RECT 0.335 2.375 0.625 2.665 ;
      RECT 5.135 2.375 5.425 2.665 ;
      RECT 0.13 2.42 0.335 2.62 ;
      RECT 0.625 2.42 0.83 2.62 ;
      RECT 4.93 2.42 5.135 2.62 ;
      RECT 5.425 2.42 5.63 2.62 ;
  END
END si_dco_stage

END LIBRARY
