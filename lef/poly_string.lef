VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO poly_string
  CLASS BLOCK ;
  FOREIGN poly_string ;
  ORIGIN 1.235 3.315 ;
  SIZE 51.790 BY 65.380 ;
  SYMMETRY X Y ;
  PIN n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 49.030 -1.865 49.260 -0.135 ;
    END
  END n
  PIN p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.060 -1.865 0.290 -0.135 ;
    END
  END p
  PIN t10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.530 -1.865 8.590 -0.135 ;
    END
  END t10
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -1.110 -3.190 50.430 -2.780 ;
        RECT -1.110 -2.780 -0.700 61.530 ;
        RECT -1.110 61.530 50.430 61.940 ;
        RECT 50.020 -2.780 50.430 61.530 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -1.110 -3.190 50.430 -2.780 ;
      RECT -1.110 -2.780 -0.700 61.530 ;
      RECT -1.110 61.530 50.430 61.940 ;
      RECT 0.000 -2.080 0.350 0.080 ;
      RECT 0.000 58.670 0.350 60.830 ;
      RECT 0.830 -2.080 1.180 0.080 ;
      RECT 0.830 58.670 1.180 60.830 ;
      RECT 1.660 -2.080 2.010 0.080 ;
      RECT 1.660 58.670 2.010 60.830 ;
      RECT 2.490 -2.080 2.840 0.080 ;
      RECT 2.490 58.670 2.840 60.830 ;
      RECT 3.320 -2.080 3.670 0.080 ;
      RECT 3.320 58.670 3.670 60.830 ;
      RECT 4.150 -2.080 4.500 0.080 ;
      RECT 4.150 58.670 4.500 60.830 ;
      RECT 4.980 -2.080 5.330 0.080 ;
      RECT 4.980 58.670 5.330 60.830 ;
      RECT 5.810 -2.080 6.160 0.080 ;
      RECT 5.810 58.670 6.160 60.830 ;
      RECT 6.640 -2.080 6.990 0.080 ;
      RECT 6.640 58.670 6.990 60.830 ;
      RECT 7.470 -2.080 7.820 0.080 ;
      RECT 7.470 58.670 7.820 60.830 ;
      RECT 8.300 -2.080 8.650 0.080 ;
      RECT 8.300 58.670 8.650 60.830 ;
      RECT 9.130 -2.080 9.480 0.080 ;
      RECT 9.130 58.670 9.480 60.830 ;
      RECT 9.960 -2.080 10.310 0.080 ;
      RECT 9.960 58.670 10.310 60.830 ;
      RECT 10.790 -2.080 11.140 0.080 ;
      RECT 10.790 58.670 11.140 60.830 ;
      RECT 11.620 -2.080 11.970 0.080 ;
      RECT 11.620 58.670 11.970 60.830 ;
      RECT 12.450 -2.080 12.800 0.080 ;
      RECT 12.450 58.670 12.800 60.830 ;
      RECT 13.280 -2.080 13.630 0.080 ;
      RECT 13.280 58.670 13.630 60.830 ;
      RECT 14.110 -2.080 14.460 0.080 ;
      RECT 14.110 58.670 14.460 60.830 ;
      RECT 14.940 -2.080 15.290 0.080 ;
      RECT 14.940 58.670 15.290 60.830 ;
      RECT 15.770 -2.080 16.120 0.080 ;
      RECT 15.770 58.670 16.120 60.830 ;
      RECT 16.600 -2.080 16.950 0.080 ;
      RECT 16.600 58.670 16.950 60.830 ;
      RECT 17.430 -2.080 17.780 0.080 ;
      RECT 17.430 58.670 17.780 60.830 ;
      RECT 18.260 -2.080 18.610 0.080 ;
      RECT 18.260 58.670 18.610 60.830 ;
      RECT 19.090 -2.080 19.440 0.080 ;
      RECT 19.090 58.670 19.440 60.830 ;
      RECT 19.920 -2.080 20.270 0.080 ;
      RECT 19.920 58.670 20.270 60.830 ;
      RECT 20.750 -2.080 21.100 0.080 ;
      RECT 20.750 58.670 21.100 60.830 ;
      RECT 21.580 -2.080 21.930 0.080 ;
      RECT 21.580 58.670 21.930 60.830 ;
      RECT 22.410 -2.080 22.760 0.080 ;
      RECT 22.410 58.670 22.760 60.830 ;
      RECT 23.240 -2.080 23.590 0.080 ;
      RECT 23.240 58.670 23.590 60.830 ;
      RECT 24.070 -2.080 24.420 0.080 ;
      RECT 24.070 58.670 24.420 60.830 ;
      RECT 24.900 -2.080 25.250 0.080 ;
      RECT 24.900 58.670 25.250 60.830 ;
      RECT 25.730 -2.080 26.080 0.080 ;
      RECT 25.730 58.670 26.080 60.830 ;
      RECT 26.560 -2.080 26.910 0.080 ;
      RECT 26.560 58.670 26.910 60.830 ;
      RECT 27.390 -2.080 27.740 0.080 ;
      RECT 27.390 58.670 27.740 60.830 ;
      RECT 28.220 -2.080 28.570 0.080 ;
      RECT 28.220 58.670 28.570 60.830 ;
      RECT 29.050 -2.080 29.400 0.080 ;
      RECT 29.050 58.670 29.400 60.830 ;
      RECT 29.880 -2.080 30.230 0.080 ;
      RECT 29.880 58.670 30.230 60.830 ;
      RECT 30.710 -2.080 31.060 0.080 ;
      RECT 30.710 58.670 31.060 60.830 ;
      RECT 31.540 -2.080 31.890 0.080 ;
      RECT 31.540 58.670 31.890 60.830 ;
      RECT 32.370 -2.080 32.720 0.080 ;
      RECT 32.370 58.670 32.720 60.830 ;
      RECT 33.200 -2.080 33.550 0.080 ;
      RECT 33.200 58.670 33.550 60.830 ;
      RECT 34.030 -2.080 34.380 0.080 ;
      RECT 34.030 58.670 34.380 60.830 ;
      RECT 34.860 -2.080 35.210 0.080 ;
      RECT 34.860 58.670 35.210 60.830 ;
      RECT 35.690 -2.080 36.040 0.080 ;
      RECT 35.690 58.670 36.040 60.830 ;
      RECT 36.520 -2.080 36.870 0.080 ;
      RECT 36.520 58.670 36.870 60.830 ;
      RECT 37.350 -2.080 37.700 0.080 ;
      RECT 37.350 58.670 37.700 60.830 ;
      RECT 38.180 -2.080 38.530 0.080 ;
      RECT 38.180 58.670 38.530 60.830 ;
      RECT 39.010 -2.080 39.360 0.080 ;
      RECT 39.010 58.670 39.360 60.830 ;
      RECT 39.840 -2.080 40.190 0.080 ;
      RECT 39.840 58.670 40.190 60.830 ;
      RECT 40.670 -2.080 41.020 0.080 ;
      RECT 40.670 58.670 41.020 60.830 ;
      RECT 41.500 -2.080 41.850 0.080 ;
      RECT 41.500 58.670 41.850 60.830 ;
      RECT 42.330 -2.080 42.680 0.080 ;
      RECT 42.330 58.670 42.680 60.830 ;
      RECT 43.160 -2.080 43.510 0.080 ;
      RECT 43.160 58.670 43.510 60.830 ;
      RECT 43.990 -2.080 44.340 0.080 ;
      RECT 43.990 58.670 44.340 60.830 ;
      RECT 44.820 -2.080 45.170 0.080 ;
      RECT 44.820 58.670 45.170 60.830 ;
      RECT 45.650 -2.080 46.000 0.080 ;
      RECT 45.650 58.670 46.000 60.830 ;
      RECT 46.480 -2.080 46.830 0.080 ;
      RECT 46.480 58.670 46.830 60.830 ;
      RECT 47.310 -2.080 47.660 0.080 ;
      RECT 47.310 58.670 47.660 60.830 ;
      RECT 48.140 -2.080 48.490 0.080 ;
      RECT 48.140 58.670 48.490 60.830 ;
      RECT 48.970 -2.080 49.320 0.080 ;
      RECT 48.970 58.670 49.320 60.830 ;
      RECT 50.020 -2.780 50.430 61.530 ;
    LAYER met1 ;
      RECT 0.060 58.885 1.120 60.615 ;
      RECT 0.890 -1.865 1.950 -0.135 ;
      RECT 1.720 58.885 2.780 60.615 ;
      RECT 2.550 -1.865 3.610 -0.135 ;
      RECT 3.380 58.885 4.440 60.615 ;
      RECT 4.210 -1.865 5.270 -0.135 ;
      RECT 5.040 58.885 6.100 60.615 ;
      RECT 5.870 -1.865 6.930 -0.135 ;
      RECT 6.700 58.885 7.760 60.615 ;
      RECT 8.360 58.885 9.420 60.615 ;
      RECT 9.190 -1.865 10.250 -0.135 ;
      RECT 10.020 58.885 11.080 60.615 ;
      RECT 10.850 -1.865 11.910 -0.135 ;
      RECT 11.680 58.885 12.740 60.615 ;
      RECT 12.510 -1.865 13.570 -0.135 ;
      RECT 13.340 58.885 14.400 60.615 ;
      RECT 14.170 -1.865 15.230 -0.135 ;
      RECT 15.000 58.885 16.060 60.615 ;
      RECT 15.830 -1.865 16.890 -0.135 ;
      RECT 16.660 58.885 17.720 60.615 ;
      RECT 17.490 -1.865 18.550 -0.135 ;
      RECT 18.320 58.885 19.380 60.615 ;
      RECT 19.150 -1.865 20.210 -0.135 ;
      RECT 19.980 58.885 21.040 60.615 ;
      RECT 20.810 -1.865 21.870 -0.135 ;
      RECT 21.640 58.885 22.700 60.615 ;
      RECT 22.470 -1.865 23.530 -0.135 ;
      RECT 23.300 58.885 24.360 60.615 ;
      RECT 24.130 -1.865 25.190 -0.135 ;
      RECT 24.960 58.885 26.020 60.615 ;
      RECT 25.790 -1.865 26.850 -0.135 ;
      RECT 26.620 58.885 27.680 60.615 ;
      RECT 27.450 -1.865 28.510 -0.135 ;
      RECT 28.280 58.885 29.340 60.615 ;
      RECT 29.110 -1.865 30.170 -0.135 ;
      RECT 29.940 58.885 31.000 60.615 ;
      RECT 30.770 -1.865 31.830 -0.135 ;
      RECT 31.600 58.885 32.660 60.615 ;
      RECT 32.430 -1.865 33.490 -0.135 ;
      RECT 33.260 58.885 34.320 60.615 ;
      RECT 34.090 -1.865 35.150 -0.135 ;
      RECT 34.920 58.885 35.980 60.615 ;
      RECT 35.750 -1.865 36.810 -0.135 ;
      RECT 36.580 58.885 37.640 60.615 ;
      RECT 37.410 -1.865 38.470 -0.135 ;
      RECT 38.240 58.885 39.300 60.615 ;
      RECT 39.070 -1.865 40.130 -0.135 ;
      RECT 39.900 58.885 40.960 60.615 ;
      RECT 40.730 -1.865 41.790 -0.135 ;
      RECT 41.560 58.885 42.620 60.615 ;
      RECT 42.390 -1.865 43.450 -0.135 ;
      RECT 43.220 58.885 44.280 60.615 ;
      RECT 44.050 -1.865 45.110 -0.135 ;
      RECT 44.880 58.885 45.940 60.615 ;
      RECT 45.710 -1.865 46.770 -0.135 ;
      RECT 46.540 58.885 47.600 60.615 ;
      RECT 47.370 -1.865 48.430 -0.135 ;
      RECT 48.200 58.885 49.260 60.615 ;
  END
END poly_string

END LIBRARY
