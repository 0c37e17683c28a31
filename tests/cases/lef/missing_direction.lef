VERSION 5.7 ;
MACRO sample
  CLASS BLOCK ;
  FOREIGN sample ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 10.000 ;
  PIN RFIN
    USE ANALOG ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 4.000 1.000 6.000 ;
    END
  END RFIN
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 9.000 4.000 10.000 6.000 ;
    END
  END VSS
END sample
END LIBRARY
