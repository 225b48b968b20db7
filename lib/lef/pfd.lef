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
  SIZE 73.92 BY 10.08 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.095 7.46 14.065 7.66 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 46.415 7.88 54.385 8.08 ;
    END
  END B
  PIN UP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 31.8 6.2 32.52 6.4 ;
    END
  END UP
  PIN DN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 72.12 5.36 72.84 5.56 ;
    END
  END DN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.895 73.92 5.185 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.145 73.92 0.145 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.145 0.53 2.14 ;
      RECT 3.25 0.145 3.41 2.14 ;
      RECT 6.13 0.145 6.29 2.14 ;
      RECT 9.55 0.145 9.71 2.14 ;
      RECT 10.93 0.145 11.09 2.14 ;
      RECT 13.81 0.145 13.97 2.14 ;
      RECT 17.23 0.145 17.39 2.14 ;
      RECT 18.61 0.145 18.77 2.14 ;
      RECT 21.49 0.145 21.65 2.14 ;
      RECT 24.91 0.145 25.07 2.14 ;
      RECT 26.29 0.145 26.45 2.14 ;
      RECT 29.17 0.145 29.33 2.14 ;
      RECT 32.59 0.145 32.75 2.14 ;
      RECT 33.97 0.145 34.13 2.14 ;
      RECT 37.39 0.145 37.55 2.14 ;
      RECT 39.31 0.145 39.47 2.14 ;
      RECT 40.69 0.145 40.85 2.14 ;
      RECT 43.57 0.145 43.73 2.14 ;
      RECT 46.45 0.145 46.61 2.14 ;
      RECT 49.87 0.145 50.03 2.14 ;
      RECT 51.25 0.145 51.41 2.14 ;
      RECT 54.13 0.145 54.29 2.14 ;
      RECT 57.55 0.145 57.71 2.14 ;
      RECT 58.93 0.145 59.09 2.14 ;
      RECT 61.81 0.145 61.97 2.14 ;
      RECT 65.23 0.145 65.39 2.14 ;
      RECT 66.61 0.145 66.77 2.14 ;
      RECT 69.49 0.145 69.65 2.14 ;
      RECT 72.91 0.145 73.07 2.14 ;
      RECT 0.855 0.34 2.085 0.5 ;
      RECT 3.735 0.34 4.965 0.5 ;
      RECT 6.615 0.34 7.845 0.5 ;
      RECT 11.415 0.34 12.645 0.5 ;
      RECT 14.295 0.34 15.525 0.5 ;
      RECT 19.095 0.34 20.325 0.5 ;
      RECT 21.975 0.34 23.205 0.5 ;
      RECT 26.775 0.34 28.005 0.5 ;
      RECT 29.655 0.34 30.885 0.5 ;
      RECT 34.455 0.34 35.685 0.5 ;
      RECT 41.175 0.34 42.405 0.5 ;
      RECT 44.055 0.34 45.285 0.5 ;
      RECT 46.935 0.34 48.165 0.5 ;
      RECT 51.735 0.34 52.965 0.5 ;
      RECT 54.615 0.34 55.845 0.5 ;
      RECT 59.415 0.34 60.645 0.5 ;
      RECT 62.295 0.34 63.525 0.5 ;
      RECT 67.095 0.34 68.325 0.5 ;
      RECT 69.975 0.34 71.205 0.5 ;
      RECT 0.855 0.5 1.065 2.14 ;
      RECT 1.875 0.5 2.085 2.14 ;
      RECT 3.735 0.5 3.945 2.14 ;
      RECT 4.755 0.5 4.965 2.14 ;
      RECT 6.615 0.5 6.825 2.14 ;
      RECT 7.635 0.5 7.845 2.14 ;
      RECT 11.415 0.5 11.625 2.14 ;
      RECT 12.435 0.5 12.645 2.14 ;
      RECT 14.295 0.5 14.505 2.14 ;
      RECT 15.315 0.5 15.525 2.14 ;
      RECT 19.095 0.5 19.305 2.14 ;
      RECT 20.115 0.5 20.325 2.14 ;
      RECT 21.975 0.5 22.185 2.14 ;
      RECT 22.995 0.5 23.205 2.14 ;
      RECT 26.775 0.5 26.985 2.14 ;
      RECT 27.795 0.5 28.005 2.14 ;
      RECT 29.655 0.5 29.865 2.14 ;
      RECT 30.675 0.5 30.885 2.14 ;
      RECT 34.455 0.5 34.665 2.14 ;
      RECT 35.475 0.5 35.685 2.14 ;
      RECT 41.175 0.5 41.385 2.14 ;
      RECT 42.195 0.5 42.405 2.14 ;
      RECT 44.055 0.5 44.265 2.14 ;
      RECT 45.075 0.5 45.285 2.14 ;
      RECT 46.935 0.5 47.145 2.14 ;
      RECT 47.955 0.5 48.165 2.14 ;
      RECT 51.735 0.5 51.945 2.14 ;
      RECT 52.755 0.5 52.965 2.14 ;
      RECT 54.615 0.5 54.825 2.14 ;
      RECT 55.635 0.5 55.845 2.14 ;
      RECT 59.415 0.5 59.625 2.14 ;
      RECT 60.435 0.5 60.645 2.14 ;
      RECT 62.295 0.5 62.505 2.14 ;
      RECT 63.315 0.5 63.525 2.14 ;
      RECT 67.095 0.5 67.305 2.14 ;
      RECT 68.115 0.5 68.325 2.14 ;
      RECT 69.975 0.5 70.185 2.14 ;
      RECT 70.995 0.5 71.205 2.14 ;
      RECT 1.365 1.54 1.575 4.54 ;
      RECT 4.245 1.54 4.455 4.54 ;
      RECT 7.125 1.54 7.335 4.54 ;
      RECT 9.015 1.54 9.225 3.86 ;
      RECT 11.925 1.54 12.135 4.54 ;
      RECT 14.805 1.54 15.015 4.54 ;
      RECT 16.695 1.54 16.905 3.86 ;
      RECT 19.605 1.54 19.815 4.54 ;
      RECT 22.485 1.54 22.695 4.54 ;
      RECT 24.375 1.54 24.585 3.86 ;
      RECT 27.285 1.54 27.495 4.54 ;
      RECT 30.165 1.54 30.375 4.54 ;
      RECT 32.055 1.54 32.265 3.86 ;
      RECT 34.965 1.54 35.175 4.54 ;
      RECT 36.855 1.54 37.065 3.86 ;
      RECT 38.775 1.54 38.985 3.86 ;
      RECT 41.685 1.54 41.895 4.54 ;
      RECT 44.565 1.54 44.775 4.54 ;
      RECT 47.445 1.54 47.655 4.54 ;
      RECT 49.335 1.54 49.545 3.86 ;
      RECT 52.245 1.54 52.455 4.54 ;
      RECT 55.125 1.54 55.335 4.54 ;
      RECT 57.015 1.54 57.225 3.86 ;
      RECT 59.925 1.54 60.135 4.54 ;
      RECT 62.805 1.54 63.015 4.54 ;
      RECT 64.695 1.54 64.905 3.86 ;
      RECT 67.605 1.54 67.815 4.54 ;
      RECT 70.485 1.54 70.695 4.54 ;
      RECT 72.375 1.54 72.585 3.86 ;
      RECT 0.335 2.39 1.105 2.65 ;
      RECT 1.755 2.39 2.545 2.65 ;
      RECT 3.215 2.39 3.985 2.65 ;
      RECT 4.635 2.39 5.425 2.65 ;
      RECT 6.095 2.39 6.865 2.65 ;
      RECT 7.515 2.39 8.305 2.65 ;
      RECT 9.405 2.39 10.225 2.65 ;
      RECT 10.895 2.39 11.665 2.65 ;
      RECT 12.315 2.39 13.105 2.65 ;
      RECT 13.775 2.39 14.545 2.65 ;
      RECT 15.195 2.39 15.985 2.65 ;
      RECT 17.085 2.39 17.905 2.65 ;
      RECT 18.575 2.39 19.345 2.65 ;
      RECT 19.995 2.39 20.785 2.65 ;
      RECT 21.455 2.39 22.225 2.65 ;
      RECT 22.875 2.39 23.665 2.65 ;
      RECT 24.765 2.39 25.585 2.65 ;
      RECT 26.255 2.39 27.025 2.65 ;
      RECT 27.675 2.39 28.465 2.65 ;
      RECT 29.135 2.39 29.905 2.65 ;
      RECT 30.555 2.39 31.345 2.65 ;
      RECT 32.445 2.39 33.265 2.65 ;
      RECT 33.935 2.39 34.705 2.65 ;
      RECT 35.355 2.39 36.145 2.65 ;
      RECT 37.245 2.39 38.065 2.65 ;
      RECT 39.165 2.39 39.985 2.65 ;
      RECT 40.655 2.39 41.425 2.65 ;
      RECT 42.075 2.39 42.865 2.65 ;
      RECT 43.535 2.39 44.305 2.65 ;
      RECT 44.955 2.39 45.745 2.65 ;
      RECT 46.415 2.39 47.185 2.65 ;
      RECT 47.835 2.39 48.625 2.65 ;
      RECT 49.725 2.39 50.545 2.65 ;
      RECT 51.215 2.39 51.985 2.65 ;
      RECT 52.635 2.39 53.425 2.65 ;
      RECT 54.095 2.39 54.865 2.65 ;
      RECT 55.515 2.39 56.305 2.65 ;
      RECT 57.405 2.39 58.225 2.65 ;
      RECT 58.895 2.39 59.665 2.65 ;
      RECT 60.315 2.39 61.105 2.65 ;
      RECT 61.775 2.39 62.545 2.65 ;
      RECT 63.195 2.39 63.985 2.65 ;
      RECT 65.085 2.39 65.905 2.65 ;
      RECT 66.575 2.39 67.345 2.65 ;
      RECT 67.995 2.39 68.785 2.65 ;
      RECT 69.455 2.39 70.225 2.65 ;
      RECT 70.875 2.39 71.665 2.65 ;
      RECT 72.765 2.39 73.585 2.65 ;
      RECT 0.37 2.92 0.53 4.895 ;
      RECT 0.855 2.92 1.065 4.54 ;
      RECT 1.9 2.92 2.06 4.895 ;
      RECT 3.25 2.92 3.41 4.895 ;
      RECT 3.735 2.92 3.945 4.54 ;
      RECT 4.78 2.92 4.94 4.895 ;
      RECT 6.13 2.92 6.29 4.895 ;
      RECT 6.615 2.92 6.825 4.54 ;
      RECT 7.66 2.92 7.82 4.895 ;
      RECT 9.55 2.92 9.71 4.895 ;
      RECT 10.93 2.92 11.09 4.895 ;
      RECT 11.415 2.92 11.625 4.54 ;
      RECT 12.46 2.92 12.62 4.895 ;
      RECT 13.81 2.92 13.97 4.895 ;
      RECT 14.295 2.92 14.505 4.54 ;
      RECT 15.34 2.92 15.5 4.895 ;
      RECT 17.23 2.92 17.39 4.895 ;
      RECT 18.61 2.92 18.77 4.895 ;
      RECT 19.095 2.92 19.305 4.54 ;
      RECT 20.14 2.92 20.3 4.895 ;
      RECT 21.49 2.92 21.65 4.895 ;
      RECT 21.975 2.92 22.185 4.54 ;
      RECT 23.02 2.92 23.18 4.895 ;
      RECT 24.91 2.92 25.07 4.895 ;
      RECT 26.29 2.92 26.45 4.895 ;
      RECT 26.775 2.92 26.985 4.54 ;
      RECT 27.82 2.92 27.98 4.895 ;
      RECT 29.17 2.92 29.33 4.895 ;
      RECT 29.655 2.92 29.865 4.54 ;
      RECT 30.7 2.92 30.86 4.895 ;
      RECT 32.59 2.92 32.75 4.895 ;
      RECT 33.97 2.92 34.13 4.895 ;
      RECT 34.455 2.92 34.665 4.54 ;
      RECT 35.5 2.92 35.66 4.895 ;
      RECT 37.39 2.92 37.55 4.895 ;
      RECT 39.31 2.92 39.47 4.895 ;
      RECT 40.69 2.92 40.85 4.895 ;
      RECT 41.175 2.92 41.385 4.54 ;
      RECT 42.22 2.92 42.38 4.895 ;
      RECT 43.57 2.92 43.73 4.895 ;
      RECT 44.055 2.92 44.265 4.54 ;
      RECT 45.1 2.92 45.26 4.895 ;
      RECT 46.45 2.92 46.61 4.895 ;
      RECT 46.935 2.92 47.145 4.54 ;
      RECT 47.98 2.92 48.14 4.895 ;
      RECT 49.87 2.92 50.03 4.895 ;
      RECT 51.25 2.92 51.41 4.895 ;
      RECT 51.735 2.92 51.945 4.54 ;
      RECT 52.78 2.92 52.94 4.895 ;
      RECT 54.13 2.92 54.29 4.895 ;
      RECT 54.615 2.92 54.825 4.54 ;
      RECT 55.66 2.92 55.82 4.895 ;
      RECT 57.55 2.92 57.71 4.895 ;
      RECT 58.93 2.92 59.09 4.895 ;
      RECT 59.415 2.92 59.625 4.54 ;
      RECT 60.46 2.92 60.62 4.895 ;
      RECT 61.81 2.92 61.97 4.895 ;
      RECT 62.295 2.92 62.505 4.54 ;
      RECT 63.34 2.92 63.5 4.895 ;
      RECT 65.23 2.92 65.39 4.895 ;
      RECT 66.61 2.92 66.77 4.895 ;
      RECT 67.095 2.92 67.305 4.54 ;
      RECT 68.14 2.92 68.3 4.895 ;
      RECT 69.49 2.92 69.65 4.895 ;
      RECT 69.975 2.92 70.185 4.54 ;
      RECT 71.02 2.92 71.18 4.895 ;
      RECT 72.91 2.92 73.07 4.895 ;
      RECT 0.855 4.54 1.575 4.7 ;
      RECT 3.735 4.54 4.455 4.7 ;
      RECT 6.615 4.54 7.335 4.7 ;
      RECT 11.415 4.54 12.135 4.7 ;
      RECT 14.295 4.54 15.015 4.7 ;
      RECT 19.095 4.54 19.815 4.7 ;
      RECT 21.975 4.54 22.695 4.7 ;
      RECT 26.775 4.54 27.495 4.7 ;
      RECT 29.655 4.54 30.375 4.7 ;
      RECT 34.455 4.54 35.175 4.7 ;
      RECT 41.175 4.54 41.895 4.7 ;
      RECT 44.055 4.54 44.775 4.7 ;
      RECT 46.935 4.54 47.655 4.7 ;
      RECT 51.735 4.54 52.455 4.7 ;
      RECT 54.615 4.54 55.335 4.7 ;
      RECT 59.415 4.54 60.135 4.7 ;
      RECT 62.295 4.54 63.015 4.7 ;
      RECT 67.095 4.54 67.815 4.7 ;
      RECT 69.975 4.54 70.695 4.7 ;
    LAYER Metal2 ;
      RECT 0.38 2.375 0.58 5.605 ;
      RECT 1.82 2.375 2.02 6.445 ;
      RECT 3.26 2.375 3.46 6.865 ;
      RECT 4.7 2.375 4.9 6.025 ;
      RECT 6.14 2.375 6.34 7.705 ;
      RECT 7.58 2.375 7.78 7.285 ;
      RECT 9.5 2.375 9.7 8.125 ;
      RECT 10.94 2.375 11.14 5.605 ;
      RECT 12.38 2.375 12.58 7.285 ;
      RECT 13.82 2.375 14.02 7.705 ;
      RECT 15.26 2.375 15.46 6.865 ;
      RECT 17.18 2.375 17.38 7.285 ;
      RECT 18.62 2.375 18.82 6.025 ;
      RECT 20.06 2.375 20.26 7.705 ;
      RECT 21.5 2.375 21.7 5.605 ;
      RECT 22.94 2.375 23.14 6.445 ;
      RECT 24.86 2.375 25.06 6.025 ;
      RECT 26.3 2.375 26.5 6.025 ;
      RECT 27.74 2.375 27.94 6.445 ;
      RECT 29.18 2.375 29.38 7.285 ;
      RECT 30.62 2.375 30.82 6.865 ;
      RECT 32.54 2.375 32.74 7.285 ;
      RECT 33.98 2.375 34.18 6.445 ;
      RECT 35.42 2.375 35.62 6.025 ;
      RECT 37.34 2.375 37.54 6.865 ;
      RECT 39.26 2.375 39.46 6.025 ;
      RECT 40.7 2.375 40.9 5.605 ;
      RECT 42.14 2.375 42.34 6.865 ;
      RECT 43.58 2.375 43.78 7.285 ;
      RECT 45.02 2.375 45.22 6.025 ;
      RECT 46.46 2.375 46.66 8.125 ;
      RECT 47.9 2.375 48.1 7.705 ;
      RECT 49.82 2.375 50.02 8.545 ;
      RECT 51.26 2.375 51.46 5.605 ;
      RECT 52.7 2.375 52.9 7.705 ;
      RECT 54.14 2.375 54.34 8.125 ;
      RECT 55.58 2.375 55.78 7.285 ;
      RECT 57.5 2.375 57.7 7.705 ;
      RECT 58.94 2.375 59.14 6.025 ;
      RECT 60.38 2.375 60.58 8.125 ;
      RECT 61.82 2.375 62.02 5.605 ;
      RECT 63.26 2.375 63.46 6.865 ;
      RECT 65.18 2.375 65.38 6.025 ;
      RECT 66.62 2.375 66.82 6.445 ;
      RECT 68.06 2.375 68.26 5.605 ;
      RECT 69.5 2.375 69.7 6.025 ;
      RECT 70.94 2.375 71.14 7.285 ;
      RECT 72.86 2.375 73.06 6.025 ;
      RECT 9.02 3.215 9.22 7.285 ;
      RECT 16.7 3.215 16.9 7.705 ;
      RECT 24.38 3.215 24.58 6.445 ;
      RECT 32.06 3.215 32.26 6.445 ;
      RECT 36.86 3.215 37.06 6.025 ;
      RECT 38.78 3.215 38.98 5.605 ;
      RECT 49.34 3.215 49.54 7.705 ;
      RECT 57.02 3.215 57.22 8.125 ;
      RECT 64.7 3.215 64.9 5.605 ;
      RECT 72.38 3.215 72.58 5.605 ;
      RECT 0.86 4.055 1.06 6.025 ;
      RECT 3.74 4.055 3.94 7.285 ;
      RECT 6.62 4.055 6.82 8.125 ;
      RECT 11.42 4.055 11.62 6.865 ;
      RECT 14.3 4.055 14.5 7.285 ;
      RECT 19.1 4.055 19.3 6.445 ;
      RECT 21.98 4.055 22.18 6.025 ;
      RECT 26.78 4.055 26.98 7.285 ;
      RECT 29.66 4.055 29.86 6.025 ;
      RECT 34.46 4.055 34.66 6.865 ;
      RECT 41.18 4.055 41.38 6.025 ;
      RECT 44.06 4.055 44.26 7.705 ;
      RECT 46.94 4.055 47.14 8.545 ;
      RECT 51.74 4.055 51.94 7.285 ;
      RECT 54.62 4.055 54.82 7.705 ;
      RECT 59.42 4.055 59.62 6.865 ;
      RECT 62.3 4.055 62.5 6.025 ;
      RECT 67.1 4.055 67.3 6.025 ;
      RECT 69.98 4.055 70.18 6.445 ;
    LAYER Metal3 ;
      RECT 0.335 5.36 62.065 5.56 ;
      RECT 64.655 5.36 68.305 5.56 ;
      RECT 0.815 5.78 18.865 5.98 ;
      RECT 21.935 5.78 25.105 5.98 ;
      RECT 26.255 5.78 35.665 5.98 ;
      RECT 36.815 5.78 39.505 5.98 ;
      RECT 41.135 5.78 59.185 5.98 ;
      RECT 62.255 5.78 65.425 5.98 ;
      RECT 67.055 5.78 73.105 5.98 ;
      RECT 1.775 6.2 23.185 6.4 ;
      RECT 24.335 6.2 27.985 6.4 ;
      RECT 33.935 6.2 70.225 6.4 ;
      RECT 3.215 6.62 30.865 6.82 ;
      RECT 34.415 6.62 37.585 6.82 ;
      RECT 42.095 6.62 63.505 6.82 ;
      RECT 3.695 7.04 7.825 7.24 ;
      RECT 8.975 7.04 12.625 7.24 ;
      RECT 14.255 7.04 17.425 7.24 ;
      RECT 26.735 7.04 32.785 7.24 ;
      RECT 43.535 7.04 71.185 7.24 ;
      RECT 16.655 7.46 20.305 7.66 ;
      RECT 44.015 7.46 48.145 7.66 ;
      RECT 49.295 7.46 52.945 7.66 ;
      RECT 54.575 7.46 57.745 7.66 ;
      RECT 6.575 7.88 9.745 8.08 ;
      RECT 56.975 7.88 60.625 8.08 ;
      RECT 46.895 8.3 50.065 8.5 ;
  END
END pfd

END LIBRARY
