VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_nfet_03v3_nvt
  CLASS BLOCK ;
  FOREIGN mos_nfet_03v3_nvt ;
  ORIGIN 0.570 1.240 ;
  SIZE 3.425 BY 6.700 ;
  SYMMETRY X Y ;
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.290 -0.995 2.380 -0.705 ;
    END
  END b
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.220 0.195 1.450 5.420 ;
    END
  END d
  PIN g
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.570 5.105 -0.230 5.445 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.500 2.670 -0.200 ;
        RECT 0.030 -0.200 0.260 4.805 ;
        RECT 2.410 -0.200 2.640 4.805 ;
    END
  END s
  OBS
    LAYER li1 ;
      RECT -0.570 5.190 2.350 5.360 ;
      RECT 0.060 0.125 0.230 4.875 ;
      RECT 0.150 -0.935 2.520 -0.765 ;
      RECT 1.250 0.125 1.420 4.875 ;
      RECT 2.440 0.125 2.610 4.875 ;
  END
END mos_nfet_03v3_nvt

END LIBRARY
