VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
LAYER met3
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
END met3
MACRO other
  SIZE 5.000 BY 5.000 ;
  PIN in
    DIRECTION OUTPUT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END in
END other
# ORIGIN 1 2 shifts every shape onto the outline from (0, 0) to (40, 20)
MACRO lysbuf
  CLASS BLOCK ;
  FOREIGN lysbuf ;
  ORIGIN 1.000 2.000 ;
  SIZE 40.000 BY 20.000 ;
  PIN in
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 7.500000 ;
    PORT
      LAYER met3 ;
        RECT -1.000 9.000 0.000 11.500 ;
    END
  END in
  PIN en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT MASK 1 10.000 16.000 12.000 18.000 ;
    END
  END en
  PIN pad
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 37.000 3.000 39.000 5.000 ;
    END
  END pad
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 10.000 8.000 12.000 10.000 ;
      LAYER met3 ;
        POLYGON 4.000 -2.000 8.000 -2.000
          8.000 0.000 4.000 0.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 19.000 7.000 21.000 9.000 ;
    END
  END vss
  OBS
    LAYER met1 ;
      RECT -1.000 -2.000 39.000 18.000 ;
  END
END lysbuf
END LIBRARY
