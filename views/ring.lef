# written by lacis from the cell's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ring
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring 0 0 ;
  SIZE 25.920 BY 10.000 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.560 4.035 4.060 4.335 ;
      LAYER Metal2 ;
        RECT 3.560 4.035 4.060 4.335 ;
      LAYER Metal2 ;
        RECT 3.560 4.035 4.060 4.335 ;
      LAYER Metal2 ;
        RECT 3.560 4.035 4.060 4.335 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.560 5.665 4.060 5.965 ;
      LAYER Metal2 ;
        RECT 3.560 5.665 4.060 5.965 ;
      LAYER Metal2 ;
        RECT 3.560 5.665 4.060 5.965 ;
      LAYER Metal2 ;
        RECT 3.560 5.665 4.060 5.965 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.230 6.160 6.730 6.420 ;
      LAYER Metal1 ;
        RECT 6.230 6.160 6.730 6.420 ;
      LAYER Metal1 ;
        RECT 6.230 6.160 6.730 6.420 ;
      LAYER Metal1 ;
        RECT 6.230 6.160 6.730 6.420 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.990 3.580 8.490 3.840 ;
      LAYER Metal1 ;
        RECT 7.990 3.580 8.490 3.840 ;
      LAYER Metal1 ;
        RECT 7.990 3.580 8.490 3.840 ;
      LAYER Metal1 ;
        RECT 7.990 3.580 8.490 3.840 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.560 4.850 4.060 5.150 ;
      LAYER Metal2 ;
        RECT 3.560 4.850 4.060 5.150 ;
      LAYER Metal2 ;
        RECT 3.560 4.850 4.060 5.150 ;
      LAYER Metal2 ;
        RECT 3.560 4.850 4.060 5.150 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.600 4.500 2.960 5.500 ;
      LAYER Metal1 ;
        RECT 2.600 4.500 2.960 5.500 ;
      LAYER Metal1 ;
        RECT 2.600 4.500 2.960 5.500 ;
      LAYER Metal1 ;
        RECT 2.600 4.500 2.960 5.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 4.500 0.980 5.500 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 8.490 3.580 17.930 3.840 ;
      RECT 4.935 4.020 5.145 5.980 ;
      RECT 5.815 4.020 6.025 5.980 ;
      RECT 6.695 4.020 6.905 5.980 ;
      RECT 7.575 4.020 7.785 5.980 ;
      RECT 8.455 4.020 8.665 5.980 ;
      RECT 9.335 4.020 9.545 5.980 ;
      RECT 10.215 4.020 10.425 5.980 ;
      RECT 11.095 4.020 11.305 5.980 ;
      RECT 11.975 4.020 12.185 5.980 ;
      RECT 12.855 4.020 13.065 5.980 ;
      RECT 13.735 4.020 13.945 5.980 ;
      RECT 14.615 4.020 14.825 5.980 ;
      RECT 15.495 4.020 15.705 5.980 ;
      RECT 16.375 4.020 16.585 5.980 ;
      RECT 17.255 4.020 17.465 5.980 ;
      RECT 18.135 4.020 18.345 5.980 ;
      RECT 19.015 4.020 19.225 5.980 ;
      RECT 19.895 4.020 20.105 5.980 ;
      RECT 21.655 4.020 21.865 5.980 ;
      RECT 4.055 4.020 4.265 6.160 ;
      RECT 4.055 6.160 5.610 6.420 ;
      RECT 6.730 6.160 19.690 6.420 ;
      RECT 20.310 6.160 21.450 6.420 ;
      RECT 20.775 4.020 20.985 6.160 ;
      RECT 2.600 2.960 2.960 4.500 ;
      RECT 2.600 5.500 2.960 7.040 ;
      RECT 2.600 7.040 22.960 7.400 ;
      RECT 22.960 2.960 23.320 7.400 ;
      RECT 2.600 2.600 23.320 2.960 ;
      RECT 0.620 0.980 0.980 4.500 ;
      RECT 0.620 5.500 0.980 9.020 ;
      RECT 0.620 9.020 24.940 9.380 ;
      RECT 24.940 0.980 25.300 9.380 ;
      RECT 0.620 0.620 25.300 0.980 ;
    LAYER Metal2 ;
      RECT 4.060 4.035 22.360 4.335 ;
      RECT 4.060 4.850 22.360 5.150 ;
      RECT 4.060 5.665 22.360 5.965 ;
  END
END ring

END LIBRARY
