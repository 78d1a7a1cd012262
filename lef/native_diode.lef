VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO native_diode
  CLASS BLOCK ;
  FOREIGN native_diode ;
  ORIGIN 0.185 1.240 ;
  SIZE 3.040 BY 4.700 ;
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
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.290 -0.995 2.380 -0.705 ;
    END
  END b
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
  OBS
    LAYER li1 ;
      RECT 0.060 0.145 0.230 2.855 ;
      RECT 0.150 -0.935 2.520 -0.765 ;
      RECT 0.320 3.190 2.350 3.360 ;
      RECT 1.250 0.145 1.420 3.190 ;
      RECT 2.440 0.145 2.610 2.855 ;
  END
END native_diode

END LIBRARY
