VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mim_array
  CLASS BLOCK ;
  FOREIGN mim_array ;
  ORIGIN 0.200 0.200 ;
  SIZE 24.240 BY 28.700 ;
  SYMMETRY X Y ;
  PIN bot
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -0.200 -0.200 24.040 11.200 ;
        RECT -0.200 12.400 23.040 23.800 ;
        RECT 23.040 11.200 24.040 23.800 ;
    END
  END bot
  PIN top
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.075 0.075 10.925 25.000 ;
        RECT 0.075 25.000 22.765 28.500 ;
        RECT 11.915 0.075 22.765 25.000 ;
    END
  END top
END mim_array

END LIBRARY
