VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO mirror_n
  CLASS BLOCK ;
  FOREIGN mirror_n 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 131.710 BY 10.910 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.440 8.370 130.270 8.770 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.440 7.670 130.270 8.070 ;
    END
  END D2
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.440 6.970 130.270 7.370 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.440 9.070 130.270 9.470 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 131.380 0.740 ;
        RECT 0.330 10.170 131.380 10.580 ;
        RECT 0.330 0.740 0.740 10.170 ;
        RECT 130.970 0.740 131.380 10.170 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.330 0.330 131.380 0.740 ;
      RECT 0.330 0.740 0.740 10.170 ;
      RECT 130.970 0.740 131.380 10.170 ;
      RECT 1.570 1.775 1.740 5.505 ;
      RECT 5.850 1.775 6.020 5.505 ;
      RECT 10.130 1.775 10.300 5.505 ;
      RECT 14.410 1.775 14.580 5.505 ;
      RECT 18.690 1.775 18.860 5.505 ;
      RECT 22.970 1.775 23.140 5.505 ;
      RECT 27.250 1.775 27.420 5.505 ;
      RECT 31.530 1.775 31.700 5.505 ;
      RECT 35.810 1.775 35.980 5.505 ;
      RECT 40.090 1.775 40.260 5.505 ;
      RECT 44.370 1.775 44.540 5.505 ;
      RECT 48.650 1.775 48.820 5.505 ;
      RECT 52.930 1.775 53.100 5.505 ;
      RECT 57.210 1.775 57.380 5.505 ;
      RECT 61.490 1.775 61.660 5.505 ;
      RECT 65.770 1.775 65.940 5.505 ;
      RECT 70.050 1.775 70.220 5.505 ;
      RECT 74.330 1.775 74.500 5.505 ;
      RECT 78.610 1.775 78.780 5.505 ;
      RECT 82.890 1.775 83.060 5.505 ;
      RECT 87.170 1.775 87.340 5.505 ;
      RECT 91.450 1.775 91.620 5.505 ;
      RECT 95.730 1.775 95.900 5.505 ;
      RECT 100.010 1.775 100.180 5.505 ;
      RECT 104.290 1.775 104.460 5.505 ;
      RECT 108.570 1.775 108.740 5.505 ;
      RECT 112.850 1.775 113.020 5.505 ;
      RECT 117.130 1.775 117.300 5.505 ;
      RECT 121.410 1.775 121.580 5.505 ;
      RECT 125.690 1.775 125.860 5.505 ;
      RECT 129.970 1.775 130.140 5.505 ;
      RECT 3.630 6.020 3.960 6.190 ;
      RECT 7.910 6.020 123.800 6.190 ;
      RECT 127.750 6.020 128.080 6.190 ;
      RECT 0.330 10.170 131.380 10.580 ;
    LAYER met1 ;
      RECT 1.540 1.875 1.770 9.110 ;
      RECT 5.820 1.875 6.050 9.110 ;
      RECT 10.100 1.875 10.330 7.710 ;
      RECT 14.380 1.875 14.610 9.110 ;
      RECT 18.660 1.875 18.890 7.710 ;
      RECT 22.940 1.875 23.170 9.110 ;
      RECT 27.220 1.875 27.450 7.010 ;
      RECT 31.500 1.875 31.730 9.110 ;
      RECT 35.780 1.875 36.010 8.410 ;
      RECT 40.060 1.875 40.290 9.110 ;
      RECT 44.340 1.875 44.570 7.710 ;
      RECT 48.620 1.875 48.850 9.110 ;
      RECT 52.900 1.875 53.130 7.710 ;
      RECT 57.180 1.875 57.410 9.110 ;
      RECT 61.460 1.875 61.690 8.410 ;
      RECT 65.740 1.875 65.970 9.110 ;
      RECT 70.020 1.875 70.250 7.710 ;
      RECT 74.300 1.875 74.530 9.110 ;
      RECT 78.580 1.875 78.810 7.710 ;
      RECT 82.860 1.875 83.090 9.110 ;
      RECT 87.140 1.875 87.370 7.710 ;
      RECT 91.420 1.875 91.650 9.110 ;
      RECT 95.700 1.875 95.930 8.410 ;
      RECT 99.980 1.875 100.210 9.110 ;
      RECT 104.260 1.875 104.490 7.010 ;
      RECT 108.540 1.875 108.770 9.110 ;
      RECT 112.820 1.875 113.050 7.710 ;
      RECT 117.100 1.875 117.330 9.110 ;
      RECT 121.380 1.875 121.610 7.710 ;
      RECT 125.660 1.875 125.890 9.110 ;
      RECT 129.940 1.875 130.170 9.110 ;
      RECT 3.680 5.960 3.910 9.110 ;
      RECT 7.960 5.960 8.190 7.010 ;
      RECT 12.240 5.960 12.470 7.010 ;
      RECT 16.520 5.960 16.750 7.010 ;
      RECT 20.800 5.960 21.030 7.010 ;
      RECT 25.080 5.960 25.310 7.010 ;
      RECT 29.360 5.960 29.590 7.010 ;
      RECT 33.640 5.960 33.870 7.010 ;
      RECT 37.920 5.960 38.150 7.010 ;
      RECT 42.200 5.960 42.430 7.010 ;
      RECT 46.480 5.960 46.710 7.010 ;
      RECT 50.760 5.960 50.990 7.010 ;
      RECT 55.040 5.960 55.270 7.010 ;
      RECT 59.320 5.960 59.550 7.010 ;
      RECT 63.600 5.960 63.830 7.010 ;
      RECT 67.880 5.960 68.110 7.010 ;
      RECT 72.160 5.960 72.390 7.010 ;
      RECT 76.440 5.960 76.670 7.010 ;
      RECT 80.720 5.960 80.950 7.010 ;
      RECT 85.000 5.960 85.230 7.010 ;
      RECT 89.280 5.960 89.510 7.010 ;
      RECT 93.560 5.960 93.790 7.010 ;
      RECT 97.840 5.960 98.070 7.010 ;
      RECT 102.120 5.960 102.350 7.010 ;
      RECT 106.400 5.960 106.630 7.010 ;
      RECT 110.680 5.960 110.910 7.010 ;
      RECT 114.960 5.960 115.190 7.010 ;
      RECT 119.240 5.960 119.470 7.010 ;
      RECT 123.520 5.960 123.750 7.010 ;
      RECT 127.800 5.960 128.030 9.110 ;
      RECT 7.945 7.010 8.205 7.330 ;
      RECT 12.225 7.010 12.485 7.330 ;
      RECT 16.505 7.010 16.765 7.330 ;
      RECT 20.785 7.010 21.045 7.330 ;
      RECT 25.065 7.010 29.605 7.330 ;
      RECT 33.625 7.010 33.885 7.330 ;
      RECT 37.905 7.010 38.165 7.330 ;
      RECT 42.185 7.010 42.445 7.330 ;
      RECT 46.465 7.010 46.725 7.330 ;
      RECT 50.745 7.010 51.005 7.330 ;
      RECT 55.025 7.010 55.285 7.330 ;
      RECT 59.305 7.010 59.565 7.330 ;
      RECT 63.585 7.010 63.845 7.330 ;
      RECT 67.865 7.010 68.125 7.330 ;
      RECT 72.145 7.010 72.405 7.330 ;
      RECT 76.425 7.010 76.685 7.330 ;
      RECT 80.705 7.010 80.965 7.330 ;
      RECT 84.985 7.010 85.245 7.330 ;
      RECT 89.265 7.010 89.525 7.330 ;
      RECT 93.545 7.010 93.805 7.330 ;
      RECT 97.825 7.010 98.085 7.330 ;
      RECT 102.105 7.010 106.645 7.330 ;
      RECT 110.665 7.010 110.925 7.330 ;
      RECT 114.945 7.010 115.205 7.330 ;
      RECT 119.225 7.010 119.485 7.330 ;
      RECT 123.505 7.010 123.765 7.330 ;
      RECT 10.085 7.710 10.345 8.030 ;
      RECT 18.645 7.710 18.905 8.030 ;
      RECT 44.325 7.710 44.585 8.030 ;
      RECT 52.885 7.710 53.145 8.030 ;
      RECT 70.005 7.710 70.265 8.030 ;
      RECT 78.565 7.710 78.825 8.030 ;
      RECT 87.125 7.710 87.385 8.030 ;
      RECT 112.805 7.710 113.065 8.030 ;
      RECT 121.365 7.710 121.625 8.030 ;
      RECT 35.765 8.410 36.025 8.730 ;
      RECT 61.445 8.410 61.705 8.730 ;
      RECT 95.685 8.410 95.945 8.730 ;
      RECT 1.525 9.110 6.065 9.430 ;
      RECT 14.365 9.110 14.625 9.430 ;
      RECT 22.925 9.110 23.185 9.430 ;
      RECT 31.485 9.110 31.745 9.430 ;
      RECT 40.045 9.110 40.305 9.430 ;
      RECT 48.605 9.110 48.865 9.430 ;
      RECT 57.165 9.110 57.425 9.430 ;
      RECT 65.725 9.110 65.985 9.430 ;
      RECT 74.285 9.110 74.545 9.430 ;
      RECT 82.845 9.110 83.105 9.430 ;
      RECT 91.405 9.110 91.665 9.430 ;
      RECT 99.965 9.110 100.225 9.430 ;
      RECT 108.525 9.110 108.785 9.430 ;
      RECT 117.085 9.110 117.345 9.430 ;
      RECT 125.645 9.110 130.185 9.430 ;
  END
END mirror_n

END LIBRARY
