# written by lacis from the cell's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror 0 0 ;
  SIZE 26.440 BY 6.040 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 3.685 2.080 3.985 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 2.055 2.080 2.355 ;
    END
  END OUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 2.520 0.980 3.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.455 2.040 3.665 4.000 ;
      RECT 4.835 2.040 5.045 4.000 ;
      RECT 6.215 2.040 6.425 4.000 ;
      RECT 7.595 2.040 7.805 4.000 ;
      RECT 10.355 2.040 10.565 4.000 ;
      RECT 11.735 2.040 11.945 4.000 ;
      RECT 13.115 2.040 13.325 4.000 ;
      RECT 14.495 2.040 14.705 4.000 ;
      RECT 15.875 2.040 16.085 4.000 ;
      RECT 17.255 2.040 17.465 4.000 ;
      RECT 18.635 2.040 18.845 4.000 ;
      RECT 20.015 2.040 20.225 4.000 ;
      RECT 21.395 2.040 21.605 4.000 ;
      RECT 24.155 2.040 24.365 4.000 ;
      RECT 2.075 2.040 2.285 4.440 ;
      RECT 2.285 4.180 4.380 4.440 ;
      RECT 5.500 4.180 20.940 4.440 ;
      RECT 8.975 2.040 9.185 4.180 ;
      RECT 22.060 4.180 23.700 4.440 ;
      RECT 22.775 2.040 22.985 4.180 ;
      RECT 0.620 0.980 0.980 2.520 ;
      RECT 0.620 3.520 0.980 5.060 ;
      RECT 0.620 5.060 25.460 5.420 ;
      RECT 25.460 0.980 25.820 5.420 ;
      RECT 0.620 0.620 25.820 0.980 ;
    LAYER Metal2 ;
      RECT 2.080 2.055 24.860 2.355 ;
      RECT 0.600 2.870 24.860 3.170 ;
      RECT 2.080 3.685 24.860 3.985 ;
  END
END mirror

END LIBRARY
