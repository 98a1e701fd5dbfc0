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
  END ATB
  PIN OUTP
    DIRECTION OUTPUT ;
    PORT
      LAYER met4 ;
        RECT 99.000 10.000 100.000 11.000 ;
    END
  END OUTP
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 100.000 50.000 ;
  END
END herdcm
END LIBRARY
