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
        RECT 57.935 7.04 65.905 7.24 ;
    END
  END B
  PIN UP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.015 6.2 32.785 6.4 ;
    END
  END UP
  PIN DN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.655 5.78 41.425 5.98 ;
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
      RECT 41.23 0.145 41.39 2.14 ;
      RECT 42.61 0.145 42.77 2.14 ;
      RECT 45.49 0.145 45.65 2.14 ;
      RECT 48.91 0.145 49.07 2.14 ;
      RECT 50.29 0.145 50.45 2.14 ;
      RECT 53.17 0.145 53.33 2.14 ;
      RECT 56.59 0.145 56.75 2.14 ;
      RECT 57.97 0.145 58.13 2.14 ;
      RECT 60.85 0.145 61.01 2.14 ;
      RECT 64.27 0.145 64.43 2.14 ;
      RECT 65.65 0.145 65.81 2.14 ;
      RECT 68.53 0.145 68.69 2.14 ;
      RECT 71.41 0.145 71.57 2.14 ;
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
      RECT 43.095 0.34 44.325 0.5 ;
      RECT 45.975 0.34 47.205 0.5 ;
      RECT 50.775 0.34 52.005 0.5 ;
      RECT 53.655 0.34 54.885 0.5 ;
      RECT 58.455 0.34 59.685 0.5 ;
      RECT 61.335 0.34 62.565 0.5 ;
      RECT 66.135 0.34 67.365 0.5 ;
      RECT 69.015 0.34 70.245 0.5 ;
      RECT 71.895 0.34 73.125 0.5 ;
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
      RECT 43.095 0.5 43.305 2.14 ;
      RECT 44.115 0.5 44.325 2.14 ;
      RECT 45.975 0.5 46.185 2.14 ;
      RECT 46.995 0.5 47.205 2.14 ;
      RECT 50.775 0.5 50.985 2.14 ;
      RECT 51.795 0.5 52.005 2.14 ;
      RECT 53.655 0.5 53.865 2.14 ;
      RECT 54.675 0.5 54.885 2.14 ;
      RECT 58.455 0.5 58.665 2.14 ;
      RECT 59.475 0.5 59.685 2.14 ;
      RECT 61.335 0.5 61.545 2.14 ;
      RECT 62.355 0.5 62.565 2.14 ;
      RECT 66.135 0.5 66.345 2.14 ;
      RECT 67.155 0.5 67.365 2.14 ;
      RECT 69.015 0.5 69.225 2.14 ;
      RECT 70.035 0.5 70.245 2.14 ;
      RECT 71.895 0.5 72.105 2.14 ;
      RECT 72.915 0.5 73.125 2.14 ;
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
      RECT 40.695 1.54 40.905 3.86 ;
      RECT 43.605 1.54 43.815 4.54 ;
      RECT 46.485 1.54 46.695 4.54 ;
      RECT 48.375 1.54 48.585 3.86 ;
      RECT 51.285 1.54 51.495 4.54 ;
      RECT 54.165 1.54 54.375 4.54 ;
      RECT 56.055 1.54 56.265 3.86 ;
      RECT 58.965 1.54 59.175 4.54 ;
      RECT 61.845 1.54 62.055 4.54 ;
      RECT 63.735 1.54 63.945 3.86 ;
      RECT 66.645 1.54 66.855 4.54 ;
      RECT 69.525 1.54 69.735 4.54 ;
      RECT 72.405 1.54 72.615 4.54 ;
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
      RECT 41.085 2.39 41.905 2.65 ;
      RECT 42.575 2.39 43.345 2.65 ;
      RECT 43.995 2.39 44.785 2.65 ;
      RECT 45.455 2.39 46.225 2.65 ;
      RECT 46.875 2.39 47.665 2.65 ;
      RECT 48.765 2.39 49.585 2.65 ;
      RECT 50.255 2.39 51.025 2.65 ;
      RECT 51.675 2.39 52.465 2.65 ;
      RECT 53.135 2.39 53.905 2.65 ;
      RECT 54.555 2.39 55.345 2.65 ;
      RECT 56.445 2.39 57.265 2.65 ;
      RECT 57.935 2.39 58.705 2.65 ;
      RECT 59.355 2.39 60.145 2.65 ;
      RECT 60.815 2.39 61.585 2.65 ;
      RECT 62.235 2.39 63.025 2.65 ;
      RECT 64.125 2.39 64.945 2.65 ;
      RECT 65.615 2.39 66.385 2.65 ;
      RECT 67.035 2.39 67.825 2.65 ;
      RECT 68.495 2.39 69.265 2.65 ;
      RECT 69.915 2.39 70.705 2.65 ;
      RECT 71.375 2.39 72.145 2.65 ;
      RECT 72.795 2.39 73.585 2.65 ;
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
      RECT 41.23 2.92 41.39 4.895 ;
      RECT 42.61 2.92 42.77 4.895 ;
      RECT 43.095 2.92 43.305 4.54 ;
      RECT 44.14 2.92 44.3 4.895 ;
      RECT 45.49 2.92 45.65 4.895 ;
      RECT 45.975 2.92 46.185 4.54 ;
      RECT 47.02 2.92 47.18 4.895 ;
      RECT 48.91 2.92 49.07 4.895 ;
      RECT 50.29 2.92 50.45 4.895 ;
      RECT 50.775 2.92 50.985 4.54 ;
      RECT 51.82 2.92 51.98 4.895 ;
      RECT 53.17 2.92 53.33 4.895 ;
      RECT 53.655 2.92 53.865 4.54 ;
      RECT 54.7 2.92 54.86 4.895 ;
      RECT 56.59 2.92 56.75 4.895 ;
      RECT 57.97 2.92 58.13 4.895 ;
      RECT 58.455 2.92 58.665 4.54 ;
      RECT 59.5 2.92 59.66 4.895 ;
      RECT 60.85 2.92 61.01 4.895 ;
      RECT 61.335 2.92 61.545 4.54 ;
      RECT 62.38 2.92 62.54 4.895 ;
      RECT 64.27 2.92 64.43 4.895 ;
      RECT 65.65 2.92 65.81 4.895 ;
      RECT 66.135 2.92 66.345 4.54 ;
      RECT 67.18 2.92 67.34 4.895 ;
      RECT 68.53 2.92 68.69 4.895 ;
      RECT 69.015 2.92 69.225 4.54 ;
      RECT 70.06 2.92 70.22 4.895 ;
      RECT 71.41 2.92 71.57 4.895 ;
      RECT 71.895 2.92 72.105 4.54 ;
      RECT 72.94 2.92 73.1 4.895 ;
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
      RECT 43.095 4.54 43.815 4.7 ;
      RECT 45.975 4.54 46.695 4.7 ;
      RECT 50.775 4.54 51.495 4.7 ;
      RECT 53.655 4.54 54.375 4.7 ;
      RECT 58.455 4.54 59.175 4.7 ;
      RECT 61.335 4.54 62.055 4.7 ;
      RECT 66.135 4.54 66.855 4.7 ;
      RECT 69.015 4.54 69.735 4.7 ;
      RECT 71.895 4.54 72.615 4.7 ;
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
      RECT 41.18 2.375 41.38 6.865 ;
      RECT 42.62 2.375 42.82 6.865 ;
      RECT 44.06 2.375 44.26 6.025 ;
      RECT 45.5 2.375 45.7 6.445 ;
      RECT 46.94 2.375 47.14 6.445 ;
      RECT 48.86 2.375 49.06 6.865 ;
      RECT 50.3 2.375 50.5 5.605 ;
      RECT 51.74 2.375 51.94 6.445 ;
      RECT 53.18 2.375 53.38 6.865 ;
      RECT 54.62 2.375 54.82 7.285 ;
      RECT 56.54 2.375 56.74 7.705 ;
      RECT 57.98 2.375 58.18 7.285 ;
      RECT 59.42 2.375 59.62 6.025 ;
      RECT 60.86 2.375 61.06 5.605 ;
      RECT 62.3 2.375 62.5 7.705 ;
      RECT 64.22 2.375 64.42 8.125 ;
      RECT 65.66 2.375 65.86 7.285 ;
      RECT 67.1 2.375 67.3 7.285 ;
      RECT 68.54 2.375 68.74 6.025 ;
      RECT 69.98 2.375 70.18 6.865 ;
      RECT 71.42 2.375 71.62 5.605 ;
      RECT 72.86 2.375 73.06 6.445 ;
      RECT 9.02 3.215 9.22 7.285 ;
      RECT 16.7 3.215 16.9 7.705 ;
      RECT 24.38 3.215 24.58 6.445 ;
      RECT 32.06 3.215 32.26 6.445 ;
      RECT 36.86 3.215 37.06 6.025 ;
      RECT 38.78 3.215 38.98 5.605 ;
      RECT 40.7 3.215 40.9 6.025 ;
      RECT 48.38 3.215 48.58 6.445 ;
      RECT 56.06 3.215 56.26 7.285 ;
      RECT 63.74 3.215 63.94 7.705 ;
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
      RECT 43.1 4.055 43.3 6.445 ;
      RECT 45.98 4.055 46.18 6.865 ;
      RECT 50.78 4.055 50.98 6.865 ;
      RECT 53.66 4.055 53.86 6.445 ;
      RECT 58.46 4.055 58.66 7.705 ;
      RECT 61.34 4.055 61.54 6.025 ;
      RECT 66.14 4.055 66.34 8.125 ;
      RECT 69.02 4.055 69.22 7.285 ;
      RECT 71.9 4.055 72.1 6.865 ;
    LAYER Metal3 ;
      RECT 0.335 5.36 71.665 5.56 ;
      RECT 0.815 5.78 18.865 5.98 ;
      RECT 21.935 5.78 25.105 5.98 ;
      RECT 26.255 5.78 35.665 5.98 ;
      RECT 36.815 5.78 39.505 5.98 ;
      RECT 44.015 5.78 68.785 5.98 ;
      RECT 1.775 6.2 23.185 6.4 ;
      RECT 24.335 6.2 27.985 6.4 ;
      RECT 33.935 6.2 45.745 6.4 ;
      RECT 46.895 6.2 48.625 6.4 ;
      RECT 51.695 6.2 73.105 6.4 ;
      RECT 3.215 6.62 30.865 6.82 ;
      RECT 34.415 6.62 37.585 6.82 ;
      RECT 41.135 6.62 46.225 6.82 ;
      RECT 48.815 6.62 51.025 6.82 ;
      RECT 53.135 6.62 72.145 6.82 ;
      RECT 3.695 7.04 7.825 7.24 ;
      RECT 8.975 7.04 12.625 7.24 ;
      RECT 14.255 7.04 17.425 7.24 ;
      RECT 26.735 7.04 32.785 7.24 ;
      RECT 54.575 7.04 56.305 7.24 ;
      RECT 67.055 7.04 69.265 7.24 ;
      RECT 16.655 7.46 20.305 7.66 ;
      RECT 56.495 7.46 58.705 7.66 ;
      RECT 62.255 7.46 63.985 7.66 ;
      RECT 6.575 7.88 9.745 8.08 ;
      RECT 64.175 7.88 66.385 8.08 ;
  END
END pfd

END LIBRARY
