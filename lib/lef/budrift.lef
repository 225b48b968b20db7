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
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.785 2.39 3.025 2.65 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.54 0.585 2.65 ;
        RECT 0.375 2.39 0.585 3.86 ;
        RECT 0.375 2.39 0.585 2.65 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 3.36 5.185 ;
        RECT 0.91 2.92 1.07 5.04 ;
        RECT 1.93 2.95 2.09 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 3.36 0.145 ;
        RECT 0.91 0 1.07 2.14 ;
        RECT 1.93 0 2.09 2.065 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.395 1.805 1.605 2.65 ;
      RECT 1.395 2.39 1.605 3.55 ;
      RECT 0.765 2.39 1.605 2.65 ;
  END
END buf_x1

MACRO buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x2 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE budrift_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.265 2.39 3.505 2.65 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.54 1.065 2.65 ;
        RECT 0.855 2.39 1.065 3.86 ;
        RECT 0.855 2.39 1.065 2.65 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 3.84 5.185 ;
        RECT 0.37 2.92 0.53 5.04 ;
        RECT 1.39 2.92 1.55 5.04 ;
        RECT 2.41 2.92 2.57 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 3.84 0.145 ;
        RECT 0.37 0 0.53 2.14 ;
        RECT 1.39 0 1.55 2.14 ;
        RECT 2.41 0 2.57 2.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.875 1.54 2.085 2.65 ;
      RECT 1.875 2.39 2.085 3.86 ;
      RECT 1.245 2.39 2.085 2.65 ;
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
        RECT 0.565 2.39 0.725 5.04 ;
        RECT 1.74 2.86 1.9 5.04 ;
        RECT 2.52 2.86 2.68 5.04 ;
        RECT 3.3 2.86 3.46 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 3.84 0.145 ;
        RECT 2.13 0 2.29 2.65 ;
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
        RECT 0.375 2.39 0.585 3.86 ;
        RECT 0.375 2.39 0.585 2.65 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 1.44 5.185 ;
        RECT 0.91 2.92 1.07 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 1.44 0.145 ;
        RECT 0.4 0 0.56 2.19 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.885 1.93 1.095 2.65 ;
      RECT 0.765 2.39 1.095 2.65 ;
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
        RECT 0.375 1.54 0.585 2.65 ;
        RECT 0.375 2.39 0.585 2.65 ;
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
