# sp_lsup_cm_x1, written by spshift.views.lef from sp_lsup_cm_x1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sp_lsup_cm_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sp_lsup_cm_x1 0 0 ;
  SIZE 121.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1 0.56 2.6 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 121.44 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 5.45 121.44 5.89 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 121.44 0.22 ;
        RECT 0 7.34 121.44 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 110.32 1 110.48 2.6 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 1.07 0.22 1.23 0.98 ;
      RECT 7.13 0.22 7.29 0.98 ;
      RECT 8.15 0.22 8.31 0.98 ;
      RECT 11.17 0.22 11.33 0.98 ;
      RECT 12.19 0.22 12.35 0.98 ;
      RECT 14.7 0.22 14.86 1.71 ;
      RECT 19.46 0.22 19.62 1.71 ;
      RECT 24.22 0.22 24.38 1.71 ;
      RECT 28.98 0.22 29.14 1.71 ;
      RECT 33.74 0.22 33.9 1.71 ;
      RECT 38.5 0.22 38.66 1.71 ;
      RECT 43.26 0.22 43.42 1.71 ;
      RECT 46.64 0.22 46.8 0.76 ;
      RECT 52.4 0.22 52.56 0.76 ;
      RECT 110.935 0.22 111.095 1.25 ;
      RECT 112.915 0.22 113.075 1.55 ;
      RECT 67.82 0.465 68.14 0.755 ;
      RECT 117.755 0.465 118.075 0.755 ;
      RECT 1.58 0.48 1.74 0.69 ;
      RECT 3.09 0.48 3.25 0.69 ;
      RECT 3.6 0.48 3.76 0.69 ;
      RECT 5.11 0.48 5.27 1.22 ;
      RECT 5.62 0.48 5.78 0.69 ;
      RECT 6.13 0.48 6.29 1.175 ;
      RECT 7.64 0.48 7.8 0.69 ;
      RECT 9.15 0.48 9.31 1.22 ;
      RECT 9.66 0.48 9.82 0.69 ;
      RECT 10.17 0.48 10.33 1.175 ;
      RECT 11.68 0.48 11.84 0.69 ;
      RECT 17.08 0.48 17.24 1.95 ;
      RECT 21.84 0.48 22 1.95 ;
      RECT 26.6 0.48 26.76 1.95 ;
      RECT 31.36 0.48 31.52 1.905 ;
      RECT 36.12 0.48 36.28 1.95 ;
      RECT 40.88 0.48 41.04 1.95 ;
      RECT 45.64 0.48 45.8 1.95 ;
      RECT 50.38 0.48 50.54 1.72 ;
      RECT 50.81 0.48 51.13 0.77 ;
      RECT 51.4 0.48 51.56 1.675 ;
      RECT 49 0.485 49.32 0.775 ;
      RECT 54.76 0.485 55.08 0.775 ;
      RECT 56.12 0.51 67.82 0.71 ;
      RECT 115.855 0.51 117.755 0.71 ;
      RECT 1.5 0.69 1.82 0.98 ;
      RECT 3.01 0.69 3.33 0.98 ;
      RECT 3.52 0.69 3.84 0.98 ;
      RECT 5.54 0.69 5.86 0.98 ;
      RECT 7.56 0.69 7.88 0.98 ;
      RECT 9.58 0.69 9.9 0.98 ;
      RECT 11.6 0.69 11.92 0.98 ;
      RECT 56.14 0.71 56.3 2.615 ;
      RECT 58.1 0.71 58.26 2.615 ;
      RECT 60.06 0.71 60.22 2.615 ;
      RECT 62.02 0.71 62.18 2.615 ;
      RECT 63.98 0.71 64.14 2.615 ;
      RECT 65.94 0.71 66.1 2.615 ;
      RECT 115.875 0.71 116.035 2.28 ;
      RECT 69.29 0.72 69.59 1.18 ;
      RECT 67.9 0.755 68.06 2.615 ;
      RECT 117.835 0.755 117.995 2.28 ;
      RECT 50.89 0.77 51.05 1.48 ;
      RECT 49.53 0.91 49.79 1.27 ;
      RECT 55.29 0.91 55.55 1.27 ;
      RECT 57.12 0.95 57.28 2.855 ;
      RECT 59.08 0.95 59.24 2.855 ;
      RECT 61.04 0.95 61.2 2.855 ;
      RECT 63 0.95 63.16 2.855 ;
      RECT 64.96 0.95 65.12 2.855 ;
      RECT 66.92 0.95 67.08 2.81 ;
      RECT 111.915 0.95 112.075 0.96 ;
      RECT 113.895 0.95 114.055 1.26 ;
      RECT 114.895 0.95 115.055 2.52 ;
      RECT 116.855 0.95 117.015 2.475 ;
      RECT 118.835 0.95 118.995 1.95 ;
      RECT 119.815 0.95 119.975 1.66 ;
      RECT 111.835 0.96 112.155 1.25 ;
      RECT 118.755 0.975 118.835 1.265 ;
      RECT 118.995 0.975 119.075 1.265 ;
      RECT 98.165 1.09 98.425 1.45 ;
      RECT 92.115 1.095 92.435 1.14 ;
      RECT 2.03 1.11 2.29 1.47 ;
      RECT 4.05 1.11 4.31 3.56 ;
      RECT 6.58 1.11 6.84 1.47 ;
      RECT 8.6 1.11 8.86 1.47 ;
      RECT 10.62 1.11 10.88 1.47 ;
      RECT 12.64 1.11 12.9 1.47 ;
      RECT 83.895 1.14 97.895 1.34 ;
      RECT 6.05 1.175 6.37 1.465 ;
      RECT 10.09 1.175 10.41 1.465 ;
      RECT 5.09 1.22 6.05 1.42 ;
      RECT 9.13 1.22 10.09 1.42 ;
      RECT 78.695 1.235 79.015 1.525 ;
      RECT 108.935 1.235 109.255 1.525 ;
      RECT 113.815 1.26 114.135 1.55 ;
      RECT 83.915 1.34 84.075 3.38 ;
      RECT 86.675 1.34 86.835 3.38 ;
      RECT 89.435 1.34 89.595 3.38 ;
      RECT 92.115 1.34 92.435 1.385 ;
      RECT 94.955 1.34 95.115 3.38 ;
      RECT 97.715 1.34 97.875 3.38 ;
      RECT 112.365 1.38 112.625 1.74 ;
      RECT 92.195 1.385 92.355 3.38 ;
      RECT 78.775 1.525 78.935 3.195 ;
      RECT 109.015 1.525 109.175 3.195 ;
      RECT 79.725 1.56 79.985 1.92 ;
      RECT 107.945 1.56 108.205 1.92 ;
      RECT 80.195 1.565 80.515 1.81 ;
      RECT 106.535 1.565 106.855 1.855 ;
      RECT 85.295 1.58 85.455 1.955 ;
      RECT 88.055 1.58 88.215 1.955 ;
      RECT 90.815 1.58 90.975 1.955 ;
      RECT 93.575 1.58 93.735 1.955 ;
      RECT 96.335 1.58 96.495 1.955 ;
      RECT 51.85 1.61 52.11 1.97 ;
      RECT 80.515 1.61 82.215 1.81 ;
      RECT 104.835 1.61 106.535 1.81 ;
      RECT 119.735 1.66 120.055 1.95 ;
      RECT 51.32 1.675 51.64 1.965 ;
      RECT 114.345 1.68 114.605 2.04 ;
      RECT 104.305 1.69 104.565 2.05 ;
      RECT 50.36 1.72 51.32 1.92 ;
      RECT 80.195 1.81 80.515 1.855 ;
      RECT 82.035 1.81 82.195 3.38 ;
      RECT 104.855 1.81 105.015 3.38 ;
      RECT 46.09 1.84 46.35 2.2 ;
      RECT 80.275 1.855 80.435 3.38 ;
      RECT 106.615 1.855 106.775 3.38 ;
      RECT 100.545 1.89 100.805 2.25 ;
      RECT 31.28 1.905 31.6 1.95 ;
      RECT 17.06 1.95 45.82 2.15 ;
      RECT 85.215 1.955 85.535 2.245 ;
      RECT 87.975 1.955 88.295 2.245 ;
      RECT 90.735 1.955 91.055 2.245 ;
      RECT 93.495 1.955 93.815 2.245 ;
      RECT 96.255 1.955 96.575 2.245 ;
      RECT 13.15 2 13.45 2.46 ;
      RECT 81.155 2.05 81.315 3.09 ;
      RECT 82.915 2.05 83.075 3.09 ;
      RECT 105.735 2.05 105.895 3.09 ;
      RECT 107.495 2.05 107.655 3.09 ;
      RECT 120.265 2.08 120.525 2.44 ;
      RECT 31.28 2.15 31.6 2.195 ;
      RECT 102.895 2.18 103.215 2.47 ;
      RECT 103.775 2.18 104.095 2.47 ;
      RECT 102.425 2.24 102.685 2.6 ;
      RECT 85.295 2.245 85.455 3.38 ;
      RECT 88.055 2.245 88.215 3.38 ;
      RECT 90.815 2.245 90.975 3.38 ;
      RECT 93.575 2.245 93.735 3.38 ;
      RECT 96.335 2.245 96.495 3.38 ;
      RECT 0.32 2.31 0.4 2.6 ;
      RECT 0.56 2.31 0.64 2.6 ;
      RECT 110.24 2.31 110.32 2.6 ;
      RECT 110.48 2.31 110.56 2.6 ;
      RECT 98.635 2.38 98.955 2.67 ;
      RECT 100.015 2.38 100.335 2.67 ;
      RECT 118.285 2.41 118.545 2.77 ;
      RECT 102.975 2.47 103.135 3.38 ;
      RECT 103.855 2.47 104.015 3.38 ;
      RECT 116.775 2.475 117.095 2.765 ;
      RECT 114.875 2.52 116.775 2.72 ;
      RECT 40.43 2.59 40.69 2.95 ;
      RECT 27.26 2.595 27.58 2.64 ;
      RECT 14.68 2.64 40.16 2.84 ;
      RECT 98.715 2.67 98.875 3.38 ;
      RECT 100.095 2.67 100.255 3.38 ;
      RECT 13.15 2.68 13.45 3.14 ;
      RECT 101.015 2.73 101.335 3.02 ;
      RECT 101.975 2.73 102.135 2.795 ;
      RECT 68.35 2.745 68.61 3.105 ;
      RECT 69.31 2.76 69.61 3.22 ;
      RECT 101.895 2.795 102.215 3.085 ;
      RECT 66.84 2.81 67.16 3.1 ;
      RECT 14.7 2.84 14.86 3.36 ;
      RECT 16.28 2.84 16.44 3.36 ;
      RECT 17.86 2.84 18.02 3.36 ;
      RECT 19.44 2.84 19.6 3.36 ;
      RECT 21.02 2.84 21.18 3.36 ;
      RECT 22.6 2.84 22.76 3.36 ;
      RECT 24.18 2.84 24.34 3.36 ;
      RECT 25.76 2.84 25.92 3.36 ;
      RECT 27.26 2.84 27.58 2.885 ;
      RECT 28.92 2.84 29.08 3.36 ;
      RECT 30.5 2.84 30.66 3.36 ;
      RECT 32.08 2.84 32.24 3.36 ;
      RECT 33.66 2.84 33.82 3.36 ;
      RECT 35.24 2.84 35.4 3.36 ;
      RECT 36.82 2.84 36.98 3.36 ;
      RECT 38.4 2.84 38.56 3.36 ;
      RECT 39.98 2.84 40.14 3.36 ;
      RECT 57.1 2.855 66.84 3.055 ;
      RECT 27.34 2.885 27.5 3.36 ;
      RECT 101.095 3.02 101.255 3.38 ;
      RECT 101.975 3.085 102.135 3.38 ;
      RECT 81.075 3.09 81.395 3.38 ;
      RECT 82.835 3.09 83.155 3.38 ;
      RECT 105.655 3.09 105.975 3.38 ;
      RECT 107.415 3.09 107.735 3.38 ;
      RECT 15.49 3.1 15.65 3.56 ;
      RECT 17.07 3.1 17.23 3.56 ;
      RECT 18.65 3.1 18.81 3.56 ;
      RECT 20.23 3.1 20.39 3.56 ;
      RECT 21.81 3.1 21.97 3.56 ;
      RECT 23.39 3.1 23.55 3.56 ;
      RECT 24.97 3.1 25.13 3.56 ;
      RECT 26.55 3.1 26.71 3.56 ;
      RECT 28.13 3.1 28.29 3.56 ;
      RECT 29.71 3.1 29.87 3.56 ;
      RECT 31.29 3.1 31.45 3.56 ;
      RECT 32.87 3.1 33.03 3.56 ;
      RECT 34.45 3.1 34.61 3.56 ;
      RECT 36.03 3.1 36.19 3.56 ;
      RECT 37.61 3.1 37.77 3.56 ;
      RECT 39.19 3.1 39.35 3.56 ;
      RECT 1.07 4 1.23 4.68 ;
      RECT 2.09 4 2.25 4.68 ;
      RECT 5.11 4 5.27 4.68 ;
      RECT 6.13 4 6.29 4.68 ;
      RECT 7.13 4 7.29 4.68 ;
      RECT 8.15 4 8.31 4.68 ;
      RECT 9.15 4 9.31 4.68 ;
      RECT 10.17 4 10.33 4.68 ;
      RECT 11.17 4 11.33 4.68 ;
      RECT 12.19 4 12.35 4.68 ;
      RECT 1.5 4.18 1.82 4.47 ;
      RECT 3.09 4.18 3.25 4.92 ;
      RECT 3.52 4.18 3.84 4.47 ;
      RECT 4.11 4.18 4.27 4.875 ;
      RECT 5.54 4.18 5.86 4.47 ;
      RECT 7.56 4.18 7.88 4.47 ;
      RECT 9.58 4.18 9.9 4.47 ;
      RECT 11.6 4.18 11.92 4.47 ;
      RECT 36.38 4.18 36.54 4.82 ;
      RECT 38.68 4.18 39 4.47 ;
      RECT 41.14 4.18 41.3 4.775 ;
      RECT 43.44 4.18 43.76 4.47 ;
      RECT 80.715 4.18 80.875 5.705 ;
      RECT 81.595 4.18 81.755 5.51 ;
      RECT 82.475 4.18 82.635 5.75 ;
      RECT 83.355 4.18 83.515 5.51 ;
      RECT 84.355 4.18 84.515 4.19 ;
      RECT 90.735 4.18 90.895 4.19 ;
      RECT 91.735 4.18 91.895 5.75 ;
      RECT 93.035 4.18 93.355 4.47 ;
      RECT 94.495 4.18 94.655 5.705 ;
      RECT 95.795 4.18 96.115 4.47 ;
      RECT 84.275 4.19 84.595 4.48 ;
      RECT 90.655 4.19 90.975 4.48 ;
      RECT 81.515 4.195 81.595 4.485 ;
      RECT 81.755 4.195 81.835 4.485 ;
      RECT 83.275 4.195 83.355 4.485 ;
      RECT 83.515 4.195 83.595 4.485 ;
      RECT 14.7 4.25 14.86 4.26 ;
      RECT 35 4.25 35.32 4.54 ;
      RECT 14.62 4.26 14.94 4.55 ;
      RECT 69.29 4.35 69.59 4.81 ;
      RECT 78.775 4.365 78.935 5.525 ;
      RECT 109.015 4.365 109.175 5.525 ;
      RECT 68.35 4.455 68.61 4.815 ;
      RECT 66.84 4.46 67.16 4.75 ;
      RECT 1.58 4.47 1.74 4.68 ;
      RECT 3.6 4.47 3.76 4.68 ;
      RECT 5.62 4.47 5.78 4.68 ;
      RECT 7.64 4.47 7.8 4.68 ;
      RECT 9.66 4.47 9.82 4.68 ;
      RECT 11.68 4.47 11.84 4.68 ;
      RECT 38.76 4.47 38.92 4.58 ;
      RECT 43.52 4.47 43.68 4.58 ;
      RECT 93.115 4.47 93.275 5.51 ;
      RECT 95.875 4.47 96.035 5.51 ;
      RECT 57.1 4.505 66.84 4.705 ;
      RECT 35.08 4.54 35.24 4.55 ;
      RECT 91.185 4.61 91.445 7.34 ;
      RECT 35.53 4.68 35.79 5.04 ;
      RECT 57.12 4.705 57.28 6.61 ;
      RECT 59.08 4.705 59.24 6.61 ;
      RECT 61.04 4.705 61.2 6.61 ;
      RECT 63 4.705 63.16 6.61 ;
      RECT 64.96 4.705 65.12 6.61 ;
      RECT 43.97 4.71 44.23 5.07 ;
      RECT 115.325 4.72 115.585 5.08 ;
      RECT 66.92 4.75 67.08 6.61 ;
      RECT 41.06 4.775 41.38 5.065 ;
      RECT 2.54 4.81 2.8 5.17 ;
      RECT 4.56 4.81 4.82 7.34 ;
      RECT 6.58 4.81 6.84 5.17 ;
      RECT 8.6 4.81 8.86 5.17 ;
      RECT 10.62 4.81 10.88 5.17 ;
      RECT 12.64 4.81 12.9 5.17 ;
      RECT 36.36 4.82 41.06 5.02 ;
      RECT 4.03 4.875 4.35 5.165 ;
      RECT 3.07 4.92 4.03 5.12 ;
      RECT 56.14 4.945 56.3 6.85 ;
      RECT 58.1 4.945 58.26 6.85 ;
      RECT 60.06 4.945 60.22 6.85 ;
      RECT 62.02 4.945 62.18 6.85 ;
      RECT 63.98 4.945 64.14 6.85 ;
      RECT 65.94 4.945 66.1 6.85 ;
      RECT 67.9 4.945 68.06 6.805 ;
      RECT 113.345 5.12 113.605 5.48 ;
      RECT 113.895 5.21 114.055 7.34 ;
      RECT 114.795 5.21 115.115 5.5 ;
      RECT 46.09 5.36 46.35 5.72 ;
      RECT 31.28 5.365 31.6 5.41 ;
      RECT 17.06 5.41 45.82 5.61 ;
      RECT 114.875 5.5 115.035 6.61 ;
      RECT 78.695 5.525 79.015 5.815 ;
      RECT 108.935 5.525 109.255 5.815 ;
      RECT 51.85 5.59 52.11 5.95 ;
      RECT 51.32 5.595 51.64 5.885 ;
      RECT 17.08 5.61 17.24 7.08 ;
      RECT 21.84 5.61 22 7.08 ;
      RECT 26.6 5.61 26.76 7.08 ;
      RECT 31.28 5.61 31.6 5.655 ;
      RECT 36.12 5.61 36.28 7.08 ;
      RECT 40.88 5.61 41.04 7.08 ;
      RECT 45.64 5.61 45.8 7.08 ;
      RECT 110.935 5.61 111.095 7.34 ;
      RECT 111.835 5.61 112.155 5.9 ;
      RECT 112.895 5.61 113.055 7.34 ;
      RECT 50.36 5.64 51.32 5.84 ;
      RECT 80.165 5.64 80.425 6 ;
      RECT 96.325 5.64 96.585 6 ;
      RECT 31.36 5.655 31.52 7.08 ;
      RECT 80.635 5.705 80.955 5.75 ;
      RECT 94.415 5.705 94.735 5.995 ;
      RECT 117.305 5.72 117.565 6.08 ;
      RECT 80.635 5.75 80.955 5.995 ;
      RECT 80.955 5.75 82.655 5.95 ;
      RECT 91.715 5.75 94.415 5.95 ;
      RECT 78.775 5.815 78.935 6.325 ;
      RECT 109.015 5.815 109.175 6.325 ;
      RECT 50.38 5.84 50.54 7.08 ;
      RECT 14.62 5.85 14.94 6.14 ;
      RECT 19.46 5.85 19.62 7.34 ;
      RECT 24.22 5.85 24.38 7.34 ;
      RECT 28.98 5.85 29.14 7.34 ;
      RECT 33.74 5.85 33.9 7.34 ;
      RECT 38.5 5.85 38.66 7.34 ;
      RECT 43.18 5.85 43.5 6.14 ;
      RECT 51.4 5.885 51.56 7.08 ;
      RECT 111.915 5.9 112.075 6.61 ;
      RECT 50.89 6.08 51.05 6.785 ;
      RECT 14.7 6.14 14.86 7.34 ;
      RECT 43.26 6.14 43.42 7.34 ;
      RECT 115.875 6.21 116.035 7.34 ;
      RECT 116.775 6.21 117.095 6.5 ;
      RECT 55.29 6.29 55.55 6.65 ;
      RECT 69.31 6.39 69.61 6.85 ;
      RECT 116.855 6.5 117.015 6.61 ;
      RECT 50.81 6.785 51.13 7.075 ;
      RECT 54.76 6.785 55.08 7.075 ;
      RECT 52.4 6.8 52.56 7.34 ;
      RECT 67.82 6.805 68.14 7.095 ;
      RECT 56.12 6.85 67.82 7.05 ;
      RECT 50.89 7.075 51.05 7.08 ;
    LAYER Metal2 ;
      RECT 50.865 0.135 51.075 0.855 ;
      RECT 54.815 0.135 55.025 0.855 ;
      RECT 67.875 0.135 68.085 0.855 ;
      RECT 7.615 0.265 7.825 0.985 ;
      RECT 11.655 0.265 11.865 0.985 ;
      RECT 117.81 0.465 118.02 3.505 ;
      RECT 78.75 0.475 78.96 6.245 ;
      RECT 92.17 0.475 92.38 1.385 ;
      RECT 98.69 0.475 98.9 2.67 ;
      RECT 101.07 0.475 101.28 3.02 ;
      RECT 102.95 0.475 103.16 2.47 ;
      RECT 106.59 0.475 106.8 1.855 ;
      RECT 108.99 0.475 109.2 6.245 ;
      RECT 49.055 0.485 49.265 1.265 ;
      RECT 1.555 0.69 1.765 4.47 ;
      RECT 3.065 0.69 3.275 2.595 ;
      RECT 3.575 0.69 3.785 4.47 ;
      RECT 5.595 0.69 5.805 4.47 ;
      RECT 9.635 0.69 9.845 4.775 ;
      RECT 6.105 0.695 6.315 1.465 ;
      RECT 10.145 0.695 10.355 1.465 ;
      RECT 6.605 0.755 6.815 5.135 ;
      RECT 69.335 0.805 70.045 1.095 ;
      RECT 49.555 0.945 49.765 2.245 ;
      RECT 55.315 0.945 55.525 6.615 ;
      RECT 111.89 0.96 112.1 3.085 ;
      RECT 118.81 0.975 119.02 1.695 ;
      RECT 69.835 1.095 70.045 2.665 ;
      RECT 98.19 1.125 98.4 2.665 ;
      RECT 2.055 1.145 2.265 2.595 ;
      RECT 8.625 1.145 8.835 5.135 ;
      RECT 10.645 1.145 10.855 5.135 ;
      RECT 12.665 1.145 12.875 5.135 ;
      RECT 113.87 1.26 114.08 2.245 ;
      RECT 112.39 1.415 112.6 4.485 ;
      RECT 31.335 1.525 31.545 2.245 ;
      RECT 46.115 1.525 46.325 5.685 ;
      RECT 80.25 1.525 80.46 2.245 ;
      RECT 107.97 1.525 108.18 2.245 ;
      RECT 27.315 1.535 27.525 2.885 ;
      RECT 35.055 1.535 35.265 4.54 ;
      RECT 38.735 1.535 38.945 4.47 ;
      RECT 43.495 1.535 43.705 4.47 ;
      RECT 116.83 1.535 117.04 2.765 ;
      RECT 79.75 1.595 79.96 2.665 ;
      RECT 51.875 1.645 52.085 3.085 ;
      RECT 119.79 1.66 120 2.665 ;
      RECT 51.375 1.675 51.585 5.885 ;
      RECT 114.37 1.715 114.58 3.085 ;
      RECT 104.33 1.725 104.54 3.085 ;
      RECT 100.57 1.925 100.78 2.665 ;
      RECT 13.695 1.955 13.905 2.675 ;
      RECT 43.995 1.955 44.205 5.035 ;
      RECT 85.27 1.955 85.48 2.675 ;
      RECT 88.03 1.955 88.24 2.675 ;
      RECT 90.79 1.955 91 2.675 ;
      RECT 93.55 1.955 93.76 2.675 ;
      RECT 96.31 1.955 96.52 2.675 ;
      RECT 103.83 1.955 104.04 2.675 ;
      RECT 113.37 1.955 113.58 5.445 ;
      RECT 13.195 2.085 13.695 2.375 ;
      RECT 120.29 2.115 120.5 3.675 ;
      RECT 102.45 2.275 102.66 4.485 ;
      RECT 0.875 2.305 1.085 3.025 ;
      RECT 2.565 2.305 2.775 5.135 ;
      RECT 4.085 2.305 4.295 5.165 ;
      RECT 0.375 2.31 0.875 2.6 ;
      RECT 110.295 2.31 110.505 3.925 ;
      RECT 66.895 2.375 67.105 3.1 ;
      RECT 96.85 2.375 97.06 5.675 ;
      RECT 100.07 2.375 100.28 3.095 ;
      RECT 118.31 2.445 118.52 3.505 ;
      RECT 40.455 2.625 40.665 3.675 ;
      RECT 13.195 2.765 13.405 3.675 ;
      RECT 68.375 2.78 68.585 4.78 ;
      RECT 7.615 2.795 7.825 4.47 ;
      RECT 101.95 2.795 102.16 3.515 ;
      RECT 69.355 2.845 69.565 4.435 ;
      RECT 81.13 3.09 81.34 5.045 ;
      RECT 82.89 3.09 83.1 5.045 ;
      RECT 105.71 3.09 105.92 3.925 ;
      RECT 107.47 3.09 107.68 3.925 ;
      RECT 93.09 3.215 93.3 4.47 ;
      RECT 95.85 3.215 96.06 4.47 ;
      RECT 111.89 3.635 112.1 5.9 ;
      RECT 13.155 3.675 13.445 3.885 ;
      RECT 40.415 3.675 40.705 3.885 ;
      RECT 120.25 3.675 120.54 3.885 ;
      RECT 90.71 3.765 90.92 4.485 ;
      RECT 11.655 4.055 11.865 4.775 ;
      RECT 51.875 4.055 52.085 5.915 ;
      RECT 66.895 4.115 67.105 4.835 ;
      RECT 84.33 4.19 84.54 5.815 ;
      RECT 81.57 4.195 81.78 4.915 ;
      RECT 83.33 4.195 83.54 4.915 ;
      RECT 114.85 4.195 115.06 5.5 ;
      RECT 14.675 4.26 14.885 6.14 ;
      RECT 69.335 4.435 69.565 5.815 ;
      RECT 69.855 4.545 70.065 6.475 ;
      RECT 80.19 4.545 80.4 5.965 ;
      RECT 35.555 4.715 35.765 5.815 ;
      RECT 115.35 4.755 115.56 5.475 ;
      RECT 116.83 4.755 117.04 6.5 ;
      RECT 117.33 4.755 117.54 6.045 ;
      RECT 41.115 4.775 43.235 5.065 ;
      RECT 43.235 4.775 43.445 6.14 ;
      RECT 31.335 4.895 31.545 5.655 ;
      RECT 80.69 5.525 80.9 6.245 ;
      RECT 94.47 5.525 94.68 6.245 ;
      RECT 96.35 5.675 97.06 5.965 ;
      RECT 69.355 6.475 70.065 6.765 ;
      RECT 50.865 6.735 51.075 7.455 ;
      RECT 54.815 6.735 55.025 7.455 ;
      RECT 67.875 6.735 68.085 7.455 ;
    LAYER Metal3 ;
      RECT 50.825 0.175 68.125 0.385 ;
      RECT 78.085 0.47 109.865 0.77 ;
      RECT 6.065 0.735 7.865 0.945 ;
      RECT 10.105 0.735 11.905 0.945 ;
      RECT 49.015 1.015 119.06 1.225 ;
      RECT 1.515 1.225 6.855 1.435 ;
      RECT 27.275 1.575 117.08 1.785 ;
      RECT 3.535 1.645 10.895 1.855 ;
      RECT 13.655 1.995 55.565 2.205 ;
      RECT 80.21 1.995 96.56 2.205 ;
      RECT 103.79 1.995 114.12 2.205 ;
      RECT 0.835 2.345 4.335 2.555 ;
      RECT 66.855 2.415 80 2.625 ;
      RECT 96.81 2.415 120.04 2.625 ;
      RECT 5.555 2.835 52.125 3.045 ;
      RECT 101.91 2.835 114.62 3.045 ;
      RECT 68.335 3.255 118.56 3.465 ;
      RECT 105.67 3.675 112.14 3.885 ;
      RECT 8.585 4.095 52.125 4.305 ;
      RECT 81.53 4.235 115.1 4.445 ;
      RECT 66.855 4.585 80.44 4.795 ;
      RECT 81.09 4.795 117.58 5.005 ;
      RECT 31.295 4.935 51.625 5.145 ;
      RECT 50.825 6.825 68.125 7.035 ;
  END
END sp_lsup_cm_x1

END LIBRARY
