VERSION 5.7 ;
MACRO taulis
  CLASS BLOCK ;
  FOREIGN taulis ;
  ORIGIN 10.000 0.000 ;
  SIZE 20.000 BY 20.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -0.030 9.940 0.030 10.180 ;
    END
  END vdd
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -10.000 10.000 -9.000 10.400 ;
    END
  END inp
  PIN topp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 4.000 4.000 4.600 16.000 ;
    END
  END topp
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -2.000 0.000 -1.800 1.000 ;
    END
  END clk
  PIN busy
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.000 0.000 2.200 1.000 ;
    END
  END busy
  OBS
      LAYER met2 ;
        RECT -10.000 0.500 10.000 20.000 ;
        RECT -10.000 0.000 -2.400 0.500 ;
        RECT -1.400 0.000 10.000 0.500 ;
      LAYER met4 ;
        RECT -10.000 0.000 3.600 20.000 ;
        RECT 5.000 0.000 10.000 20.000 ;
      LAYER met5 ;
        RECT -10.000 0.000 10.000 20.000 ;
  END
END taulis
END LIBRARY
