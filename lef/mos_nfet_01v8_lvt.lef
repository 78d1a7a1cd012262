VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_nfet_01v8_lvt
  CLASS BLOCK ;
  FOREIGN mos_nfet_01v8_lvt ;
  ORIGIN 0.570 1.180 ;
  SIZE 9.565 BY 5.640 ;
  SYMMETRY X Y ;
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.330 -0.995 8.540 -0.705 ;
    END
  END b
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.320 0.055 4.550 4.420 ;
    END
  END d
  PIN g
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.570 4.105 -0.230 4.445 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.500 8.870 -0.200 ;
        RECT 0.030 -0.200 0.260 3.945 ;
        RECT 8.610 -0.200 8.840 3.945 ;
    END
  END s
  OBS
    LAYER li1 ;
      RECT -0.570 4.190 8.510 4.360 ;
      RECT 0.060 0.115 0.230 3.885 ;
      RECT 0.190 -0.935 8.680 -0.765 ;
      RECT 4.350 0.115 4.520 3.885 ;
      RECT 8.640 0.115 8.810 3.885 ;
  END
END mos_nfet_01v8_lvt

END LIBRARY
