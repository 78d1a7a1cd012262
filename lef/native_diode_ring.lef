VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO native_diode_ring
  CLASS BLOCK ;
  FOREIGN native_diode_ring ;
  ORIGIN 1.220 2.275 ;
  SIZE 5.110 BY 6.770 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.130 2.670 3.420 ;
        RECT 1.220 0.095 1.450 3.130 ;
    END
  END a
  PIN k
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.500 2.670 -0.200 ;
        RECT 0.030 -0.200 0.260 2.905 ;
        RECT 2.410 -0.200 2.640 2.905 ;
    END
  END k
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -1.095 -2.150 3.765 -1.740 ;
        RECT -1.095 -1.740 -0.685 3.960 ;
        RECT -1.095 3.960 3.765 4.370 ;
        RECT 3.355 -1.740 3.765 3.960 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -1.095 -2.150 3.765 -1.740 ;
      RECT -1.095 -1.740 -0.685 3.960 ;
      RECT -1.095 3.960 3.765 4.370 ;
      RECT 0.060 0.145 0.230 2.855 ;
      RECT 0.150 -0.935 2.520 -0.765 ;
      RECT 0.320 3.190 2.350 3.360 ;
      RECT 1.250 0.145 1.420 3.190 ;
      RECT 2.440 0.145 2.610 2.855 ;
      RECT 3.355 -1.740 3.765 3.960 ;
    LAYER met1 ;
      RECT 0.290 -0.995 2.380 -0.705 ;
  END
END native_diode_ring

END LIBRARY
