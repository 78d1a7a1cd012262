VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair
  CLASS BLOCK ;
  FOREIGN pair ;
  ORIGIN 0.000 0.200 ;
  SIZE 1.800 BY 1.800 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 1.000 0.400 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.000 1.000 1.400 ;
    END
  END b
  OBS
    LAYER met2 ;
      RECT 1.500 -0.200 1.800 1.600 ;
  END
END pair

END LIBRARY
