VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_pfet_g5v0d10v5
  CLASS BLOCK ;
  FOREIGN mos_pfet_g5v0d10v5 ;
  ORIGIN 0.570 1.385 ;
  SIZE 2.770 BY 6.890 ;
  SYMMETRY X Y ;
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.250 -0.995 1.620 -0.705 ;
    END
  END b
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.820 0.195 1.050 5.465 ;
    END
  END d
  PIN g
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.570 5.150 -0.230 5.490 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.500 1.870 -0.200 ;
        RECT 0.030 -0.200 0.260 4.805 ;
        RECT 1.610 -0.200 1.840 4.805 ;
    END
  END s
  OBS
    LAYER li1 ;
      RECT -0.570 5.235 1.440 5.405 ;
      RECT 0.060 0.125 0.230 4.875 ;
      RECT 0.090 -0.935 1.780 -0.765 ;
      RECT 0.850 0.125 1.020 4.875 ;
      RECT 1.640 0.125 1.810 4.875 ;
  END
END mos_pfet_g5v0d10v5

END LIBRARY
