VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pnp_array
  CLASS BLOCK ;
  FOREIGN pnp_array ;
  ORIGIN 2.730 2.295 ;
  SIZE 13.480 BY 13.045 ;
  SYMMETRY X Y ;
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.680 -0.680 0.950 -0.270 ;
        RECT -0.680 -0.270 -0.270 0.950 ;
        RECT -0.680 0.950 0.950 1.360 ;
        RECT -0.680 2.990 0.950 3.400 ;
        RECT -0.680 3.400 -0.270 4.620 ;
        RECT -0.680 4.620 0.950 5.030 ;
        RECT -0.680 6.660 0.950 7.070 ;
        RECT -0.680 7.070 -0.270 8.290 ;
        RECT -0.680 8.290 0.950 8.700 ;
        RECT 0.135 1.360 0.545 2.990 ;
        RECT 0.135 5.030 0.545 6.660 ;
        RECT 0.950 -0.680 1.360 0.135 ;
        RECT 0.950 0.135 2.990 0.545 ;
        RECT 0.950 0.545 1.360 1.360 ;
        RECT 0.950 2.990 1.360 3.805 ;
        RECT 0.950 3.805 2.990 4.215 ;
        RECT 0.950 4.215 1.360 5.030 ;
        RECT 0.950 6.660 1.360 7.475 ;
        RECT 0.950 7.475 2.990 7.885 ;
        RECT 0.950 7.885 1.360 8.700 ;
        RECT 2.990 -0.680 4.620 -0.270 ;
        RECT 2.990 -0.270 3.400 0.950 ;
        RECT 2.990 0.950 4.620 1.360 ;
        RECT 2.990 2.990 4.620 3.400 ;
        RECT 2.990 3.400 3.400 4.620 ;
        RECT 2.990 4.620 4.620 5.030 ;
        RECT 2.990 6.660 4.620 7.070 ;
        RECT 2.990 7.070 3.400 8.290 ;
        RECT 2.990 8.290 4.620 8.700 ;
        RECT 3.805 1.360 4.215 2.990 ;
        RECT 3.805 5.030 4.215 6.660 ;
        RECT 4.620 -0.680 5.030 0.135 ;
        RECT 4.620 0.135 6.660 0.545 ;
        RECT 4.620 0.545 5.030 1.360 ;
        RECT 4.620 2.990 5.030 3.805 ;
        RECT 4.620 3.805 6.660 4.215 ;
        RECT 4.620 4.215 5.030 5.030 ;
        RECT 4.620 6.660 5.030 7.475 ;
        RECT 4.620 7.475 6.660 7.885 ;
        RECT 4.620 7.885 5.030 8.700 ;
        RECT 6.660 -0.680 8.700 -0.270 ;
        RECT 6.660 -0.270 7.070 0.950 ;
        RECT 6.660 0.950 8.290 1.360 ;
        RECT 6.660 2.990 8.700 3.400 ;
        RECT 6.660 3.400 7.070 4.620 ;
        RECT 6.660 4.620 8.290 5.030 ;
        RECT 6.660 6.660 8.700 7.070 ;
        RECT 6.660 7.070 7.070 8.290 ;
        RECT 6.660 8.290 8.290 8.700 ;
        RECT 7.475 1.360 7.885 2.990 ;
        RECT 7.475 5.030 7.885 6.660 ;
        RECT 8.290 -0.270 8.700 1.360 ;
        RECT 8.290 3.400 8.700 5.030 ;
        RECT 8.290 7.070 8.700 8.700 ;
    END
  END b
  PIN c
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -2.605 -2.170 10.625 -1.760 ;
        RECT -2.605 -1.760 -2.195 10.215 ;
        RECT -2.605 10.215 10.215 10.625 ;
        RECT 10.215 -1.760 10.625 10.625 ;
    END
  END c
  PIN e1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.680 3.680 4.340 4.340 ;
        RECT 3.810 4.340 4.210 6.045 ;
        RECT 4.210 5.645 9.715 6.045 ;
    END
  END e1
  PIN e8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -1.695 1.975 -1.295 5.645 ;
        RECT -1.695 5.645 -1.295 9.315 ;
        RECT -1.695 9.315 7.480 9.715 ;
        RECT -1.295 1.975 7.480 2.375 ;
        RECT -1.295 5.645 7.480 6.045 ;
        RECT 0.010 0.010 0.670 0.670 ;
        RECT 0.010 3.680 0.670 4.340 ;
        RECT 0.010 7.350 0.670 8.010 ;
        RECT 0.140 0.670 0.540 1.975 ;
        RECT 0.140 4.340 0.540 5.645 ;
        RECT 0.140 8.010 0.540 9.315 ;
        RECT 3.680 0.010 4.340 0.670 ;
        RECT 3.680 7.350 4.340 8.010 ;
        RECT 3.810 0.670 4.210 1.975 ;
        RECT 3.810 8.010 4.210 9.315 ;
        RECT 7.350 0.010 8.010 0.670 ;
        RECT 7.350 3.680 8.010 4.340 ;
        RECT 7.350 7.350 8.010 8.010 ;
        RECT 7.480 0.670 7.880 2.375 ;
        RECT 7.480 4.340 7.880 6.045 ;
        RECT 7.480 8.010 7.880 9.715 ;
    END
  END e8
  OBS
    LAYER li1 ;
      RECT -2.605 -2.170 10.625 -1.760 ;
      RECT -2.605 -1.760 -2.195 10.215 ;
      RECT -2.605 10.215 10.215 10.625 ;
      RECT -0.680 -0.680 1.360 -0.270 ;
      RECT -0.680 -0.270 -0.270 0.950 ;
      RECT -0.680 0.950 0.950 1.360 ;
      RECT -0.680 2.990 1.360 3.400 ;
      RECT -0.680 3.400 -0.270 4.620 ;
      RECT -0.680 4.620 0.950 5.030 ;
      RECT -0.680 6.660 1.360 7.070 ;
      RECT -0.680 7.070 -0.270 8.290 ;
      RECT -0.680 8.290 0.950 8.700 ;
      RECT 0.000 0.000 0.680 0.680 ;
      RECT 0.000 3.670 0.680 4.350 ;
      RECT 0.000 7.340 0.680 8.020 ;
      RECT 0.950 -0.270 1.360 1.360 ;
      RECT 0.950 3.400 1.360 5.030 ;
      RECT 0.950 7.070 1.360 8.700 ;
      RECT 2.990 -0.680 5.030 -0.270 ;
      RECT 2.990 -0.270 3.400 0.950 ;
      RECT 2.990 0.950 4.620 1.360 ;
      RECT 2.990 2.990 5.030 3.400 ;
      RECT 2.990 3.400 3.400 4.620 ;
      RECT 2.990 4.620 4.620 5.030 ;
      RECT 2.990 6.660 5.030 7.070 ;
      RECT 2.990 7.070 3.400 8.290 ;
      RECT 2.990 8.290 4.620 8.700 ;
      RECT 3.670 0.000 4.350 0.680 ;
      RECT 3.670 3.670 4.350 4.350 ;
      RECT 3.670 7.340 4.350 8.020 ;
      RECT 4.620 -0.270 5.030 1.360 ;
      RECT 4.620 3.400 5.030 5.030 ;
      RECT 4.620 7.070 5.030 8.700 ;
      RECT 6.660 -0.680 8.700 -0.270 ;
      RECT 6.660 -0.270 7.070 0.950 ;
      RECT 6.660 0.950 8.290 1.360 ;
      RECT 6.660 2.990 8.700 3.400 ;
      RECT 6.660 3.400 7.070 4.620 ;
      RECT 6.660 4.620 8.290 5.030 ;
      RECT 6.660 6.660 8.700 7.070 ;
      RECT 6.660 7.070 7.070 8.290 ;
      RECT 6.660 8.290 8.290 8.700 ;
      RECT 7.340 0.000 8.020 0.680 ;
      RECT 7.340 3.670 8.020 4.350 ;
      RECT 7.340 7.340 8.020 8.020 ;
      RECT 8.290 -0.270 8.700 1.360 ;
      RECT 8.290 3.400 8.700 5.030 ;
      RECT 8.290 7.070 8.700 8.700 ;
      RECT 10.215 -1.760 10.625 10.625 ;
    LAYER met1 ;
      RECT 0.010 0.010 0.670 0.670 ;
      RECT 0.010 3.680 0.670 4.340 ;
      RECT 0.010 7.350 0.670 8.010 ;
      RECT 3.680 0.010 4.340 0.670 ;
      RECT 3.680 3.680 4.340 4.340 ;
      RECT 3.680 7.350 4.340 8.010 ;
      RECT 7.350 0.010 8.010 0.670 ;
      RECT 7.350 3.680 8.010 4.340 ;
      RECT 7.350 7.350 8.010 8.010 ;
    LAYER met2 ;
      RECT 3.680 3.680 4.340 4.340 ;
  END
END pnp_array

END LIBRARY
