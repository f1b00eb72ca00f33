VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO other
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 10.000 ;
  PIN a
    DIRECTION INPUT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END a
END other
MACRO pinstack
  CLASS BLOCK ;
  FOREIGN pinstack ;
  ORIGIN 50.000 20.000 ;
  SIZE 300.000 BY 100.000 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 100.000 -20.000 104.000 0.000 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 140.000 -20.000 144.000 0.000 ;
    END
  END inn
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 79.199997 LAYER met5 ;
    PORT
      LAYER met5 ;
        RECT 150.000 60.000 156.000 80.000 ;
    END
  END outn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met5 ;
        RECT 90.000 60.000 96.000 80.000 ;
    END
  END outp
  PIN iref
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 230.000 10.000 250.000 11.000 ;
    END
  END iref
  PIN trim0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 230.000 25.000 250.000 26.000 ;
    END
  END trim0
  PIN trim1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 230.000 40.000 250.000 41.000 ;
    END
  END trim1
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met5 ;
        RECT -50.000 -20.000 -45.000 80.000 ;
    END
    PORT
      LAYER met5 ;
        RECT 245.000 -10.000 250.000 80.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met5 ;
        RECT -42.000 -15.000 -37.000 80.000 ;
    END
    PORT
      LAYER met5 ;
        RECT 237.000 -10.000 242.000 80.000 ;
    END
  END vss
  OBS
      LAYER met4 ;
        RECT -50.000 -20.000 250.000 80.000 ;
  END
END pinstack
END LIBRARY
