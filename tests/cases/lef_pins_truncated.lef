VERSION 5.7 ;
MACRO herdcm
  CLASS BLOCK ;
  FOREIGN herdcm ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.000 40.000 3.000 43.000 ;
    END
  END VDD
  PIN ATB
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 90.000 0.000 90.600 0.600 ;
    END
