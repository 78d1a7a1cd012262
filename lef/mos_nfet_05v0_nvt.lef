VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_nfet_05v0_nvt
  CLASS BLOCK ;
  FOREIGN mos_nfet_05v0_nvt ;
  ORIGIN 0.570 1.240 ;
  SIZE 3.335 BY 5.700 ;
  SYMMETRY X Y ;
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.245 -0.995 2.335 -0.705 ;
    END
  END b
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.320 0.055 2.550 4.420 ;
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
        RECT 0.000 -0.500 2.580 -0.200 ;
        RECT 0.030 -0.200 0.260 3.945 ;
    END
  END s
  OBS
    LAYER li1 ;
      RECT -0.570 4.190 2.135 4.360 ;
      RECT 0.060 0.115 0.230 3.885 ;
      RECT 0.105 -0.935 2.475 -0.765 ;
      RECT 2.350 0.115 2.520 3.885 ;
  END
END mos_nfet_05v0_nvt

END LIBRARY
