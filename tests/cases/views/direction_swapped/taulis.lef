VERSION 5.7 ;
MACRO taulis
  CLASS BLOCK ;
  FOREIGN taulis ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 20.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 2.000 0.000 3.000 20.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 17.000 0.000 18.000 20.000 ;
    END
  END vss
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 10.000 1.000 10.400 ;
    END
  END inp
  PIN topp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.000 10.000 20.000 10.400 ;
    END
  END topp
  PIN botp0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.000 12.000 20.000 12.400 ;
    END
  END botp0
  PIN clk
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.000 0.000 8.200 1.000 ;
    END
  END clk
  PIN busy
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.000 0.000 12.200 1.000 ;
    END
  END busy
  PIN cal
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.000 0.000 14.200 1.000 ;
    END
  END cal
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 20.000 20.000 ;
  END
END taulis
END LIBRARY
