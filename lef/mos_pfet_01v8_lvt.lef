VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_pfet_01v8_lvt
  CLASS BLOCK ;
  FOREIGN mos_pfet_01v8_lvt ;
  ORIGIN 0.570 1.235 ;
  SIZE 18.200 BY 5.740 ;
  SYMMETRY X Y ;
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.120 -0.995 17.330 -0.705 ;
    END
  END b
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.320 0.055 4.550 4.175 ;
        RECT 4.320 4.175 12.900 4.465 ;
        RECT 12.900 0.055 13.130 4.465 ;
    END
  END d
  PIN g
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.570 4.150 -0.230 4.490 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.500 17.450 -0.200 ;
        RECT 0.030 -0.200 0.260 3.945 ;
        RECT 8.610 -0.200 8.840 3.945 ;
        RECT 17.190 -0.200 17.420 3.945 ;
    END
  END s
  OBS
    LAYER li1 ;
      RECT -0.570 4.235 17.050 4.405 ;
      RECT 0.060 -0.935 17.390 -0.765 ;
      RECT 0.060 0.115 0.230 3.885 ;
      RECT 4.350 0.115 4.520 3.885 ;
      RECT 8.640 0.115 8.810 3.885 ;
      RECT 12.930 0.115 13.100 3.885 ;
      RECT 17.220 0.115 17.390 3.885 ;
  END
END mos_pfet_01v8_lvt

END LIBRARY
