# written by lacis from the cell's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair 0 0 ;
  SIZE 21.960 BY 6.040 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 2.055 2.080 2.355 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 3.685 2.080 3.985 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.250 4.180 4.750 4.440 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.010 1.600 6.510 1.860 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 2.870 2.080 3.170 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 2.520 0.980 3.520 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 6.510 1.600 15.950 1.860 ;
      RECT 2.955 2.040 3.165 4.000 ;
      RECT 3.835 2.040 4.045 4.000 ;
      RECT 4.715 2.040 4.925 4.000 ;
      RECT 5.595 2.040 5.805 4.000 ;
      RECT 6.475 2.040 6.685 4.000 ;
      RECT 7.355 2.040 7.565 4.000 ;
      RECT 8.235 2.040 8.445 4.000 ;
      RECT 9.115 2.040 9.325 4.000 ;
      RECT 9.995 2.040 10.205 4.000 ;
      RECT 10.875 2.040 11.085 4.000 ;
      RECT 11.755 2.040 11.965 4.000 ;
      RECT 12.635 2.040 12.845 4.000 ;
      RECT 13.515 2.040 13.725 4.000 ;
      RECT 14.395 2.040 14.605 4.000 ;
      RECT 15.275 2.040 15.485 4.000 ;
      RECT 16.155 2.040 16.365 4.000 ;
      RECT 17.035 2.040 17.245 4.000 ;
      RECT 17.915 2.040 18.125 4.000 ;
      RECT 19.675 2.040 19.885 4.000 ;
      RECT 2.075 2.040 2.285 4.180 ;
      RECT 2.075 4.180 3.630 4.440 ;
      RECT 4.750 4.180 17.710 4.440 ;
      RECT 18.330 4.180 19.470 4.440 ;
      RECT 18.795 2.040 19.005 4.180 ;
      RECT 0.620 0.980 0.980 2.520 ;
      RECT 0.620 3.520 0.980 5.060 ;
      RECT 0.620 5.060 20.980 5.420 ;
      RECT 20.980 0.980 21.340 5.420 ;
      RECT 0.620 0.620 21.340 0.980 ;
    LAYER Metal2 ;
      RECT 2.080 2.055 20.380 2.355 ;
      RECT 2.080 2.870 20.380 3.170 ;
      RECT 2.080 3.685 20.380 3.985 ;
  END
END pair

END LIBRARY
