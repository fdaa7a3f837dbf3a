# written by lacis from the cell's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO comparator
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN comparator 0 0 ;
  SIZE 30.660 BY 53.770 ;
  PIN CLK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.980 6.360 7.280 6.860 ;
    END
  END CLK
  PIN EN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.980 6.360 28.280 6.860 ;
    END
  END EN
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 9.930 7.360 10.430 7.660 ;
    END
  END OUTN
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.230 7.360 20.730 7.660 ;
    END
  END OUTP
  PIN VALID
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 26.380 6.360 26.680 6.860 ;
    END
  END VALID
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 37.490 0.980 38.490 ;
    END
  END VDD
  PIN VINN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 16.130 35.970 17.130 36.270 ;
    END
  END VINN
  PIN VINP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 13.530 35.970 14.530 36.270 ;
    END
  END VINP
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 14.055 0.980 15.055 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 15.225 2.040 15.435 4.000 ;
      RECT 0.620 5.060 29.680 5.420 ;
      RECT 0.620 0.620 30.040 0.980 ;
      RECT 2.400 12.480 28.000 12.740 ;
      RECT 0.620 20.950 29.680 21.310 ;
      RECT 0.620 7.800 30.040 8.160 ;
      RECT 0.620 10.920 29.680 11.220 ;
      RECT 12.795 24.330 13.005 27.990 ;
      RECT 13.625 24.330 13.835 27.990 ;
      RECT 16.825 24.330 17.035 27.990 ;
      RECT 17.655 24.330 17.865 27.990 ;
      RECT 15.225 30.770 15.435 34.430 ;
      RECT 15.225 36.510 15.435 40.170 ;
      RECT 15.225 42.250 15.435 45.910 ;
      RECT 4.490 46.170 19.520 46.430 ;
      RECT 0.620 23.190 0.980 37.490 ;
      RECT 0.620 52.790 30.040 53.150 ;
      RECT 29.680 23.190 30.040 52.790 ;
      RECT 0.620 22.830 30.040 23.190 ;
      RECT 19.780 46.170 26.170 46.430 ;
      RECT 18.355 47.990 18.565 52.790 ;
      RECT 20.735 47.990 20.945 52.790 ;
      RECT 23.115 47.990 23.325 52.790 ;
      RECT 25.495 47.990 25.705 52.790 ;
      RECT 19.520 46.160 19.780 47.730 ;
      RECT 19.780 47.470 27.875 47.730 ;
      RECT 27.875 47.470 28.085 51.650 ;
      RECT 15.980 34.690 19.030 34.950 ;
      RECT 15.980 35.990 19.030 36.250 ;
      RECT 17.605 30.770 17.815 34.430 ;
      RECT 17.605 36.510 17.815 40.170 ;
      RECT 19.985 36.510 20.195 40.170 ;
      RECT 22.365 36.510 22.575 40.170 ;
      RECT 21.150 40.430 24.745 40.690 ;
      RECT 24.745 36.510 24.955 40.690 ;
      RECT 19.985 30.770 20.195 34.430 ;
      RECT 17.605 42.250 17.815 45.910 ;
      RECT 19.985 42.250 20.195 45.910 ;
      RECT 22.365 42.250 22.575 45.910 ;
      RECT 24.745 42.250 24.955 45.910 ;
      RECT 27.125 42.250 27.335 45.910 ;
      RECT 22.365 30.770 22.575 34.430 ;
      RECT 24.745 30.250 24.955 34.430 ;
      RECT 21.150 30.250 24.745 30.510 ;
      RECT 0.620 38.490 0.980 52.790 ;
      RECT 5.910 47.990 6.120 52.790 ;
      RECT 5.705 36.510 5.915 40.690 ;
      RECT 5.915 40.430 9.510 40.690 ;
      RECT 11.630 35.990 14.680 36.250 ;
      RECT 3.325 42.250 3.535 45.910 ;
      RECT 5.705 42.250 5.915 45.910 ;
      RECT 8.085 42.250 8.295 45.910 ;
      RECT 10.465 42.250 10.675 45.910 ;
      RECT 12.845 42.250 13.055 45.910 ;
      RECT 10.465 30.770 10.675 34.430 ;
      RECT 8.085 36.510 8.295 40.170 ;
      RECT 10.465 36.510 10.675 40.170 ;
      RECT 12.845 36.510 13.055 40.170 ;
      RECT 12.845 30.770 13.055 34.430 ;
      RECT 5.915 30.250 9.510 30.510 ;
      RECT 5.705 30.250 5.915 34.430 ;
      RECT 6.300 47.305 6.560 47.730 ;
      RECT 6.740 47.990 6.950 51.650 ;
      RECT 11.630 34.690 14.680 34.950 ;
      RECT 8.085 30.770 8.295 34.430 ;
      RECT 13.665 0.980 13.875 4.000 ;
      RECT 0.620 0.980 0.980 5.060 ;
      RECT 7.415 0.980 7.625 4.000 ;
      RECT 8.635 0.980 8.845 4.000 ;
      RECT 10.545 0.980 10.755 4.000 ;
      RECT 0.620 8.160 0.980 10.920 ;
      RECT 7.440 9.250 7.650 10.920 ;
      RECT 8.610 9.250 8.820 10.920 ;
      RECT 12.155 9.220 12.365 10.920 ;
      RECT 12.965 9.220 13.175 10.920 ;
      RECT 14.625 9.220 14.835 10.920 ;
      RECT 7.535 11.220 7.745 12.270 ;
      RECT 0.620 11.220 0.980 14.055 ;
      RECT 0.620 15.055 0.980 20.950 ;
      RECT 12.105 0.980 12.315 4.000 ;
      RECT 13.355 8.615 13.615 9.040 ;
      RECT 14.185 8.615 14.445 9.040 ;
      RECT 6.610 9.230 6.820 9.680 ;
      RECT 9.440 9.230 9.650 9.680 ;
      RECT 10.495 9.220 10.705 10.160 ;
      RECT 11.325 9.220 11.535 10.160 ;
      RECT 13.795 9.220 14.005 10.160 ;
      RECT 11.325 3.060 11.535 4.000 ;
      RECT 12.355 13.930 13.445 14.190 ;
      RECT 12.770 13.765 13.030 13.930 ;
      RECT 11.965 14.370 12.175 15.310 ;
      RECT 12.795 14.370 13.005 15.310 ;
      RECT 13.625 14.370 13.835 15.310 ;
      RECT 12.795 17.930 13.005 19.890 ;
      RECT 13.625 17.930 13.835 19.890 ;
      RECT 13.160 20.070 13.445 20.330 ;
      RECT 12.900 20.070 13.160 20.495 ;
      RECT 14.445 2.040 14.655 4.000 ;
      RECT 12.900 23.645 13.160 24.070 ;
      RECT 13.160 23.810 13.445 24.070 ;
      RECT 6.635 3.060 6.845 4.000 ;
      RECT 7.000 4.180 7.260 4.605 ;
      RECT 9.000 4.180 9.260 4.605 ;
      RECT 10.900 4.180 11.170 4.440 ;
      RECT 10.900 4.440 11.160 4.605 ;
      RECT 11.700 4.440 11.960 4.605 ;
      RECT 11.690 4.180 11.960 4.440 ;
      RECT 14.030 4.180 14.290 4.605 ;
      RECT 14.810 4.180 15.070 4.605 ;
      RECT 9.415 3.060 9.625 4.000 ;
      RECT 7.000 8.615 7.260 9.040 ;
      RECT 9.000 8.615 9.260 9.040 ;
      RECT 10.885 8.780 11.160 9.040 ;
      RECT 10.900 8.615 11.160 8.780 ;
      RECT 11.700 8.615 11.960 8.780 ;
      RECT 11.700 8.780 11.975 9.040 ;
      RECT 21.815 0.980 22.025 4.000 ;
      RECT 29.680 8.160 30.040 21.310 ;
      RECT 23.035 0.980 23.245 4.000 ;
      RECT 25.335 0.980 25.545 4.000 ;
      RECT 27.635 0.980 27.845 3.970 ;
      RECT 16.785 0.980 16.995 4.000 ;
      RECT 29.680 0.980 30.040 5.420 ;
      RECT 18.295 9.220 18.505 10.920 ;
      RECT 21.840 9.250 22.050 10.920 ;
      RECT 23.010 9.250 23.220 10.920 ;
      RECT 25.310 9.250 25.520 10.920 ;
      RECT 18.345 0.980 18.555 4.000 ;
      RECT 28.000 12.480 28.260 12.905 ;
      RECT 19.905 0.980 20.115 4.000 ;
      RECT 21.400 8.615 21.660 9.040 ;
      RECT 23.400 8.615 23.660 9.040 ;
      RECT 25.700 8.615 25.960 9.040 ;
      RECT 16.370 4.180 16.630 4.605 ;
      RECT 18.700 4.180 18.970 4.440 ;
      RECT 18.700 4.440 18.960 4.605 ;
      RECT 21.010 9.230 21.220 9.680 ;
      RECT 23.840 9.230 24.050 9.680 ;
      RECT 26.140 9.230 26.350 9.680 ;
      RECT 19.500 4.440 19.760 4.605 ;
      RECT 19.490 4.180 19.760 4.440 ;
      RECT 21.400 4.180 21.660 4.605 ;
      RECT 23.400 4.180 23.660 4.605 ;
      RECT 15.825 9.220 16.035 10.160 ;
      RECT 16.655 9.220 16.865 10.160 ;
      RECT 17.485 9.220 17.695 10.160 ;
      RECT 19.125 9.220 19.335 10.160 ;
      RECT 19.955 9.220 20.165 10.160 ;
      RECT 22.915 11.840 23.125 12.290 ;
      RECT 25.700 4.180 25.960 4.605 ;
      RECT 28.000 4.180 28.260 4.605 ;
      RECT 17.215 13.930 18.305 14.190 ;
      RECT 17.630 13.765 17.890 13.930 ;
      RECT 28.415 3.540 28.625 3.990 ;
      RECT 16.005 2.040 16.215 4.000 ;
      RECT 19.125 3.060 19.335 4.000 ;
      RECT 16.825 14.370 17.035 15.310 ;
      RECT 17.655 14.370 17.865 15.310 ;
      RECT 18.485 14.370 18.695 15.310 ;
      RECT 21.035 3.060 21.245 4.000 ;
      RECT 23.815 3.060 24.025 4.000 ;
      RECT 16.825 17.930 17.035 19.890 ;
      RECT 17.655 17.930 17.865 19.890 ;
      RECT 26.115 3.060 26.325 4.000 ;
      RECT 17.500 20.070 17.760 20.495 ;
      RECT 17.215 20.070 17.500 20.330 ;
      RECT 15.590 4.180 15.850 4.605 ;
      RECT 16.215 8.615 16.475 9.040 ;
      RECT 17.215 23.810 17.500 24.070 ;
      RECT 17.500 23.645 17.760 24.070 ;
      RECT 17.045 8.615 17.305 9.040 ;
      RECT 18.685 8.780 18.960 9.040 ;
      RECT 18.700 8.615 18.960 8.780 ;
      RECT 19.500 8.615 19.760 8.780 ;
      RECT 19.500 8.780 19.775 9.040 ;
    LAYER Metal2 ;
      RECT 13.170 2.870 17.490 3.170 ;
      RECT 11.680 7.360 20.230 7.660 ;
      RECT 7.040 11.990 28.980 12.290 ;
      RECT 6.280 13.760 17.570 14.060 ;
      RECT 12.180 16.170 15.480 16.470 ;
      RECT 13.220 20.200 15.480 20.500 ;
      RECT 14.880 23.640 17.440 23.940 ;
      RECT 15.180 29.530 16.180 29.830 ;
      RECT 5.210 34.115 25.450 34.415 ;
      RECT 14.680 35.320 15.980 35.620 ;
      RECT 5.210 39.855 25.450 40.155 ;
      RECT 2.830 42.265 27.830 42.565 ;
      RECT 2.830 45.595 27.830 45.895 ;
      RECT 16.180 29.530 16.480 30.785 ;
      RECT 15.980 35.010 16.280 35.620 ;
      RECT 15.940 34.630 16.320 35.010 ;
      RECT 15.940 35.930 16.320 36.310 ;
      RECT 17.460 36.525 18.480 36.825 ;
      RECT 16.330 27.675 18.610 27.975 ;
      RECT 16.180 30.785 17.960 31.085 ;
      RECT 15.480 28.930 18.480 29.230 ;
      RECT 17.860 49.670 29.080 49.970 ;
      RECT 14.380 35.320 14.680 35.930 ;
      RECT 12.180 28.930 14.880 29.230 ;
      RECT 12.050 27.675 14.330 27.975 ;
      RECT 14.180 29.530 14.580 29.830 ;
      RECT 12.180 36.525 13.200 36.825 ;
      RECT 12.700 30.785 14.180 31.085 ;
      RECT 14.180 29.830 14.480 31.085 ;
      RECT 14.340 34.630 14.720 35.010 ;
      RECT 14.340 35.930 14.720 36.310 ;
      RECT 6.240 47.260 6.620 47.640 ;
      RECT 5.415 49.670 7.445 49.970 ;
      RECT 14.880 28.930 15.180 29.830 ;
      RECT 12.840 20.500 13.220 20.540 ;
      RECT 12.840 20.160 13.220 20.500 ;
      RECT 8.940 4.270 9.320 4.650 ;
      RECT 0.610 22.820 0.990 23.200 ;
      RECT 13.220 23.640 14.580 23.940 ;
      RECT 12.840 23.600 13.220 23.980 ;
      RECT 14.880 23.040 15.180 23.640 ;
      RECT 13.580 23.040 14.880 23.340 ;
      RECT 10.840 4.270 11.220 4.650 ;
      RECT 12.050 24.345 14.330 24.645 ;
      RECT 11.640 4.270 12.020 4.650 ;
      RECT 13.970 4.270 14.350 4.650 ;
      RECT 14.750 4.270 15.130 4.650 ;
      RECT 0.610 5.050 0.990 5.430 ;
      RECT 6.240 3.380 7.670 3.680 ;
      RECT 6.940 8.570 7.320 8.950 ;
      RECT 8.940 8.570 9.320 8.950 ;
      RECT 10.840 8.570 11.220 8.950 ;
      RECT 11.640 8.570 12.020 8.950 ;
      RECT 13.295 8.570 13.675 8.950 ;
      RECT 14.125 8.570 14.505 8.950 ;
      RECT 6.215 9.230 7.695 9.530 ;
      RECT 8.565 9.230 9.980 9.530 ;
      RECT 10.280 9.540 12.410 9.840 ;
      RECT 12.920 9.540 15.030 9.840 ;
      RECT 8.590 3.380 9.980 3.680 ;
      RECT 12.710 13.720 13.090 13.760 ;
      RECT 12.710 14.060 13.090 14.100 ;
      RECT 10.280 3.380 12.580 3.680 ;
      RECT 11.470 14.385 12.480 14.685 ;
      RECT 13.625 14.385 14.330 14.685 ;
      RECT 0.600 14.995 13.150 15.295 ;
      RECT 12.180 16.770 15.180 17.070 ;
      RECT 6.940 4.270 7.320 4.650 ;
      RECT 12.300 17.945 14.330 18.245 ;
      RECT 0.600 19.575 14.330 19.875 ;
      RECT 13.580 20.800 15.180 21.100 ;
      RECT 16.080 20.200 17.440 20.500 ;
      RECT 17.440 20.160 17.820 20.540 ;
      RECT 16.985 8.570 17.365 8.950 ;
      RECT 18.640 8.570 19.020 8.950 ;
      RECT 15.480 20.200 15.780 21.100 ;
      RECT 15.780 20.800 17.080 21.100 ;
      RECT 19.440 8.570 19.820 8.950 ;
      RECT 21.340 8.570 21.720 8.950 ;
      RECT 23.340 8.570 23.720 8.950 ;
      RECT 29.670 22.820 30.050 23.200 ;
      RECT 15.480 23.040 17.080 23.340 ;
      RECT 25.640 8.570 26.020 8.950 ;
      RECT 19.440 4.270 19.820 4.650 ;
      RECT 21.340 4.270 21.720 4.650 ;
      RECT 20.680 9.230 22.095 9.530 ;
      RECT 22.965 9.230 24.445 9.530 ;
      RECT 17.440 23.600 17.820 23.980 ;
      RECT 25.265 9.230 26.745 9.530 ;
      RECT 16.330 24.345 18.610 24.645 ;
      RECT 15.630 9.235 17.880 9.535 ;
      RECT 23.340 4.270 23.720 4.650 ;
      RECT 25.640 4.270 26.020 4.650 ;
      RECT 18.250 9.540 20.380 9.840 ;
      RECT 15.630 9.845 17.740 10.145 ;
      RECT 27.940 4.270 28.320 4.650 ;
      RECT 27.940 12.570 28.320 12.950 ;
      RECT 20.680 3.380 22.070 3.680 ;
      RECT 29.670 5.050 30.050 5.430 ;
      RECT 22.990 3.380 24.420 3.680 ;
      RECT 17.950 13.760 24.380 14.060 ;
      RECT 17.570 13.720 17.950 14.100 ;
      RECT 25.290 3.380 26.720 3.680 ;
      RECT 27.590 3.690 29.220 3.990 ;
      RECT 16.330 14.385 17.035 14.685 ;
      RECT 18.180 14.385 19.190 14.685 ;
      RECT 18.080 3.380 20.380 3.680 ;
      RECT 17.510 14.995 30.060 15.295 ;
      RECT 16.080 16.170 18.480 16.470 ;
      RECT 15.530 4.270 15.910 4.650 ;
      RECT 15.480 16.170 15.780 17.070 ;
      RECT 15.780 16.770 18.480 17.070 ;
      RECT 16.310 4.270 16.690 4.650 ;
      RECT 18.640 4.270 19.020 4.650 ;
      RECT 16.330 17.945 18.360 18.245 ;
      RECT 16.155 8.570 16.535 8.950 ;
      RECT 16.330 19.575 30.060 19.875 ;
    LAYER Metal3 ;
      RECT 13.580 23.380 13.880 27.635 ;
      RECT 16.780 23.380 17.080 27.635 ;
      RECT 14.680 35.320 15.980 35.620 ;
      RECT 12.180 24.685 12.480 28.890 ;
      RECT 18.180 24.685 18.480 28.890 ;
      RECT 24.080 14.100 24.380 47.600 ;
      RECT 6.280 14.100 6.580 47.260 ;
      RECT 28.680 12.330 28.980 49.630 ;
      RECT 16.740 27.635 17.120 28.015 ;
      RECT 18.140 36.485 18.520 36.865 ;
      RECT 18.180 29.270 18.480 36.485 ;
      RECT 18.140 28.890 18.520 29.270 ;
      RECT 15.440 28.890 15.820 29.270 ;
      RECT 20.640 42.225 21.020 42.605 ;
      RECT 20.680 40.195 20.980 42.225 ;
      RECT 20.640 39.815 21.020 40.195 ;
      RECT 20.680 34.455 20.980 39.815 ;
      RECT 20.640 34.075 21.020 34.455 ;
      RECT 15.940 35.930 16.320 36.310 ;
      RECT 15.980 35.320 16.280 35.930 ;
      RECT 28.640 49.630 29.020 50.010 ;
      RECT 16.780 28.015 17.080 30.380 ;
      RECT 9.640 42.225 10.020 42.605 ;
      RECT 9.680 40.195 9.980 42.225 ;
      RECT 9.640 39.815 10.020 40.195 ;
      RECT 9.680 34.455 9.980 39.815 ;
      RECT 9.640 34.075 10.020 34.455 ;
      RECT 14.340 34.630 14.720 35.010 ;
      RECT 12.140 36.485 12.520 36.865 ;
      RECT 12.180 29.270 12.480 36.485 ;
      RECT 12.140 28.890 12.520 29.270 ;
      RECT 14.340 35.930 14.720 36.310 ;
      RECT 13.580 28.015 13.880 30.380 ;
      RECT 6.240 47.260 6.620 47.640 ;
      RECT 13.540 27.635 13.920 28.015 ;
      RECT 7.040 49.630 7.420 50.010 ;
      RECT 7.080 45.935 7.380 49.630 ;
      RECT 7.040 45.555 7.420 45.935 ;
      RECT 14.380 35.010 14.680 35.620 ;
      RECT 14.240 29.490 14.620 29.870 ;
      RECT 14.840 16.730 15.220 17.110 ;
      RECT 14.840 20.760 15.220 21.140 ;
      RECT 0.610 22.820 0.990 23.200 ;
      RECT 0.650 5.430 0.950 22.820 ;
      RECT 0.610 5.050 0.990 5.430 ;
      RECT 14.240 23.600 14.620 23.980 ;
      RECT 13.430 3.210 13.730 5.260 ;
      RECT 13.390 2.830 13.770 3.210 ;
      RECT 6.980 4.650 7.280 6.360 ;
      RECT 6.940 4.270 7.320 4.650 ;
      RECT 14.010 4.650 14.310 6.460 ;
      RECT 13.540 23.000 13.920 23.380 ;
      RECT 13.580 21.140 13.880 23.000 ;
      RECT 13.540 20.760 13.920 21.140 ;
      RECT 13.580 18.285 13.880 20.760 ;
      RECT 13.540 17.905 13.920 18.285 ;
      RECT 13.580 14.725 13.880 17.905 ;
      RECT 13.540 14.345 13.920 14.725 ;
      RECT 13.580 13.110 13.880 14.345 ;
      RECT 13.970 4.270 14.350 4.650 ;
      RECT 14.750 7.320 15.130 7.700 ;
      RECT 14.790 4.650 15.090 7.320 ;
      RECT 14.750 4.270 15.130 4.650 ;
      RECT 6.940 8.570 7.320 8.950 ;
      RECT 6.980 6.860 7.280 8.570 ;
      RECT 10.840 8.570 11.220 8.950 ;
      RECT 10.880 4.650 11.180 8.570 ;
      RECT 10.840 4.270 11.220 4.650 ;
      RECT 11.640 8.570 12.020 8.950 ;
      RECT 11.680 7.700 11.980 8.570 ;
      RECT 11.640 7.320 12.020 7.700 ;
      RECT 11.680 4.650 11.980 7.320 ;
      RECT 12.140 24.305 12.520 24.685 ;
      RECT 12.180 17.110 12.480 24.305 ;
      RECT 12.140 16.730 12.520 17.110 ;
      RECT 11.640 4.270 12.020 4.650 ;
      RECT 13.295 8.570 13.675 8.950 ;
      RECT 13.335 6.160 13.635 8.570 ;
      RECT 14.125 8.570 14.505 8.950 ;
      RECT 14.165 7.700 14.465 8.570 ;
      RECT 14.125 7.320 14.505 7.700 ;
      RECT 12.780 4.960 13.080 9.535 ;
      RECT 9.640 9.190 10.020 9.570 ;
      RECT 9.680 3.720 9.980 9.190 ;
      RECT 9.640 3.340 10.020 3.720 ;
      RECT 10.240 9.500 10.620 9.880 ;
      RECT 10.280 3.720 10.580 9.500 ;
      RECT 10.240 3.340 10.620 3.720 ;
      RECT 14.680 9.500 15.060 9.880 ;
      RECT 14.720 7.960 15.020 9.500 ;
      RECT 8.980 8.950 9.280 13.410 ;
      RECT 8.940 8.570 9.320 8.950 ;
      RECT 6.240 13.720 6.620 14.100 ;
      RECT 6.280 9.570 6.580 13.720 ;
      RECT 6.240 9.190 6.620 9.570 ;
      RECT 6.280 3.720 6.580 9.190 ;
      RECT 6.240 3.340 6.620 3.720 ;
      RECT 8.980 4.650 9.280 8.570 ;
      RECT 8.940 4.270 9.320 4.650 ;
      RECT 12.140 16.130 12.520 16.510 ;
      RECT 12.180 14.725 12.480 16.130 ;
      RECT 12.140 14.345 12.520 14.725 ;
      RECT 15.440 23.000 15.820 23.380 ;
      RECT 23.380 4.650 23.680 8.570 ;
      RECT 23.340 4.270 23.720 4.650 ;
      RECT 25.640 8.570 26.020 8.950 ;
      RECT 25.680 4.650 25.980 8.570 ;
      RECT 25.640 4.270 26.020 4.650 ;
      RECT 15.570 4.650 15.870 7.660 ;
      RECT 15.530 4.270 15.910 4.650 ;
      RECT 26.380 3.720 26.680 6.360 ;
      RECT 26.340 3.340 26.720 3.720 ;
      RECT 20.640 9.190 21.020 9.570 ;
      RECT 20.680 3.720 20.980 9.190 ;
      RECT 20.640 3.340 21.020 3.720 ;
      RECT 24.040 9.190 24.420 9.570 ;
      RECT 24.080 3.720 24.380 9.190 ;
      RECT 24.040 3.340 24.420 3.720 ;
      RECT 26.340 9.190 26.720 9.570 ;
      RECT 26.380 6.860 26.680 9.190 ;
      RECT 16.740 23.000 17.120 23.380 ;
      RECT 16.780 21.140 17.080 23.000 ;
      RECT 16.740 20.760 17.120 21.140 ;
      RECT 16.780 18.285 17.080 20.760 ;
      RECT 16.740 17.905 17.120 18.285 ;
      RECT 16.780 14.725 17.080 17.905 ;
      RECT 16.740 14.345 17.120 14.725 ;
      RECT 16.780 13.110 17.080 14.345 ;
      RECT 17.540 9.195 17.920 9.575 ;
      RECT 17.580 4.960 17.880 9.195 ;
      RECT 27.980 4.650 28.280 6.360 ;
      RECT 27.940 4.270 28.320 4.650 ;
      RECT 16.930 3.210 17.230 5.260 ;
      RECT 16.890 2.830 17.270 3.210 ;
      RECT 16.350 4.650 16.650 6.460 ;
      RECT 20.040 9.500 20.420 9.880 ;
      RECT 20.080 7.700 20.380 9.500 ;
      RECT 20.040 7.320 20.420 7.700 ;
      RECT 20.080 3.720 20.380 7.320 ;
      RECT 20.040 3.340 20.420 3.720 ;
      RECT 15.600 9.805 15.980 10.185 ;
      RECT 15.640 7.960 15.940 9.805 ;
      RECT 27.940 12.570 28.320 12.950 ;
      RECT 27.980 6.860 28.280 12.570 ;
      RECT 16.310 4.270 16.690 4.650 ;
      RECT 18.140 24.305 18.520 24.685 ;
      RECT 18.180 17.110 18.480 24.305 ;
      RECT 18.140 16.730 18.520 17.110 ;
      RECT 16.155 8.570 16.535 8.950 ;
      RECT 16.195 7.360 16.495 8.570 ;
      RECT 16.985 8.570 17.365 8.950 ;
      RECT 21.380 8.950 21.680 13.410 ;
      RECT 21.340 8.570 21.720 8.950 ;
      RECT 21.380 4.650 21.680 8.570 ;
      RECT 21.340 4.270 21.720 4.650 ;
      RECT 17.025 6.160 17.325 8.570 ;
      RECT 18.640 8.570 19.020 8.950 ;
      RECT 18.680 4.650 18.980 8.570 ;
      RECT 16.040 16.130 16.420 16.510 ;
      RECT 24.040 13.720 24.420 14.100 ;
      RECT 24.080 10.920 24.380 13.720 ;
      RECT 18.140 16.130 18.520 16.510 ;
      RECT 18.180 14.725 18.480 16.130 ;
      RECT 18.140 14.345 18.520 14.725 ;
      RECT 18.640 4.270 19.020 4.650 ;
      RECT 16.040 20.160 16.420 20.540 ;
      RECT 19.440 8.570 19.820 8.950 ;
      RECT 19.480 4.650 19.780 8.570 ;
      RECT 19.440 4.270 19.820 4.650 ;
      RECT 23.340 8.570 23.720 8.950 ;
      RECT 29.670 22.820 30.050 23.200 ;
      RECT 29.710 5.430 30.010 22.820 ;
      RECT 29.670 5.050 30.050 5.430 ;
      RECT 28.640 11.950 29.020 12.330 ;
      RECT 28.680 4.030 28.980 11.950 ;
      RECT 28.640 3.650 29.020 4.030 ;
    LAYER Metal4 ;
      RECT 12.740 4.920 13.120 4.960 ;
      RECT 13.390 4.920 13.770 4.960 ;
      RECT 16.890 4.920 17.270 4.960 ;
      RECT 17.540 4.920 17.920 4.960 ;
      RECT 12.740 5.260 13.120 5.300 ;
      RECT 13.390 5.260 13.770 5.300 ;
      RECT 16.890 5.260 17.270 5.300 ;
      RECT 17.540 5.260 17.920 5.300 ;
      RECT 6.980 4.960 23.340 5.260 ;
      RECT 23.340 4.920 23.720 5.300 ;
      RECT 9.640 6.120 10.020 6.160 ;
      RECT 10.840 6.120 11.220 6.160 ;
      RECT 13.295 6.120 13.675 6.160 ;
      RECT 9.640 6.460 10.020 6.500 ;
      RECT 10.840 6.460 11.220 6.500 ;
      RECT 13.295 6.460 13.675 6.500 ;
      RECT 9.640 6.160 13.970 6.460 ;
      RECT 13.970 6.120 14.350 6.500 ;
      RECT 16.310 6.120 16.690 6.160 ;
      RECT 16.985 6.120 17.365 6.160 ;
      RECT 19.440 6.120 19.820 6.160 ;
      RECT 16.310 6.460 16.690 6.500 ;
      RECT 16.985 6.460 17.365 6.500 ;
      RECT 19.440 6.460 19.820 6.500 ;
      RECT 16.310 6.160 20.640 6.460 ;
      RECT 20.640 6.120 21.020 6.500 ;
      RECT 24.040 6.720 24.420 6.760 ;
      RECT 24.040 7.060 24.420 7.100 ;
      RECT 24.040 6.760 25.640 7.060 ;
      RECT 25.640 6.720 26.020 7.100 ;
      RECT 10.240 7.320 10.620 7.360 ;
      RECT 15.530 7.320 15.910 7.360 ;
      RECT 16.155 7.320 16.535 7.360 ;
      RECT 10.240 7.660 10.620 7.700 ;
      RECT 15.530 7.660 15.910 7.700 ;
      RECT 16.155 7.660 16.535 7.700 ;
      RECT 10.430 7.360 18.640 7.660 ;
      RECT 18.640 7.320 19.020 7.700 ;
      RECT 14.680 7.920 15.060 7.960 ;
      RECT 14.680 8.260 15.060 8.300 ;
      RECT 14.680 7.960 15.600 8.260 ;
      RECT 15.600 7.920 15.980 8.300 ;
      RECT 8.940 13.070 9.320 13.110 ;
      RECT 8.940 13.410 9.320 13.450 ;
      RECT 8.940 13.110 13.540 13.410 ;
      RECT 13.540 13.070 13.920 13.450 ;
      RECT 16.740 13.070 17.120 13.110 ;
      RECT 16.740 13.410 17.120 13.450 ;
      RECT 16.740 13.110 21.340 13.410 ;
      RECT 21.340 13.070 21.720 13.450 ;
      RECT 14.880 16.170 16.040 16.470 ;
      RECT 16.040 16.130 16.420 16.510 ;
      RECT 14.840 16.730 15.220 17.110 ;
      RECT 14.880 16.470 15.180 16.730 ;
      RECT 14.880 20.200 16.040 20.500 ;
      RECT 16.040 20.160 16.420 20.540 ;
      RECT 14.840 20.760 15.220 21.140 ;
      RECT 14.880 20.500 15.180 20.760 ;
      RECT 14.240 23.600 14.620 23.640 ;
      RECT 14.620 23.640 15.480 23.940 ;
      RECT 14.240 23.640 14.620 23.980 ;
      RECT 15.480 23.380 15.780 23.940 ;
      RECT 15.440 23.000 15.820 23.380 ;
      RECT 14.240 29.490 14.620 29.530 ;
      RECT 14.620 29.530 15.480 29.830 ;
      RECT 14.240 29.530 14.620 29.870 ;
      RECT 15.480 29.270 15.780 29.830 ;
      RECT 15.440 28.890 15.820 29.270 ;
      RECT 13.380 35.970 13.530 36.270 ;
      RECT 17.130 35.970 17.280 36.270 ;
      RECT 14.340 36.270 14.720 36.310 ;
      RECT 14.530 35.970 14.720 36.270 ;
      RECT 14.340 35.930 14.720 35.970 ;
      RECT 15.940 35.930 16.320 35.970 ;
      RECT 15.940 35.970 16.130 36.270 ;
      RECT 15.940 36.270 16.320 36.310 ;
  END
END comparator

END LIBRARY
