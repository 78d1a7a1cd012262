VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rectifier
  CLASS BLOCK ;
  FOREIGN rectifier ;
  ORIGIN 6.125 53.045 ;
  SIZE 325.010 BY 109.010 ;
  SYMMETRY X Y ;
  PIN out
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 191.045 -1.700 205.260 -0.200 ;
        RECT 205.260 -50.645 208.760 32.715 ;
        RECT 205.260 32.715 316.485 52.565 ;
        RECT 208.760 -50.645 316.485 -30.795 ;
        RECT 208.760 -29.805 316.485 -9.955 ;
        RECT 208.760 -8.965 316.485 10.885 ;
        RECT 208.760 11.875 316.485 31.725 ;
    END
  END out
  PIN rf
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT -4.000 1.930 -2.500 32.860 ;
        RECT -4.000 32.860 202.060 36.360 ;
        RECT 21.795 7.935 32.645 32.860 ;
        RECT 33.635 7.935 44.485 32.860 ;
        RECT 48.045 7.935 58.895 32.860 ;
        RECT 59.885 7.935 70.735 32.860 ;
        RECT 74.295 7.935 85.145 32.860 ;
        RECT 86.135 7.935 96.985 32.860 ;
        RECT 100.545 7.935 111.395 32.860 ;
        RECT 112.385 7.935 123.235 32.860 ;
        RECT 126.795 7.935 137.645 32.860 ;
        RECT 138.635 7.935 149.485 32.860 ;
        RECT 153.045 7.935 163.895 32.860 ;
        RECT 164.885 7.935 175.735 32.860 ;
        RECT 179.295 7.935 190.145 32.860 ;
        RECT 191.135 7.935 201.985 32.860 ;
    END
  END rf
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -6.000 -52.920 318.760 -51.920 ;
        RECT -6.000 -51.920 -5.000 54.840 ;
        RECT -6.000 54.840 317.760 55.840 ;
        RECT 317.760 -51.920 318.760 55.840 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -6.000 -52.920 318.760 -51.920 ;
      RECT -6.000 -51.920 -5.000 54.840 ;
      RECT -6.000 54.840 317.760 55.840 ;
      RECT 0.060 0.145 0.230 2.855 ;
      RECT 0.150 -0.935 2.520 -0.765 ;
      RECT 0.320 3.190 2.350 3.360 ;
      RECT 1.250 0.145 1.420 3.190 ;
      RECT 2.440 0.145 2.610 2.855 ;
      RECT 13.185 0.145 13.355 2.855 ;
      RECT 13.275 -0.935 15.645 -0.765 ;
      RECT 13.445 3.190 15.475 3.360 ;
      RECT 14.375 0.145 14.545 3.190 ;
      RECT 15.565 0.145 15.735 2.855 ;
      RECT 26.310 0.145 26.480 2.855 ;
      RECT 26.400 -0.935 28.770 -0.765 ;
      RECT 26.570 3.190 28.600 3.360 ;
      RECT 27.500 0.145 27.670 3.190 ;
      RECT 28.690 0.145 28.860 2.855 ;
      RECT 39.435 0.145 39.605 2.855 ;
      RECT 39.525 -0.935 41.895 -0.765 ;
      RECT 39.695 3.190 41.725 3.360 ;
      RECT 40.625 0.145 40.795 3.190 ;
      RECT 41.815 0.145 41.985 2.855 ;
      RECT 52.560 0.145 52.730 2.855 ;
      RECT 52.650 -0.935 55.020 -0.765 ;
      RECT 52.820 3.190 54.850 3.360 ;
      RECT 53.750 0.145 53.920 3.190 ;
      RECT 54.940 0.145 55.110 2.855 ;
      RECT 65.685 0.145 65.855 2.855 ;
      RECT 65.775 -0.935 68.145 -0.765 ;
      RECT 65.945 3.190 67.975 3.360 ;
      RECT 66.875 0.145 67.045 3.190 ;
      RECT 68.065 0.145 68.235 2.855 ;
      RECT 78.810 0.145 78.980 2.855 ;
      RECT 78.900 -0.935 81.270 -0.765 ;
      RECT 79.070 3.190 81.100 3.360 ;
      RECT 80.000 0.145 80.170 3.190 ;
      RECT 81.190 0.145 81.360 2.855 ;
      RECT 91.935 0.145 92.105 2.855 ;
      RECT 92.025 -0.935 94.395 -0.765 ;
      RECT 92.195 3.190 94.225 3.360 ;
      RECT 93.125 0.145 93.295 3.190 ;
      RECT 94.315 0.145 94.485 2.855 ;
      RECT 105.060 0.145 105.230 2.855 ;
      RECT 105.150 -0.935 107.520 -0.765 ;
      RECT 105.320 3.190 107.350 3.360 ;
      RECT 106.250 0.145 106.420 3.190 ;
      RECT 107.440 0.145 107.610 2.855 ;
      RECT 118.185 0.145 118.355 2.855 ;
      RECT 118.275 -0.935 120.645 -0.765 ;
      RECT 118.445 3.190 120.475 3.360 ;
      RECT 119.375 0.145 119.545 3.190 ;
      RECT 120.565 0.145 120.735 2.855 ;
      RECT 131.310 0.145 131.480 2.855 ;
      RECT 131.400 -0.935 133.770 -0.765 ;
      RECT 131.570 3.190 133.600 3.360 ;
      RECT 132.500 0.145 132.670 3.190 ;
      RECT 133.690 0.145 133.860 2.855 ;
      RECT 144.435 0.145 144.605 2.855 ;
      RECT 144.525 -0.935 146.895 -0.765 ;
      RECT 144.695 3.190 146.725 3.360 ;
      RECT 145.625 0.145 145.795 3.190 ;
      RECT 146.815 0.145 146.985 2.855 ;
      RECT 157.560 0.145 157.730 2.855 ;
      RECT 157.650 -0.935 160.020 -0.765 ;
      RECT 157.820 3.190 159.850 3.360 ;
      RECT 158.750 0.145 158.920 3.190 ;
      RECT 159.940 0.145 160.110 2.855 ;
      RECT 170.685 0.145 170.855 2.855 ;
      RECT 170.775 -0.935 173.145 -0.765 ;
      RECT 170.945 3.190 172.975 3.360 ;
      RECT 171.875 0.145 172.045 3.190 ;
      RECT 173.065 0.145 173.235 2.855 ;
      RECT 183.810 0.145 183.980 2.855 ;
      RECT 183.900 -0.935 186.270 -0.765 ;
      RECT 184.070 3.190 186.100 3.360 ;
      RECT 185.000 0.145 185.170 3.190 ;
      RECT 186.190 0.145 186.360 2.855 ;
      RECT 317.760 -51.920 318.760 55.840 ;
    LAYER met1 ;
      RECT -4.000 1.930 -2.500 3.130 ;
      RECT -4.000 3.130 2.670 3.420 ;
      RECT 0.000 -0.500 7.645 -0.200 ;
      RECT 0.030 -0.200 0.260 2.905 ;
      RECT 0.290 -0.995 2.380 -0.705 ;
      RECT 1.220 0.095 1.450 3.130 ;
      RECT 2.410 -0.200 2.640 2.905 ;
      RECT 7.295 -3.940 8.495 -2.740 ;
      RECT 7.645 -2.740 8.145 3.130 ;
      RECT 7.645 3.130 15.795 3.420 ;
      RECT 13.125 -0.500 20.770 -0.200 ;
      RECT 13.155 -0.200 13.385 2.905 ;
      RECT 13.415 -0.995 15.505 -0.705 ;
      RECT 14.345 0.095 14.575 3.130 ;
      RECT 15.535 -0.200 15.765 2.905 ;
      RECT 20.420 4.920 21.620 6.120 ;
      RECT 20.770 -0.500 21.270 3.130 ;
      RECT 20.770 3.130 21.270 4.920 ;
      RECT 21.270 3.130 28.920 3.420 ;
      RECT 26.250 -0.500 33.895 -0.200 ;
      RECT 26.280 -0.200 26.510 2.905 ;
      RECT 26.540 -0.995 28.630 -0.705 ;
      RECT 27.470 0.095 27.700 3.130 ;
      RECT 28.660 -0.200 28.890 2.905 ;
      RECT 33.545 -3.940 34.745 -2.740 ;
      RECT 33.895 -2.740 34.395 3.130 ;
      RECT 33.895 3.130 42.045 3.420 ;
      RECT 39.375 -0.500 47.020 -0.200 ;
      RECT 39.405 -0.200 39.635 2.905 ;
      RECT 39.665 -0.995 41.755 -0.705 ;
      RECT 40.595 0.095 40.825 3.130 ;
      RECT 41.785 -0.200 42.015 2.905 ;
      RECT 46.670 4.920 47.870 6.120 ;
      RECT 47.020 -0.500 47.520 3.130 ;
      RECT 47.020 3.130 47.520 4.920 ;
      RECT 47.520 3.130 55.170 3.420 ;
      RECT 52.500 -0.500 60.145 -0.200 ;
      RECT 52.530 -0.200 52.760 2.905 ;
      RECT 52.790 -0.995 54.880 -0.705 ;
      RECT 53.720 0.095 53.950 3.130 ;
      RECT 54.910 -0.200 55.140 2.905 ;
      RECT 59.795 -3.940 60.995 -2.740 ;
      RECT 60.145 -2.740 60.645 3.130 ;
      RECT 60.145 3.130 68.295 3.420 ;
      RECT 65.625 -0.500 73.270 -0.200 ;
      RECT 65.655 -0.200 65.885 2.905 ;
      RECT 65.915 -0.995 68.005 -0.705 ;
      RECT 66.845 0.095 67.075 3.130 ;
      RECT 68.035 -0.200 68.265 2.905 ;
      RECT 72.920 4.920 74.120 6.120 ;
      RECT 73.270 -0.500 73.770 3.130 ;
      RECT 73.270 3.130 73.770 4.920 ;
      RECT 73.770 3.130 81.420 3.420 ;
      RECT 78.750 -0.500 86.395 -0.200 ;
      RECT 78.780 -0.200 79.010 2.905 ;
      RECT 79.040 -0.995 81.130 -0.705 ;
      RECT 79.970 0.095 80.200 3.130 ;
      RECT 81.160 -0.200 81.390 2.905 ;
      RECT 86.045 -3.940 87.245 -2.740 ;
      RECT 86.395 -2.740 86.895 3.130 ;
      RECT 86.395 3.130 94.545 3.420 ;
      RECT 91.875 -0.500 99.520 -0.200 ;
      RECT 91.905 -0.200 92.135 2.905 ;
      RECT 92.165 -0.995 94.255 -0.705 ;
      RECT 93.095 0.095 93.325 3.130 ;
      RECT 94.285 -0.200 94.515 2.905 ;
      RECT 99.170 4.920 100.370 6.120 ;
      RECT 99.520 -0.500 100.020 3.130 ;
      RECT 99.520 3.130 100.020 4.920 ;
      RECT 100.020 3.130 107.670 3.420 ;
      RECT 105.000 -0.500 112.645 -0.200 ;
      RECT 105.030 -0.200 105.260 2.905 ;
      RECT 105.290 -0.995 107.380 -0.705 ;
      RECT 106.220 0.095 106.450 3.130 ;
      RECT 107.410 -0.200 107.640 2.905 ;
      RECT 112.295 -3.940 113.495 -2.740 ;
      RECT 112.645 -2.740 113.145 3.130 ;
      RECT 112.645 3.130 120.795 3.420 ;
      RECT 118.125 -0.500 125.770 -0.200 ;
      RECT 118.155 -0.200 118.385 2.905 ;
      RECT 118.415 -0.995 120.505 -0.705 ;
      RECT 119.345 0.095 119.575 3.130 ;
      RECT 120.535 -0.200 120.765 2.905 ;
      RECT 125.420 4.920 126.620 6.120 ;
      RECT 125.770 -0.500 126.270 3.130 ;
      RECT 125.770 3.130 126.270 4.920 ;
      RECT 126.270 3.130 133.920 3.420 ;
      RECT 131.250 -0.500 138.895 -0.200 ;
      RECT 131.280 -0.200 131.510 2.905 ;
      RECT 131.540 -0.995 133.630 -0.705 ;
      RECT 132.470 0.095 132.700 3.130 ;
      RECT 133.660 -0.200 133.890 2.905 ;
      RECT 138.545 -3.940 139.745 -2.740 ;
      RECT 138.895 -2.740 139.395 3.130 ;
      RECT 138.895 3.130 147.045 3.420 ;
      RECT 144.375 -0.500 152.020 -0.200 ;
      RECT 144.405 -0.200 144.635 2.905 ;
      RECT 144.665 -0.995 146.755 -0.705 ;
      RECT 145.595 0.095 145.825 3.130 ;
      RECT 146.785 -0.200 147.015 2.905 ;
      RECT 151.670 4.920 152.870 6.120 ;
      RECT 152.020 -0.500 152.520 3.130 ;
      RECT 152.020 3.130 152.520 4.920 ;
      RECT 152.520 3.130 160.170 3.420 ;
      RECT 157.500 -0.500 165.145 -0.200 ;
      RECT 157.530 -0.200 157.760 2.905 ;
      RECT 157.790 -0.995 159.880 -0.705 ;
      RECT 158.720 0.095 158.950 3.130 ;
      RECT 159.910 -0.200 160.140 2.905 ;
      RECT 164.795 -3.940 165.995 -2.740 ;
      RECT 165.145 -2.740 165.645 3.130 ;
      RECT 165.145 3.130 173.295 3.420 ;
      RECT 170.625 -0.500 178.270 -0.200 ;
      RECT 170.655 -0.200 170.885 2.905 ;
      RECT 170.915 -0.995 173.005 -0.705 ;
      RECT 171.845 0.095 172.075 3.130 ;
      RECT 173.035 -0.200 173.265 2.905 ;
      RECT 177.920 4.920 179.120 6.120 ;
      RECT 178.270 -0.500 178.770 3.130 ;
      RECT 178.270 3.130 178.770 4.920 ;
      RECT 178.770 3.130 186.420 3.420 ;
      RECT 183.750 -0.500 191.045 -0.200 ;
      RECT 183.780 -0.200 184.010 2.905 ;
      RECT 184.040 -0.995 186.130 -0.705 ;
      RECT 184.970 0.095 185.200 3.130 ;
      RECT 186.160 -0.200 186.390 2.905 ;
      RECT 191.045 -1.700 192.245 -0.200 ;
    LAYER met2 ;
      RECT -4.000 1.930 -2.500 3.420 ;
      RECT 7.295 -3.940 8.495 -2.740 ;
      RECT 19.415 -52.920 20.615 -51.920 ;
      RECT 20.420 4.920 21.620 6.120 ;
      RECT 33.545 -3.940 34.745 -2.740 ;
      RECT 45.665 -52.920 46.865 -51.920 ;
      RECT 46.670 4.920 47.870 6.120 ;
      RECT 59.795 -3.940 60.995 -2.740 ;
      RECT 71.915 -52.920 73.115 -51.920 ;
      RECT 72.920 4.920 74.120 6.120 ;
      RECT 86.045 -3.940 87.245 -2.740 ;
      RECT 98.165 -52.920 99.365 -51.920 ;
      RECT 99.170 4.920 100.370 6.120 ;
      RECT 112.295 -3.940 113.495 -2.740 ;
      RECT 124.415 -52.920 125.615 -51.920 ;
      RECT 125.420 4.920 126.620 6.120 ;
      RECT 138.545 -3.940 139.745 -2.740 ;
      RECT 150.665 -52.920 151.865 -51.920 ;
      RECT 151.670 4.920 152.870 6.120 ;
      RECT 164.795 -3.940 165.995 -2.740 ;
      RECT 176.915 -52.920 178.115 -51.920 ;
      RECT 177.920 4.920 179.120 6.120 ;
      RECT 191.045 -1.700 192.245 -0.200 ;
      RECT 313.560 54.840 314.760 55.840 ;
    LAYER met3 ;
      RECT -4.000 1.930 -2.500 3.420 ;
      RECT -3.725 -34.140 19.415 -32.940 ;
      RECT -3.725 -32.940 19.515 -22.740 ;
      RECT -3.725 -21.540 20.515 -10.140 ;
      RECT 7.295 -3.940 8.495 -2.740 ;
      RECT 19.415 -52.920 20.615 -32.940 ;
      RECT 19.515 -32.940 20.515 -21.540 ;
      RECT 20.420 4.920 21.620 8.860 ;
      RECT 20.520 8.860 44.760 19.060 ;
      RECT 20.520 19.060 21.520 31.660 ;
      RECT 21.520 20.260 44.760 31.660 ;
      RECT 21.620 7.660 44.760 8.860 ;
      RECT 22.525 -34.140 45.665 -32.940 ;
      RECT 22.525 -32.940 45.765 -22.740 ;
      RECT 22.525 -21.540 46.765 -10.140 ;
      RECT 33.545 -3.940 34.745 -2.740 ;
      RECT 45.665 -52.920 46.865 -32.940 ;
      RECT 45.765 -32.940 46.765 -21.540 ;
      RECT 46.670 4.920 47.870 8.860 ;
      RECT 46.770 8.860 71.010 19.060 ;
      RECT 46.770 19.060 47.770 31.660 ;
      RECT 47.770 20.260 71.010 31.660 ;
      RECT 47.870 7.660 71.010 8.860 ;
      RECT 48.775 -34.140 71.915 -32.940 ;
      RECT 48.775 -32.940 72.015 -22.740 ;
      RECT 48.775 -21.540 73.015 -10.140 ;
      RECT 59.795 -3.940 60.995 -2.740 ;
      RECT 71.915 -52.920 73.115 -32.940 ;
      RECT 72.015 -32.940 73.015 -21.540 ;
      RECT 72.920 4.920 74.120 8.860 ;
      RECT 73.020 8.860 97.260 19.060 ;
      RECT 73.020 19.060 74.020 31.660 ;
      RECT 74.020 20.260 97.260 31.660 ;
      RECT 74.120 7.660 97.260 8.860 ;
      RECT 75.025 -34.140 98.165 -32.940 ;
      RECT 75.025 -32.940 98.265 -22.740 ;
      RECT 75.025 -21.540 99.265 -10.140 ;
      RECT 86.045 -3.940 87.245 -2.740 ;
      RECT 98.165 -52.920 99.365 -32.940 ;
      RECT 98.265 -32.940 99.265 -21.540 ;
      RECT 99.170 4.920 100.370 8.860 ;
      RECT 99.270 8.860 123.510 19.060 ;
      RECT 99.270 19.060 100.270 31.660 ;
      RECT 100.270 20.260 123.510 31.660 ;
      RECT 100.370 7.660 123.510 8.860 ;
      RECT 101.275 -34.140 124.415 -32.940 ;
      RECT 101.275 -32.940 124.515 -22.740 ;
      RECT 101.275 -21.540 125.515 -10.140 ;
      RECT 112.295 -3.940 113.495 -2.740 ;
      RECT 124.415 -52.920 125.615 -32.940 ;
      RECT 124.515 -32.940 125.515 -21.540 ;
      RECT 125.420 4.920 126.620 8.860 ;
      RECT 125.520 8.860 149.760 19.060 ;
      RECT 125.520 19.060 126.520 31.660 ;
      RECT 126.520 20.260 149.760 31.660 ;
      RECT 126.620 7.660 149.760 8.860 ;
      RECT 127.525 -34.140 150.665 -32.940 ;
      RECT 127.525 -32.940 150.765 -22.740 ;
      RECT 127.525 -21.540 151.765 -10.140 ;
      RECT 138.545 -3.940 139.745 -2.740 ;
      RECT 150.665 -52.920 151.865 -32.940 ;
      RECT 150.765 -32.940 151.765 -21.540 ;
      RECT 151.670 4.920 152.870 8.860 ;
      RECT 151.770 8.860 176.010 19.060 ;
      RECT 151.770 19.060 152.770 31.660 ;
      RECT 152.770 20.260 176.010 31.660 ;
      RECT 152.870 7.660 176.010 8.860 ;
      RECT 153.775 -34.140 176.915 -32.940 ;
      RECT 153.775 -32.940 177.015 -22.740 ;
      RECT 153.775 -21.540 178.015 -10.140 ;
      RECT 164.795 -3.940 165.995 -2.740 ;
      RECT 176.915 -52.920 178.115 -32.940 ;
      RECT 177.015 -32.940 178.015 -21.540 ;
      RECT 177.920 4.920 179.120 8.860 ;
      RECT 178.020 8.860 202.260 19.060 ;
      RECT 178.020 19.060 179.020 31.660 ;
      RECT 179.020 20.260 202.260 31.660 ;
      RECT 179.120 7.660 202.260 8.860 ;
      RECT 191.045 -1.700 192.245 -0.200 ;
      RECT 209.960 -50.920 230.360 52.840 ;
      RECT 209.960 52.840 316.760 53.840 ;
      RECT 231.560 -50.920 251.960 52.840 ;
      RECT 253.160 -50.920 273.560 52.840 ;
      RECT 274.760 -50.920 295.160 52.840 ;
      RECT 296.360 -50.920 316.760 52.840 ;
      RECT 313.560 53.840 314.760 55.840 ;
    LAYER met4 ;
      RECT -3.450 -33.865 7.400 -8.940 ;
      RECT -3.450 -8.940 19.240 -5.440 ;
      RECT 7.295 -5.440 8.495 -2.740 ;
      RECT 8.390 -33.865 19.240 -8.940 ;
      RECT 22.800 -33.865 33.650 -8.940 ;
      RECT 22.800 -8.940 45.490 -5.440 ;
      RECT 33.545 -5.440 34.745 -2.740 ;
      RECT 34.640 -33.865 45.490 -8.940 ;
      RECT 49.050 -33.865 59.900 -8.940 ;
      RECT 49.050 -8.940 71.740 -5.440 ;
      RECT 59.795 -5.440 60.995 -2.740 ;
      RECT 60.890 -33.865 71.740 -8.940 ;
      RECT 75.300 -33.865 86.150 -8.940 ;
      RECT 75.300 -8.940 97.990 -5.440 ;
      RECT 86.045 -5.440 87.245 -2.740 ;
      RECT 87.140 -33.865 97.990 -8.940 ;
      RECT 101.550 -33.865 112.400 -8.940 ;
      RECT 101.550 -8.940 124.240 -5.440 ;
      RECT 112.295 -5.440 113.495 -2.740 ;
      RECT 113.390 -33.865 124.240 -8.940 ;
      RECT 127.800 -33.865 138.650 -8.940 ;
      RECT 127.800 -8.940 150.490 -5.440 ;
      RECT 138.545 -5.440 139.745 -2.740 ;
      RECT 139.640 -33.865 150.490 -8.940 ;
      RECT 154.050 -33.865 164.900 -8.940 ;
      RECT 154.050 -8.940 176.740 -5.440 ;
      RECT 164.795 -5.440 165.995 -2.740 ;
      RECT 165.890 -33.865 176.740 -8.940 ;
  END
END rectifier

END LIBRARY
