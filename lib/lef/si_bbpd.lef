VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO si_bbpd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN si_bbpd 0 0 ;
  SIZE 54.72 BY 5.04 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.05 2.39 6.865 2.65 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.25 2.39 14.065 2.65 ;
    END
  END B
  PIN UP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.02 1.24 30.23 2.65 ;
        RECT 30.02 2.39 36.98 2.65 ;
        RECT 31.04 1.24 31.25 2.65 ;
        RECT 32.06 1.24 32.27 2.65 ;
        RECT 33.25 2.39 33.46 4.17 ;
        RECT 35.01 2.39 35.22 4.17 ;
        RECT 36.77 2.39 36.98 4.17 ;
    END
  END UP
  PIN DN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 39.62 1.24 39.83 2.65 ;
        RECT 39.62 2.39 46.58 2.65 ;
        RECT 40.64 1.24 40.85 2.65 ;
        RECT 41.66 1.24 41.87 2.65 ;
        RECT 42.85 2.39 43.06 4.17 ;
        RECT 44.61 2.39 44.82 4.17 ;
        RECT 46.37 2.39 46.58 4.17 ;
    END
  END DN
  PIN VBP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.26 54.72 3.46 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 54.72 5.185 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 54.72 0.145 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 6.195 0.145 6.355 2.18 ;
      RECT 13.395 0.145 13.555 2.18 ;
      RECT 15.73 0.145 15.89 2.15 ;
      RECT 17.065 0.145 17.225 2.165 ;
      RECT 18.595 0.145 18.755 2.14 ;
      RECT 19.615 0.145 19.775 2.08 ;
      RECT 20.635 0.145 20.795 2.08 ;
      RECT 21.145 0.145 21.305 2.04 ;
      RECT 22.675 0.145 22.835 2.04 ;
      RECT 24.865 0.145 25.025 2.08 ;
      RECT 25.885 0.145 26.045 2.08 ;
      RECT 26.905 0.145 27.065 2.14 ;
      RECT 27.925 0.145 28.085 2.165 ;
      RECT 28.945 0.145 29.105 2.15 ;
      RECT 29.535 0.145 29.695 2.18 ;
      RECT 30.555 0.145 30.715 2.18 ;
      RECT 31.575 0.145 31.735 2.18 ;
      RECT 32.595 0.145 32.755 2.18 ;
      RECT 37.475 0.145 37.635 2.18 ;
      RECT 38.495 0.145 38.655 2.18 ;
      RECT 39.135 0.145 39.295 2.18 ;
      RECT 40.155 0.145 40.315 2.18 ;
      RECT 41.175 0.145 41.335 2.18 ;
      RECT 42.195 0.145 42.355 2.18 ;
      RECT 47.075 0.145 47.235 2.18 ;
      RECT 48.095 0.145 48.255 2.18 ;
      RECT 16.07 0.34 16.885 0.5 ;
      RECT 17.55 0.34 18.415 0.5 ;
      RECT 19.955 0.34 20.455 0.5 ;
      RECT 21.485 0.34 22.495 0.5 ;
      RECT 25.205 0.34 25.56 0.5 ;
      RECT 16.215 0.5 16.425 2.15 ;
      RECT 17.55 0.5 17.76 2.165 ;
      RECT 18.06 0.5 18.27 2.14 ;
      RECT 20.1 0.5 20.31 2.65 ;
      RECT 21.63 0.5 21.84 2.04 ;
      RECT 25.35 0.5 25.56 2.39 ;
      RECT 28.41 0.87 28.62 2.39 ;
      RECT 19.08 1.14 19.29 2.39 ;
      RECT 26.37 1.14 26.58 2.65 ;
      RECT 5.66 1.24 5.87 2.65 ;
      RECT 12.86 1.24 13.07 2.65 ;
      RECT 37.96 1.24 38.17 2.39 ;
      RECT 47.56 1.24 47.77 2.39 ;
      RECT 22.14 1.78 22.35 2.65 ;
      RECT 27.39 1.905 27.6 2.39 ;
      RECT 0.815 2.39 1.165 2.65 ;
      RECT 1.42 2.39 5.66 2.65 ;
      RECT 8.015 2.39 8.365 2.65 ;
      RECT 8.62 2.39 12.86 2.65 ;
      RECT 14.575 2.39 20.1 2.65 ;
      RECT 20.49 2.39 21.11 2.65 ;
      RECT 21.29 2.39 22.14 2.65 ;
      RECT 22.53 2.39 26.37 2.65 ;
      RECT 26.885 2.39 27.995 2.65 ;
      RECT 28.175 2.39 29.125 2.65 ;
      RECT 37.235 2.39 37.585 2.65 ;
      RECT 37.775 2.39 38.545 2.65 ;
      RECT 46.835 2.39 47.185 2.65 ;
      RECT 47.375 2.39 48.145 2.65 ;
      RECT 49.095 2.39 53.03 2.65 ;
      RECT 53.03 2.39 53.24 4.17 ;
      RECT 1.42 2.65 1.63 4.17 ;
      RECT 3.18 2.65 3.39 4.17 ;
      RECT 4.94 2.65 5.15 4.17 ;
      RECT 8.62 2.65 8.83 4.17 ;
      RECT 10.38 2.65 10.59 4.17 ;
      RECT 12.14 2.65 12.35 4.17 ;
      RECT 15.45 2.65 15.66 4.17 ;
      RECT 17.21 2.65 17.42 4.17 ;
      RECT 18.97 2.65 19.18 4.54 ;
      RECT 21.29 2.65 21.5 4.17 ;
      RECT 22.68 2.65 22.89 4.17 ;
      RECT 24.44 2.65 24.65 4.17 ;
      RECT 26.2 2.65 26.41 4.7 ;
      RECT 27.73 2.65 27.94 4.17 ;
      RECT 49.51 2.65 49.72 4.17 ;
      RECT 51.27 2.65 51.48 4.17 ;
      RECT 0.565 2.89 0.725 4.895 ;
      RECT 2.325 2.89 2.485 4.895 ;
      RECT 4.085 2.89 4.245 4.895 ;
      RECT 5.845 2.89 6.005 4.895 ;
      RECT 7.765 2.89 7.925 4.895 ;
      RECT 9.525 2.89 9.685 4.895 ;
      RECT 11.285 2.89 11.445 4.895 ;
      RECT 13.045 2.89 13.205 4.895 ;
      RECT 14.595 2.89 14.755 4.895 ;
      RECT 16.355 2.89 16.515 4.895 ;
      RECT 18.115 2.89 18.275 4.895 ;
      RECT 19.875 2.89 20.035 4.895 ;
      RECT 20.435 2.89 20.595 4.895 ;
      RECT 21.825 2.89 21.985 4.895 ;
      RECT 23.585 2.89 23.745 4.895 ;
      RECT 25.345 2.89 25.505 4.895 ;
      RECT 27.105 2.89 27.265 4.895 ;
      RECT 28.635 2.89 28.795 4.895 ;
      RECT 32.395 2.89 32.555 4.895 ;
      RECT 34.155 2.89 34.315 4.895 ;
      RECT 35.915 2.89 36.075 4.895 ;
      RECT 37.675 2.89 37.835 4.895 ;
      RECT 41.995 2.89 42.155 4.895 ;
      RECT 43.755 2.89 43.915 4.895 ;
      RECT 45.515 2.89 45.675 4.895 ;
      RECT 47.275 2.89 47.435 4.895 ;
      RECT 48.655 2.89 48.815 4.895 ;
      RECT 50.415 2.89 50.575 4.895 ;
      RECT 52.175 2.89 52.335 4.895 ;
      RECT 53.935 2.89 54.095 4.895 ;
      RECT 18.455 4.54 19.18 4.7 ;
    LAYER Metal2 ;
      RECT 20.015 0.275 20.305 0.565 ;
      RECT 47.375 0.275 47.665 0.565 ;
      RECT 20.06 0.565 20.26 2.375 ;
      RECT 47.42 0.565 47.62 2.375 ;
      RECT 16.175 1.01 16.465 1.51 ;
      RECT 12.335 1.115 12.625 1.405 ;
      RECT 26.255 1.115 26.545 1.405 ;
      RECT 37.775 1.115 38.065 1.405 ;
      RECT 12.38 1.405 12.58 2.375 ;
      RECT 26.3 1.405 26.5 2.375 ;
      RECT 37.82 1.405 38.02 2.375 ;
      RECT 5.135 2.27 5.425 2.77 ;
      RECT 28.175 2.27 28.465 2.77 ;
      RECT 0.86 2.375 1.06 3.505 ;
      RECT 8.06 2.375 8.26 3.505 ;
      RECT 12.335 2.375 12.625 2.665 ;
      RECT 20.015 2.375 20.305 2.665 ;
      RECT 20.54 2.375 20.74 3.505 ;
      RECT 26.255 2.375 26.545 2.665 ;
      RECT 37.34 2.375 37.54 3.505 ;
      RECT 37.775 2.375 38.065 2.665 ;
      RECT 46.94 2.375 47.14 3.505 ;
      RECT 47.375 2.375 47.665 2.665 ;
      RECT 49.34 2.375 49.54 3.505 ;
    LAYER Metal3 ;
      RECT 20.015 0.275 20.305 0.32 ;
      RECT 47.375 0.275 47.665 0.565 ;
      RECT 20.015 0.32 47.375 0.52 ;
      RECT 20.015 0.52 20.305 0.565 ;
      RECT 12.335 1.115 12.625 1.16 ;
      RECT 16.175 1.115 16.465 1.405 ;
      RECT 26.255 1.115 26.545 1.16 ;
      RECT 37.775 1.115 38.065 1.405 ;
      RECT 12.335 1.16 16.175 1.36 ;
      RECT 26.255 1.16 37.775 1.36 ;
      RECT 12.335 1.36 12.625 1.405 ;
      RECT 26.255 1.36 26.545 1.405 ;
      RECT 5.135 2.375 5.425 2.42 ;
      RECT 28.175 2.375 28.465 2.665 ;
      RECT 5.135 2.42 28.175 2.62 ;
      RECT 5.135 2.62 5.425 2.665 ;
  END
END si_bbpd

END LIBRARY
