# written by lacis from the cell's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO unitcap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN unitcap 0 0 ;
  SIZE 18.000 BY 14.400 ;
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 5.850 0.000 6.150 0.500 ;
    END
  END BOT
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 8.000 12.400 10.000 14.400 ;
    END
  END TOP
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 1.740 1.140 4.260 3.660 ;
    END
  END VSS
  OBS
    LAYER Metal4 ;
      RECT 5.850 0.500 6.150 5.445 ;
      RECT 5.850 5.445 7.540 5.745 ;
    LAYER Metal5 ;
      RECT 7.100 5.300 10.900 9.100 ;
      RECT 1.100 4.300 4.900 10.100 ;
      RECT 1.100 10.100 13.100 13.900 ;
      RECT 13.100 4.300 16.900 13.900 ;
      RECT 1.100 0.500 16.900 4.300 ;
    LAYER TopMetal1 ;
      RECT 7.740 5.940 10.260 8.460 ;
      RECT 1.740 3.660 4.260 10.740 ;
      RECT 1.740 10.740 13.740 13.260 ;
      RECT 13.740 3.660 16.260 13.260 ;
      RECT 4.260 1.140 16.260 3.660 ;
    LAYER TopMetal2 ;
      RECT 8.000 6.200 10.000 12.400 ;
  END
END unitcap

END LIBRARY
