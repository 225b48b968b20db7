VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pfd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pfd 0 0 ;
  SIZE 50.88 BY 10.08 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.135 6.62 10.705 6.82 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.135 5.36 46.705 5.56 ;
    END
  END B
  PIN UP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.415 6.62 23.185 6.82 ;
    END
  END UP
  PIN DN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.655 6.62 29.425 6.82 ;
    END
  END DN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 50.88 5.185 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 50.88 0.145 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.42 0.145 1.58 1.15 ;
      RECT 3.34 0.145 3.5 1.15 ;
      RECT 5.26 0.145 5.42 1.15 ;
      RECT 6.13 0.145 6.29 1.15 ;
      RECT 8.62 0.145 8.78 1.15 ;
      RECT 10.54 0.145 10.7 1.15 ;
      RECT 11.41 0.145 11.57 1.15 ;
      RECT 13.9 0.145 14.06 1.15 ;
      RECT 15.82 0.145 15.98 1.15 ;
      RECT 16.69 0.145 16.85 1.15 ;
      RECT 19.18 0.145 19.34 1.15 ;
      RECT 21.1 0.145 21.26 1.15 ;
      RECT 21.97 0.145 22.13 1.15 ;
      RECT 24.46 0.145 24.62 1.15 ;
      RECT 25.33 0.145 25.49 1.15 ;
      RECT 26.77 0.145 26.93 1.15 ;
      RECT 28.21 0.145 28.37 1.15 ;
      RECT 30.7 0.145 30.86 1.15 ;
      RECT 32.62 0.145 32.78 1.15 ;
      RECT 33.49 0.145 33.65 1.15 ;
      RECT 35.98 0.145 36.14 1.15 ;
      RECT 37.9 0.145 38.06 1.15 ;
      RECT 38.77 0.145 38.93 1.15 ;
      RECT 41.26 0.145 41.42 1.15 ;
      RECT 43.18 0.145 43.34 1.15 ;
      RECT 44.05 0.145 44.21 1.15 ;
      RECT 46.54 0.145 46.7 1.15 ;
      RECT 48.46 0.145 48.62 1.15 ;
      RECT 50.38 0.145 50.54 1.15 ;
      RECT 0.375 0.55 0.585 1.575 ;
      RECT 2.295 0.55 2.505 1.575 ;
      RECT 4.215 0.55 4.425 1.575 ;
      RECT 6.615 0.55 6.825 4.47 ;
      RECT 7.575 0.55 7.785 1.575 ;
      RECT 9.495 0.55 9.705 1.575 ;
      RECT 11.895 0.55 12.105 4.47 ;
      RECT 12.855 0.55 13.065 1.575 ;
      RECT 14.775 0.55 14.985 1.575 ;
      RECT 17.175 0.55 17.385 4.47 ;
      RECT 18.135 0.55 18.345 1.575 ;
      RECT 20.055 0.55 20.265 1.575 ;
      RECT 22.455 0.55 22.665 4.47 ;
      RECT 23.415 0.55 23.625 1.575 ;
      RECT 25.815 0.55 26.025 4.47 ;
      RECT 27.255 0.55 27.465 4.47 ;
      RECT 28.695 0.55 28.905 4.47 ;
      RECT 29.655 0.55 29.865 1.575 ;
      RECT 31.575 0.55 31.785 1.575 ;
      RECT 33.975 0.55 34.185 4.47 ;
      RECT 34.935 0.55 35.145 1.575 ;
      RECT 36.855 0.55 37.065 1.575 ;
      RECT 39.255 0.55 39.465 4.47 ;
      RECT 40.215 0.55 40.425 1.575 ;
      RECT 42.135 0.55 42.345 1.575 ;
      RECT 44.535 0.55 44.745 4.47 ;
      RECT 45.495 0.55 45.705 1.575 ;
      RECT 47.415 0.55 47.625 1.575 ;
      RECT 49.335 0.55 49.545 1.575 ;
      RECT 0.375 1.575 1.095 1.785 ;
      RECT 2.295 1.575 3.015 1.785 ;
      RECT 4.215 1.575 4.935 1.785 ;
      RECT 6.095 1.575 6.385 2.205 ;
      RECT 7.575 1.575 8.295 1.785 ;
      RECT 9.495 1.575 10.215 1.785 ;
      RECT 11.375 1.575 11.665 2.205 ;
      RECT 12.855 1.575 13.575 1.785 ;
      RECT 14.775 1.575 15.495 1.785 ;
      RECT 16.655 1.575 16.945 2.205 ;
      RECT 18.135 1.575 18.855 1.785 ;
      RECT 20.055 1.575 20.775 1.785 ;
      RECT 21.935 1.575 22.225 2.205 ;
      RECT 23.415 1.575 24.135 1.785 ;
      RECT 25.295 1.575 25.585 2.205 ;
      RECT 26.735 1.575 27.025 2.205 ;
      RECT 28.175 1.575 28.465 2.205 ;
      RECT 29.655 1.575 30.375 1.785 ;
      RECT 31.575 1.575 32.295 1.785 ;
      RECT 33.455 1.575 33.745 2.205 ;
      RECT 34.935 1.575 35.655 1.785 ;
      RECT 36.855 1.575 37.575 1.785 ;
      RECT 38.735 1.575 39.025 2.205 ;
      RECT 40.215 1.575 40.935 1.785 ;
      RECT 42.135 1.575 42.855 1.785 ;
      RECT 44.015 1.575 44.305 2.205 ;
      RECT 45.495 1.575 46.215 1.785 ;
      RECT 47.415 1.575 48.135 1.785 ;
      RECT 49.335 1.575 50.055 1.785 ;
      RECT 0.885 1.785 1.095 4.47 ;
      RECT 2.805 1.785 3.015 4.47 ;
      RECT 4.725 1.785 4.935 4.47 ;
      RECT 8.085 1.785 8.295 4.47 ;
      RECT 10.005 1.785 10.215 4.47 ;
      RECT 13.365 1.785 13.575 4.47 ;
      RECT 15.285 1.785 15.495 4.47 ;
      RECT 18.645 1.785 18.855 4.47 ;
      RECT 20.565 1.785 20.775 4.47 ;
      RECT 23.925 1.785 24.135 4.47 ;
      RECT 30.165 1.785 30.375 4.47 ;
      RECT 32.085 1.785 32.295 4.47 ;
      RECT 35.445 1.785 35.655 4.47 ;
      RECT 37.365 1.785 37.575 4.47 ;
      RECT 40.725 1.785 40.935 4.47 ;
      RECT 42.645 1.785 42.855 4.47 ;
      RECT 46.005 1.785 46.215 4.47 ;
      RECT 47.925 1.785 48.135 4.47 ;
      RECT 49.845 1.785 50.055 4.47 ;
      RECT 0.335 1.995 0.625 2.415 ;
      RECT 1.29 1.995 1.585 2.205 ;
      RECT 2.255 1.995 2.545 2.415 ;
      RECT 3.21 1.995 3.505 2.205 ;
      RECT 4.175 1.995 4.465 2.415 ;
      RECT 5.13 1.995 5.425 2.205 ;
      RECT 7.535 1.995 7.825 2.415 ;
      RECT 8.49 1.995 8.785 2.205 ;
      RECT 9.455 1.995 9.745 2.415 ;
      RECT 10.41 1.995 10.705 2.205 ;
      RECT 12.815 1.995 13.105 2.415 ;
      RECT 13.77 1.995 14.065 2.205 ;
      RECT 14.735 1.995 15.025 2.415 ;
      RECT 15.69 1.995 15.985 2.205 ;
      RECT 18.095 1.995 18.385 2.415 ;
      RECT 19.05 1.995 19.345 2.205 ;
      RECT 20.015 1.995 20.305 2.415 ;
      RECT 20.97 1.995 21.265 2.205 ;
      RECT 23.375 1.995 23.665 2.415 ;
      RECT 24.33 1.995 24.625 2.205 ;
      RECT 29.615 1.995 29.905 2.415 ;
      RECT 30.57 1.995 30.865 2.205 ;
      RECT 31.535 1.995 31.825 2.415 ;
      RECT 32.49 1.995 32.785 2.205 ;
      RECT 34.895 1.995 35.185 2.415 ;
      RECT 35.85 1.995 36.145 2.205 ;
      RECT 36.815 1.995 37.105 2.415 ;
      RECT 37.77 1.995 38.065 2.205 ;
      RECT 40.175 1.995 40.465 2.415 ;
      RECT 41.13 1.995 41.425 2.205 ;
      RECT 42.095 1.995 42.385 2.415 ;
      RECT 43.05 1.995 43.345 2.205 ;
      RECT 45.455 1.995 45.745 2.415 ;
      RECT 46.41 1.995 46.705 2.205 ;
      RECT 47.375 1.995 47.665 2.415 ;
      RECT 48.33 1.995 48.625 2.205 ;
      RECT 49.295 1.995 49.585 2.415 ;
      RECT 50.25 1.995 50.545 2.205 ;
      RECT 1.295 2.205 1.585 2.625 ;
      RECT 3.215 2.205 3.505 2.625 ;
      RECT 5.135 2.205 5.425 2.625 ;
      RECT 8.495 2.205 8.785 2.625 ;
      RECT 10.415 2.205 10.705 2.625 ;
      RECT 13.775 2.205 14.065 2.625 ;
      RECT 15.695 2.205 15.985 2.625 ;
      RECT 19.055 2.205 19.345 2.625 ;
      RECT 20.975 2.205 21.265 2.625 ;
      RECT 24.335 2.205 24.625 2.625 ;
      RECT 30.575 2.205 30.865 2.625 ;
      RECT 32.495 2.205 32.785 2.625 ;
      RECT 35.855 2.205 36.145 2.625 ;
      RECT 37.775 2.205 38.065 2.625 ;
      RECT 41.135 2.205 41.425 2.625 ;
      RECT 43.055 2.205 43.345 2.625 ;
      RECT 46.415 2.205 46.705 2.625 ;
      RECT 48.335 2.205 48.625 2.625 ;
      RECT 50.255 2.205 50.545 2.625 ;
      RECT 0.33 2.415 0.625 2.625 ;
      RECT 2.25 2.415 2.545 2.625 ;
      RECT 4.17 2.415 4.465 2.625 ;
      RECT 7.53 2.415 7.825 2.625 ;
      RECT 9.45 2.415 9.745 2.625 ;
      RECT 12.81 2.415 13.105 2.625 ;
      RECT 14.73 2.415 15.025 2.625 ;
      RECT 18.09 2.415 18.385 2.625 ;
      RECT 20.01 2.415 20.305 2.625 ;
      RECT 23.37 2.415 23.665 2.625 ;
      RECT 29.61 2.415 29.905 2.625 ;
      RECT 31.53 2.415 31.825 2.625 ;
      RECT 34.89 2.415 35.185 2.625 ;
      RECT 36.81 2.415 37.105 2.625 ;
      RECT 40.17 2.415 40.465 2.625 ;
      RECT 42.09 2.415 42.385 2.625 ;
      RECT 45.45 2.415 45.745 2.625 ;
      RECT 47.37 2.415 47.665 2.625 ;
      RECT 49.29 2.415 49.585 2.625 ;
      RECT 0.4 3.53 0.56 4.895 ;
      RECT 1.42 3.53 1.58 4.895 ;
      RECT 2.32 3.53 2.48 4.895 ;
      RECT 3.34 3.53 3.5 4.895 ;
      RECT 4.24 3.53 4.4 4.895 ;
      RECT 5.26 3.53 5.42 4.895 ;
      RECT 6.13 3.53 6.29 4.895 ;
      RECT 7.6 3.53 7.76 4.895 ;
      RECT 8.62 3.53 8.78 4.895 ;
      RECT 9.52 3.53 9.68 4.895 ;
      RECT 10.54 3.53 10.7 4.895 ;
      RECT 11.41 3.53 11.57 4.895 ;
      RECT 12.88 3.53 13.04 4.895 ;
      RECT 13.9 3.53 14.06 4.895 ;
      RECT 14.8 3.53 14.96 4.895 ;
      RECT 15.82 3.53 15.98 4.895 ;
      RECT 16.69 3.53 16.85 4.895 ;
      RECT 18.16 3.53 18.32 4.895 ;
      RECT 19.18 3.53 19.34 4.895 ;
      RECT 20.08 3.53 20.24 4.895 ;
      RECT 21.1 3.53 21.26 4.895 ;
      RECT 21.97 3.53 22.13 4.895 ;
      RECT 23.44 3.53 23.6 4.895 ;
      RECT 24.46 3.53 24.62 4.895 ;
      RECT 25.33 3.53 25.49 4.895 ;
      RECT 26.77 3.53 26.93 4.895 ;
      RECT 28.21 3.53 28.37 4.895 ;
      RECT 29.68 3.53 29.84 4.895 ;
      RECT 30.7 3.53 30.86 4.895 ;
      RECT 31.6 3.53 31.76 4.895 ;
      RECT 32.62 3.53 32.78 4.895 ;
      RECT 33.49 3.53 33.65 4.895 ;
      RECT 34.96 3.53 35.12 4.895 ;
      RECT 35.98 3.53 36.14 4.895 ;
      RECT 36.88 3.53 37.04 4.895 ;
      RECT 37.9 3.53 38.06 4.895 ;
      RECT 38.77 3.53 38.93 4.895 ;
      RECT 40.24 3.53 40.4 4.895 ;
      RECT 41.26 3.53 41.42 4.895 ;
      RECT 42.16 3.53 42.32 4.895 ;
      RECT 43.18 3.53 43.34 4.895 ;
      RECT 44.05 3.53 44.21 4.895 ;
      RECT 45.52 3.53 45.68 4.895 ;
      RECT 46.54 3.53 46.7 4.895 ;
      RECT 47.44 3.53 47.6 4.895 ;
      RECT 48.46 3.53 48.62 4.895 ;
      RECT 49.36 3.53 49.52 4.895 ;
      RECT 50.38 3.53 50.54 4.895 ;
    LAYER Metal2 ;
      RECT 0.38 0.685 0.58 1.405 ;
      RECT 2.3 0.685 2.5 1.405 ;
      RECT 4.22 0.685 4.42 1.405 ;
      RECT 7.58 0.685 7.78 1.405 ;
      RECT 9.5 0.685 9.7 1.405 ;
      RECT 12.86 0.685 13.06 1.405 ;
      RECT 14.78 0.685 14.98 1.405 ;
      RECT 18.14 0.685 18.34 1.405 ;
      RECT 20.06 0.685 20.26 1.405 ;
      RECT 23.42 0.685 23.62 1.405 ;
      RECT 29.66 0.685 29.86 1.405 ;
      RECT 31.58 0.685 31.78 1.405 ;
      RECT 34.94 0.685 35.14 1.405 ;
      RECT 36.86 0.685 37.06 1.405 ;
      RECT 40.22 0.685 40.42 1.405 ;
      RECT 42.14 0.685 42.34 1.405 ;
      RECT 45.5 0.685 45.7 1.405 ;
      RECT 47.42 0.685 47.62 1.405 ;
      RECT 49.34 0.685 49.54 1.405 ;
      RECT 0.86 0.695 1.06 6.025 ;
      RECT 2.78 0.695 2.98 6.865 ;
      RECT 4.7 0.695 4.9 7.705 ;
      RECT 8.06 0.695 8.26 7.285 ;
      RECT 9.98 0.695 10.18 7.705 ;
      RECT 13.34 0.695 13.54 5.605 ;
      RECT 15.26 0.695 15.46 6.025 ;
      RECT 18.62 0.695 18.82 6.025 ;
      RECT 20.54 0.695 20.74 5.605 ;
      RECT 23.9 0.695 24.1 6.025 ;
      RECT 30.14 0.695 30.34 5.605 ;
      RECT 32.06 0.695 32.26 6.025 ;
      RECT 35.42 0.695 35.62 5.605 ;
      RECT 37.34 0.695 37.54 6.025 ;
      RECT 40.7 0.695 40.9 7.705 ;
      RECT 42.62 0.695 42.82 7.285 ;
      RECT 45.98 0.695 46.18 8.125 ;
      RECT 47.9 0.695 48.1 7.705 ;
      RECT 49.82 0.695 50.02 6.865 ;
      RECT 6.14 1.955 6.34 7.705 ;
      RECT 11.42 1.955 11.62 7.705 ;
      RECT 16.7 1.955 16.9 6.025 ;
      RECT 21.98 1.955 22.18 6.025 ;
      RECT 25.34 1.955 25.54 6.025 ;
      RECT 26.78 1.955 26.98 6.865 ;
      RECT 28.22 1.955 28.42 6.025 ;
      RECT 33.5 1.955 33.7 5.605 ;
      RECT 38.78 1.955 38.98 7.705 ;
      RECT 44.06 1.955 44.26 8.125 ;
      RECT 0.38 2.375 0.58 5.605 ;
      RECT 1.34 2.375 1.54 6.445 ;
      RECT 2.3 2.375 2.5 6.025 ;
      RECT 3.26 2.375 3.46 7.285 ;
      RECT 4.22 2.375 4.42 6.865 ;
      RECT 5.18 2.375 5.38 6.865 ;
      RECT 7.58 2.375 7.78 8.125 ;
      RECT 8.54 2.375 8.74 6.445 ;
      RECT 9.5 2.375 9.7 7.285 ;
      RECT 10.46 2.375 10.66 6.865 ;
      RECT 12.86 2.375 13.06 6.865 ;
      RECT 13.82 2.375 14.02 6.025 ;
      RECT 14.78 2.375 14.98 5.605 ;
      RECT 15.74 2.375 15.94 6.445 ;
      RECT 18.14 2.375 18.34 5.605 ;
      RECT 19.1 2.375 19.3 5.605 ;
      RECT 20.06 2.375 20.26 7.285 ;
      RECT 21.02 2.375 21.22 6.025 ;
      RECT 23.42 2.375 23.62 5.605 ;
      RECT 24.38 2.375 24.58 5.605 ;
      RECT 29.66 2.375 29.86 7.285 ;
      RECT 30.62 2.375 30.82 6.025 ;
      RECT 31.58 2.375 31.78 6.865 ;
      RECT 32.54 2.375 32.74 5.605 ;
      RECT 34.94 2.375 35.14 6.025 ;
      RECT 35.9 2.375 36.1 6.445 ;
      RECT 36.86 2.375 37.06 5.605 ;
      RECT 37.82 2.375 38.02 6.865 ;
      RECT 40.22 2.375 40.42 7.285 ;
      RECT 41.18 2.375 41.38 5.605 ;
      RECT 42.14 2.375 42.34 7.705 ;
      RECT 43.1 2.375 43.3 6.445 ;
      RECT 45.5 2.375 45.7 7.705 ;
      RECT 46.46 2.375 46.66 5.605 ;
      RECT 47.42 2.375 47.62 6.865 ;
      RECT 48.38 2.375 48.58 7.285 ;
      RECT 49.34 2.375 49.54 6.025 ;
      RECT 50.3 2.375 50.5 6.445 ;
      RECT 6.62 4.055 6.82 8.125 ;
      RECT 11.9 4.055 12.1 6.865 ;
      RECT 17.18 4.055 17.38 5.605 ;
      RECT 22.46 4.055 22.66 6.865 ;
      RECT 25.82 4.055 26.02 6.865 ;
      RECT 27.26 4.055 27.46 6.445 ;
      RECT 28.7 4.055 28.9 6.865 ;
      RECT 33.98 4.055 34.18 6.865 ;
      RECT 39.26 4.055 39.46 5.605 ;
      RECT 44.54 4.055 44.74 7.705 ;
    LAYER Metal3 ;
      RECT 0.335 0.74 1.105 0.94 ;
      RECT 2.255 0.74 3.025 0.94 ;
      RECT 4.175 0.74 4.945 0.94 ;
      RECT 7.535 0.74 8.305 0.94 ;
      RECT 9.455 0.74 10.225 0.94 ;
      RECT 12.815 0.74 13.585 0.94 ;
      RECT 14.735 0.74 15.505 0.94 ;
      RECT 18.095 0.74 18.865 0.94 ;
      RECT 20.015 0.74 20.785 0.94 ;
      RECT 23.375 0.74 24.145 0.94 ;
      RECT 29.615 0.74 30.385 0.94 ;
      RECT 31.535 0.74 32.305 0.94 ;
      RECT 34.895 0.74 35.665 0.94 ;
      RECT 36.815 0.74 37.585 0.94 ;
      RECT 40.175 0.74 40.945 0.94 ;
      RECT 42.095 0.74 42.865 0.94 ;
      RECT 45.455 0.74 46.225 0.94 ;
      RECT 47.375 0.74 48.145 0.94 ;
      RECT 49.295 0.74 50.065 0.94 ;
      RECT 0.335 5.36 15.025 5.56 ;
      RECT 17.135 5.36 18.385 5.56 ;
      RECT 19.055 5.36 23.665 5.56 ;
      RECT 24.335 5.36 32.785 5.56 ;
      RECT 33.455 5.36 35.665 5.56 ;
      RECT 36.815 5.36 39.505 5.56 ;
      RECT 0.815 5.78 14.065 5.98 ;
      RECT 15.215 5.78 16.945 5.98 ;
      RECT 18.575 5.78 22.225 5.98 ;
      RECT 23.855 5.78 25.585 5.98 ;
      RECT 28.175 5.78 32.305 5.98 ;
      RECT 34.895 5.78 49.585 5.98 ;
      RECT 1.295 6.2 50.545 6.4 ;
      RECT 2.735 6.62 4.465 6.82 ;
      RECT 11.855 6.62 13.105 6.82 ;
      RECT 25.775 6.62 27.025 6.82 ;
      RECT 31.535 6.62 34.225 6.82 ;
      RECT 37.775 6.62 50.065 6.82 ;
      RECT 3.215 7.04 20.305 7.24 ;
      RECT 29.615 7.04 48.625 7.24 ;
      RECT 4.655 7.46 6.385 7.66 ;
      RECT 9.935 7.46 11.665 7.66 ;
      RECT 38.735 7.46 40.945 7.66 ;
      RECT 42.095 7.46 44.785 7.66 ;
      RECT 45.455 7.46 48.145 7.66 ;
      RECT 6.575 7.88 7.825 8.08 ;
      RECT 44.015 7.88 46.225 8.08 ;
  END
END pfd

END LIBRARY
