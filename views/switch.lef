# written by lacis from the cell's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO switch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN switch 0 0 ;
  SIZE 11.620 BY 11.690 ;
  PIN CK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.080 4.700 9.380 5.200 ;
    END
  END CK
  PIN CKB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.770 4.700 6.070 5.200 ;
    END
  END CKB
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.300 4.700 2.600 5.200 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.240 4.700 9.540 5.200 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.240 8.170 1.600 9.170 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.240 2.010 1.600 3.010 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.085 1.600 9.155 1.860 ;
      RECT 2.695 2.040 2.905 2.980 ;
      RECT 3.525 2.040 3.735 2.980 ;
      RECT 4.355 2.040 4.565 2.980 ;
      RECT 5.185 2.040 5.395 2.980 ;
      RECT 6.015 2.040 6.225 2.980 ;
      RECT 6.845 2.040 7.055 2.980 ;
      RECT 7.675 2.040 7.885 2.980 ;
      RECT 8.505 2.040 8.715 2.980 ;
      RECT 9.335 2.040 9.545 2.980 ;
      RECT 3.915 3.160 9.580 3.420 ;
      RECT 1.240 0.980 1.600 2.010 ;
      RECT 1.240 3.010 1.600 4.040 ;
      RECT 1.240 4.040 10.640 4.400 ;
      RECT 10.640 0.980 11.000 4.400 ;
      RECT 1.240 0.620 11.000 0.980 ;
      RECT 3.060 7.250 9.580 7.510 ;
      RECT 2.695 7.690 2.905 9.650 ;
      RECT 3.475 7.690 3.685 9.650 ;
      RECT 4.255 7.690 4.465 9.650 ;
      RECT 5.035 7.690 5.245 9.650 ;
      RECT 5.815 7.690 6.025 9.650 ;
      RECT 6.595 7.690 6.805 9.650 ;
      RECT 7.375 7.690 7.585 9.650 ;
      RECT 8.155 7.690 8.365 9.650 ;
      RECT 8.935 7.690 9.145 9.650 ;
      RECT 3.840 9.830 8.000 10.090 ;
      RECT 1.240 6.630 1.600 8.170 ;
      RECT 1.240 9.170 1.600 10.710 ;
      RECT 1.240 10.710 10.640 11.070 ;
      RECT 10.640 6.630 11.000 11.070 ;
      RECT 1.240 6.270 11.000 6.630 ;
    LAYER Metal2 ;
      RECT 5.570 1.625 6.270 1.835 ;
      RECT 2.200 2.055 10.040 2.355 ;
      RECT 2.200 2.665 10.040 2.965 ;
      RECT 9.080 3.395 9.380 4.700 ;
      RECT 8.880 3.185 9.580 3.395 ;
      RECT 8.880 7.275 9.580 7.485 ;
      RECT 9.080 5.200 9.380 7.275 ;
      RECT 2.200 7.705 9.640 8.005 ;
      RECT 2.200 9.335 9.640 9.635 ;
      RECT 5.570 9.855 6.270 10.065 ;
    LAYER Metal3 ;
      RECT 2.300 2.055 2.600 4.700 ;
      RECT 5.770 1.625 6.070 4.700 ;
      RECT 9.240 2.665 9.540 4.700 ;
      RECT 2.300 5.200 2.600 8.005 ;
      RECT 9.240 5.200 9.540 9.635 ;
      RECT 5.770 5.200 6.070 10.065 ;
  END
END switch

END LIBRARY
