VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ota
  CLASS BLOCK ;
  FOREIGN ota 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 154.120 BY 110.520 ;
  PIN INP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 45.075 0.000 45.575 1.000 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 39.075 0.000 39.575 1.000 ;
    END
  END INN
  PIN OUT
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 74.400 0.000 74.900 1.000 ;
    END
  END OUT
  PIN VBIAS
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.800 2.000 3.600 ;
        RECT 152.120 2.800 154.120 3.600 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 108.520 154.120 110.520 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 154.120 2.000 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 1.330 6.930 83.320 7.340 ;
      RECT 1.330 7.340 1.740 33.860 ;
      RECT 82.910 7.340 83.320 33.860 ;
      RECT 3.720 8.225 3.890 10.255 ;
      RECT 8.000 8.225 8.170 10.255 ;
      RECT 12.280 8.225 12.450 10.255 ;
      RECT 16.560 8.225 16.730 10.255 ;
      RECT 20.840 8.225 21.010 10.255 ;
      RECT 25.120 8.225 25.290 10.255 ;
      RECT 29.400 8.225 29.570 10.255 ;
      RECT 33.680 8.225 33.850 10.255 ;
      RECT 37.960 8.225 38.130 10.255 ;
      RECT 42.240 8.225 42.410 10.255 ;
      RECT 46.520 8.225 46.690 10.255 ;
      RECT 50.800 8.225 50.970 10.255 ;
      RECT 55.080 8.225 55.250 10.255 ;
      RECT 59.360 8.225 59.530 10.255 ;
      RECT 63.640 8.225 63.810 10.255 ;
      RECT 67.920 8.225 68.090 10.255 ;
      RECT 72.200 8.225 72.370 10.255 ;
      RECT 76.480 8.225 76.650 10.255 ;
      RECT 80.760 8.225 80.930 10.255 ;
      RECT 5.780 10.620 6.110 10.790 ;
      RECT 10.060 10.620 74.590 10.790 ;
      RECT 78.540 10.620 78.870 10.790 ;
      RECT 5.780 17.650 14.670 17.820 ;
      RECT 18.620 17.650 74.590 17.820 ;
      RECT 78.540 17.650 78.870 17.820 ;
      RECT 3.720 18.185 3.890 20.215 ;
      RECT 8.000 18.185 8.170 20.215 ;
      RECT 12.280 18.185 12.450 20.215 ;
      RECT 16.560 18.185 16.730 20.215 ;
      RECT 20.840 18.185 21.010 20.215 ;
      RECT 25.120 18.185 25.290 20.215 ;
      RECT 29.400 18.185 29.570 20.215 ;
      RECT 33.680 18.185 33.850 20.215 ;
      RECT 37.960 18.185 38.130 20.215 ;
      RECT 42.240 18.185 42.410 20.215 ;
      RECT 46.520 18.185 46.690 20.215 ;
      RECT 50.800 18.185 50.970 20.215 ;
      RECT 55.080 18.185 55.250 20.215 ;
      RECT 59.360 18.185 59.530 20.215 ;
      RECT 63.640 18.185 63.810 20.215 ;
      RECT 67.920 18.185 68.090 20.215 ;
      RECT 72.200 18.185 72.370 20.215 ;
      RECT 76.480 18.185 76.650 20.215 ;
      RECT 80.760 18.185 80.930 20.215 ;
      RECT 3.720 20.985 3.890 23.015 ;
      RECT 8.000 20.985 8.170 23.015 ;
      RECT 12.280 20.985 12.450 23.015 ;
      RECT 16.560 20.985 16.730 23.015 ;
      RECT 20.840 20.985 21.010 23.015 ;
      RECT 25.120 20.985 25.290 23.015 ;
      RECT 29.400 20.985 29.570 23.015 ;
      RECT 33.680 20.985 33.850 23.015 ;
      RECT 37.960 20.985 38.130 23.015 ;
      RECT 42.240 20.985 42.410 23.015 ;
      RECT 46.520 20.985 46.690 23.015 ;
      RECT 50.800 20.985 50.970 23.015 ;
      RECT 55.080 20.985 55.250 23.015 ;
      RECT 59.360 20.985 59.530 23.015 ;
      RECT 63.640 20.985 63.810 23.015 ;
      RECT 67.920 20.985 68.090 23.015 ;
      RECT 72.200 20.985 72.370 23.015 ;
      RECT 76.480 20.985 76.650 23.015 ;
      RECT 80.760 20.985 80.930 23.015 ;
      RECT 5.780 23.380 6.110 23.550 ;
      RECT 10.060 23.380 40.350 23.550 ;
      RECT 44.300 23.380 48.910 23.550 ;
      RECT 52.860 23.380 66.030 23.550 ;
      RECT 69.980 23.380 78.870 23.550 ;
      RECT 5.780 30.410 6.110 30.580 ;
      RECT 10.060 30.410 74.590 30.580 ;
      RECT 78.540 30.410 78.870 30.580 ;
      RECT 3.720 30.945 3.890 32.975 ;
      RECT 8.000 30.945 8.170 32.975 ;
      RECT 12.280 30.945 12.450 32.975 ;
      RECT 16.560 30.945 16.730 32.975 ;
      RECT 20.840 30.945 21.010 32.975 ;
      RECT 25.120 30.945 25.290 32.975 ;
      RECT 29.400 30.945 29.570 32.975 ;
      RECT 33.680 30.945 33.850 32.975 ;
      RECT 37.960 30.945 38.130 32.975 ;
      RECT 42.240 30.945 42.410 32.975 ;
      RECT 46.520 30.945 46.690 32.975 ;
      RECT 50.800 30.945 50.970 32.975 ;
      RECT 55.080 30.945 55.250 32.975 ;
      RECT 59.360 30.945 59.530 32.975 ;
      RECT 63.640 30.945 63.810 32.975 ;
      RECT 67.920 30.945 68.090 32.975 ;
      RECT 72.200 30.945 72.370 32.975 ;
      RECT 76.480 30.945 76.650 32.975 ;
      RECT 80.760 30.945 80.930 32.975 ;
      RECT 1.330 33.860 83.320 34.270 ;
      RECT 27.550 37.930 57.100 38.680 ;
      RECT 27.550 38.680 28.300 74.840 ;
      RECT 56.350 38.680 57.100 74.840 ;
      RECT 30.840 39.715 31.010 51.945 ;
      RECT 33.120 39.715 33.290 51.945 ;
      RECT 35.400 39.715 35.570 51.945 ;
      RECT 37.680 39.715 37.850 51.945 ;
      RECT 39.960 39.715 40.130 51.945 ;
      RECT 42.240 39.715 42.410 51.945 ;
      RECT 44.520 39.715 44.690 51.945 ;
      RECT 46.800 39.715 46.970 51.945 ;
      RECT 49.080 39.715 49.250 51.945 ;
      RECT 51.360 39.715 51.530 51.945 ;
      RECT 53.640 39.715 53.810 51.945 ;
      RECT 31.900 52.460 32.230 52.630 ;
      RECT 34.180 52.460 36.790 52.630 ;
      RECT 38.740 52.460 45.910 52.630 ;
      RECT 47.860 52.460 50.470 52.630 ;
      RECT 52.420 52.460 52.750 52.630 ;
      RECT 31.900 60.890 32.230 61.060 ;
      RECT 34.180 60.890 36.790 61.060 ;
      RECT 38.740 60.890 45.910 61.060 ;
      RECT 47.860 60.890 50.470 61.060 ;
      RECT 52.420 60.890 52.750 61.060 ;
      RECT 30.840 61.575 31.010 73.805 ;
      RECT 33.120 61.575 33.290 73.805 ;
      RECT 35.400 61.575 35.570 73.805 ;
      RECT 37.680 61.575 37.850 73.805 ;
      RECT 39.960 61.575 40.130 73.805 ;
      RECT 42.240 61.575 42.410 73.805 ;
      RECT 44.520 61.575 44.690 73.805 ;
      RECT 46.800 61.575 46.970 73.805 ;
      RECT 49.080 61.575 49.250 73.805 ;
      RECT 51.360 61.575 51.530 73.805 ;
      RECT 53.640 61.575 53.810 73.805 ;
      RECT 61.300 69.610 84.170 70.020 ;
      RECT 61.300 70.020 61.710 103.380 ;
      RECT 83.760 70.020 84.170 103.380 ;
      RECT 63.690 71.055 63.860 83.285 ;
      RECT 64.970 71.055 65.140 83.285 ;
      RECT 66.250 71.055 66.420 83.285 ;
      RECT 67.530 71.055 67.700 83.285 ;
      RECT 68.810 71.055 68.980 83.285 ;
      RECT 70.090 71.055 70.260 83.285 ;
      RECT 71.370 71.055 71.540 83.285 ;
      RECT 72.650 71.055 72.820 83.285 ;
      RECT 73.930 71.055 74.100 83.285 ;
      RECT 75.210 71.055 75.380 83.285 ;
      RECT 76.490 71.055 76.660 83.285 ;
      RECT 77.770 71.055 77.940 83.285 ;
      RECT 79.050 71.055 79.220 83.285 ;
      RECT 80.330 71.055 80.500 83.285 ;
      RECT 81.610 71.055 81.780 83.285 ;
      RECT 27.550 74.840 57.100 75.590 ;
      RECT 27.010 79.250 57.640 79.660 ;
      RECT 27.010 79.660 27.420 103.380 ;
      RECT 57.230 79.660 57.640 103.380 ;
      RECT 29.400 80.545 29.570 82.575 ;
      RECT 33.680 80.545 33.850 82.575 ;
      RECT 37.960 80.545 38.130 82.575 ;
      RECT 42.240 80.545 42.410 82.575 ;
      RECT 46.520 80.545 46.690 82.575 ;
      RECT 50.800 80.545 50.970 82.575 ;
      RECT 55.080 80.545 55.250 82.575 ;
      RECT 31.460 82.940 31.790 83.110 ;
      RECT 35.740 82.940 48.910 83.110 ;
      RECT 52.860 82.940 53.190 83.110 ;
      RECT 64.250 83.800 64.580 83.970 ;
      RECT 65.530 83.800 79.940 83.970 ;
      RECT 80.890 83.800 81.220 83.970 ;
      RECT 31.460 88.570 31.790 88.740 ;
      RECT 35.740 88.570 48.910 88.740 ;
      RECT 52.860 88.570 53.190 88.740 ;
      RECT 29.400 89.105 29.570 91.135 ;
      RECT 33.680 89.105 33.850 91.135 ;
      RECT 37.960 89.105 38.130 91.135 ;
      RECT 42.240 89.105 42.410 91.135 ;
      RECT 46.520 89.105 46.690 91.135 ;
      RECT 50.800 89.105 50.970 91.135 ;
      RECT 55.080 89.105 55.250 91.135 ;
      RECT 64.250 89.430 64.580 89.600 ;
      RECT 65.530 89.430 79.940 89.600 ;
      RECT 80.890 89.430 81.220 89.600 ;
      RECT 63.690 90.115 63.860 102.345 ;
      RECT 64.970 90.115 65.140 102.345 ;
      RECT 66.250 90.115 66.420 102.345 ;
      RECT 67.530 90.115 67.700 102.345 ;
      RECT 68.810 90.115 68.980 102.345 ;
      RECT 70.090 90.115 70.260 102.345 ;
      RECT 71.370 90.115 71.540 102.345 ;
      RECT 72.650 90.115 72.820 102.345 ;
      RECT 73.930 90.115 74.100 102.345 ;
      RECT 75.210 90.115 75.380 102.345 ;
      RECT 76.490 90.115 76.660 102.345 ;
      RECT 77.770 90.115 77.940 102.345 ;
      RECT 79.050 90.115 79.220 102.345 ;
      RECT 80.330 90.115 80.500 102.345 ;
      RECT 81.610 90.115 81.780 102.345 ;
      RECT 29.400 91.905 29.570 93.935 ;
      RECT 33.680 91.905 33.850 93.935 ;
      RECT 37.960 91.905 38.130 93.935 ;
      RECT 42.240 91.905 42.410 93.935 ;
      RECT 46.520 91.905 46.690 93.935 ;
      RECT 50.800 91.905 50.970 93.935 ;
      RECT 55.080 91.905 55.250 93.935 ;
      RECT 86.330 93.430 97.890 93.840 ;
      RECT 86.330 93.840 86.740 104.780 ;
      RECT 87.555 93.840 90.005 96.615 ;
      RECT 94.215 93.840 96.665 96.615 ;
      RECT 97.480 93.840 97.890 104.780 ;
      RECT 31.460 94.300 31.790 94.470 ;
      RECT 35.740 94.300 48.910 94.470 ;
      RECT 52.860 94.300 53.190 94.470 ;
      RECT 90.885 94.455 93.335 96.615 ;
      RECT 31.460 99.930 31.790 100.100 ;
      RECT 35.740 99.930 48.910 100.100 ;
      RECT 52.860 99.930 53.190 100.100 ;
      RECT 29.400 100.465 29.570 102.495 ;
      RECT 33.680 100.465 33.850 102.495 ;
      RECT 37.960 100.465 38.130 102.495 ;
      RECT 42.240 100.465 42.410 102.495 ;
      RECT 46.520 100.465 46.690 102.495 ;
      RECT 50.800 100.465 50.970 102.495 ;
      RECT 55.080 100.465 55.250 102.495 ;
      RECT 87.555 102.005 90.005 104.780 ;
      RECT 90.885 102.005 93.335 104.165 ;
      RECT 94.215 102.005 96.665 104.780 ;
      RECT 27.010 103.380 57.640 103.790 ;
      RECT 61.300 103.380 84.170 103.790 ;
      RECT 86.330 104.780 97.890 105.190 ;
    LAYER met1 ;
      RECT 11.075 2.000 12.075 6.930 ;
      RECT 31.565 2.000 32.565 6.930 ;
      RECT 52.055 2.000 53.055 6.930 ;
      RECT 72.545 2.000 73.545 6.930 ;
      RECT 86.035 2.000 87.035 93.430 ;
      RECT 1.330 6.930 83.320 7.340 ;
      RECT 1.330 7.340 1.740 33.860 ;
      RECT 11.075 7.340 12.075 7.635 ;
      RECT 31.565 7.340 32.565 7.635 ;
      RECT 52.055 7.340 53.055 7.635 ;
      RECT 72.545 7.340 73.545 7.635 ;
      RECT 82.910 7.340 83.320 33.860 ;
      RECT 3.690 8.375 3.920 13.710 ;
      RECT 7.970 8.375 8.200 13.710 ;
      RECT 12.250 8.375 12.480 13.010 ;
      RECT 16.530 8.375 16.760 13.710 ;
      RECT 20.810 8.375 21.040 13.010 ;
      RECT 25.090 8.375 25.320 13.710 ;
      RECT 29.370 8.375 29.600 12.310 ;
      RECT 33.650 8.375 33.880 13.710 ;
      RECT 37.930 8.375 38.160 13.010 ;
      RECT 42.210 8.375 42.440 13.710 ;
      RECT 46.490 8.375 46.720 13.010 ;
      RECT 50.770 8.375 51.000 13.710 ;
      RECT 55.050 8.375 55.280 13.010 ;
      RECT 59.330 8.375 59.560 13.710 ;
      RECT 63.610 8.375 63.840 12.310 ;
      RECT 67.890 8.375 68.120 13.710 ;
      RECT 72.170 8.375 72.400 13.010 ;
      RECT 76.450 8.375 76.680 13.710 ;
      RECT 80.730 8.375 80.960 13.710 ;
      RECT 5.830 10.560 6.060 13.710 ;
      RECT 10.110 10.560 10.340 11.610 ;
      RECT 14.390 10.560 14.620 11.610 ;
      RECT 18.670 10.560 18.900 11.610 ;
      RECT 22.950 10.560 23.180 11.610 ;
      RECT 27.230 10.560 27.460 11.610 ;
      RECT 31.510 10.560 31.740 11.610 ;
      RECT 35.790 10.560 36.020 11.610 ;
      RECT 40.070 10.560 40.300 11.610 ;
      RECT 44.350 10.560 44.580 11.610 ;
      RECT 48.630 10.560 48.860 11.610 ;
      RECT 52.910 10.560 53.140 11.610 ;
      RECT 57.190 10.560 57.420 11.610 ;
      RECT 61.470 10.560 61.700 11.610 ;
      RECT 65.750 10.560 65.980 11.610 ;
      RECT 70.030 10.560 70.260 11.610 ;
      RECT 74.310 10.560 74.540 11.610 ;
      RECT 78.590 10.560 78.820 13.710 ;
      RECT 2.470 11.610 2.730 29.590 ;
      RECT 3.030 11.610 3.290 29.590 ;
      RECT 10.095 11.610 10.355 11.930 ;
      RECT 14.375 11.610 14.635 11.930 ;
      RECT 18.655 11.610 18.915 11.930 ;
      RECT 22.935 11.610 23.195 11.930 ;
      RECT 27.215 11.610 27.475 11.930 ;
      RECT 31.495 11.610 31.755 11.930 ;
      RECT 35.775 11.610 36.035 11.930 ;
      RECT 40.055 11.610 40.315 11.930 ;
      RECT 44.335 11.610 44.595 11.930 ;
      RECT 48.615 11.610 48.875 11.930 ;
      RECT 52.895 11.610 53.155 11.930 ;
      RECT 57.175 11.610 57.435 11.930 ;
      RECT 61.455 11.610 61.715 11.930 ;
      RECT 65.735 11.610 65.995 11.930 ;
      RECT 70.015 11.610 70.275 11.930 ;
      RECT 74.295 11.610 74.555 11.930 ;
      RECT 81.360 11.610 81.620 29.590 ;
      RECT 81.920 11.610 82.180 29.590 ;
      RECT 29.355 12.310 29.615 12.630 ;
      RECT 63.595 12.310 63.855 12.630 ;
      RECT 12.235 13.010 12.495 13.330 ;
      RECT 20.795 13.010 21.055 13.330 ;
      RECT 37.915 13.010 38.175 13.330 ;
      RECT 46.475 13.010 46.735 13.330 ;
      RECT 55.035 13.010 55.295 13.330 ;
      RECT 72.155 13.010 72.415 13.330 ;
      RECT 3.675 13.710 8.215 14.030 ;
      RECT 16.515 13.710 16.775 14.030 ;
      RECT 25.075 13.710 25.335 14.030 ;
      RECT 33.635 13.710 33.895 14.030 ;
      RECT 42.195 13.710 42.455 14.030 ;
      RECT 50.755 13.710 51.015 14.030 ;
      RECT 59.315 13.710 59.575 14.030 ;
      RECT 67.875 13.710 68.135 14.030 ;
      RECT 76.435 13.710 80.975 14.030 ;
      RECT 18.655 14.410 18.915 14.730 ;
      RECT 22.935 14.410 23.195 14.730 ;
      RECT 27.215 14.410 27.475 14.730 ;
      RECT 31.495 14.410 31.755 14.730 ;
      RECT 35.775 14.410 36.035 14.730 ;
      RECT 40.055 14.410 40.315 14.730 ;
      RECT 44.335 14.410 44.595 14.730 ;
      RECT 48.615 14.410 48.875 14.730 ;
      RECT 52.895 14.410 53.155 14.730 ;
      RECT 57.175 14.410 57.435 14.730 ;
      RECT 61.455 14.410 61.715 14.730 ;
      RECT 65.735 14.410 65.995 14.730 ;
      RECT 70.015 14.410 70.275 14.730 ;
      RECT 74.295 14.410 74.555 14.730 ;
      RECT 18.670 14.730 18.900 17.880 ;
      RECT 22.950 14.730 23.180 17.880 ;
      RECT 27.230 14.730 27.460 17.880 ;
      RECT 31.510 14.730 31.740 17.880 ;
      RECT 35.790 14.730 36.020 17.880 ;
      RECT 40.070 14.730 40.300 17.880 ;
      RECT 44.350 14.730 44.580 17.880 ;
      RECT 48.630 14.730 48.860 17.880 ;
      RECT 52.910 14.730 53.140 17.880 ;
      RECT 57.190 14.730 57.420 17.880 ;
      RECT 61.470 14.730 61.700 17.880 ;
      RECT 65.750 14.730 65.980 17.880 ;
      RECT 70.030 14.730 70.260 17.880 ;
      RECT 74.310 14.730 74.540 17.880 ;
      RECT 37.915 15.110 38.175 15.430 ;
      RECT 55.035 15.110 55.295 15.430 ;
      RECT 37.930 15.430 38.160 20.065 ;
      RECT 55.050 15.430 55.280 20.065 ;
      RECT 20.795 15.810 21.055 16.130 ;
      RECT 29.355 15.810 29.615 16.130 ;
      RECT 46.475 15.810 46.735 16.130 ;
      RECT 63.595 15.810 63.855 16.130 ;
      RECT 72.155 15.810 72.415 16.130 ;
      RECT 20.810 16.130 21.040 20.065 ;
      RECT 29.370 16.130 29.600 20.065 ;
      RECT 46.490 16.130 46.720 20.065 ;
      RECT 63.610 16.130 63.840 20.065 ;
      RECT 72.170 16.130 72.400 20.065 ;
      RECT 3.675 16.510 16.775 16.830 ;
      RECT 25.075 16.510 25.335 16.830 ;
      RECT 33.635 16.510 33.895 16.830 ;
      RECT 42.195 16.510 42.455 16.830 ;
      RECT 50.755 16.510 51.015 16.830 ;
      RECT 59.315 16.510 59.575 16.830 ;
      RECT 67.875 16.510 68.135 16.830 ;
      RECT 76.435 16.510 80.975 16.830 ;
      RECT 3.690 16.830 3.920 20.065 ;
      RECT 5.830 16.830 6.060 17.880 ;
      RECT 7.970 16.830 8.200 20.065 ;
      RECT 10.110 16.830 10.340 17.880 ;
      RECT 12.250 16.830 12.480 20.065 ;
      RECT 14.390 16.830 14.620 17.880 ;
      RECT 16.530 16.830 16.760 20.065 ;
      RECT 25.090 16.830 25.320 20.065 ;
      RECT 33.650 16.830 33.880 20.065 ;
      RECT 42.210 16.830 42.440 20.065 ;
      RECT 50.770 16.830 51.000 20.065 ;
      RECT 59.330 16.830 59.560 20.065 ;
      RECT 67.890 16.830 68.120 20.065 ;
      RECT 76.450 16.830 76.680 20.065 ;
      RECT 78.590 16.830 78.820 17.880 ;
      RECT 80.730 16.830 80.960 20.065 ;
      RECT 3.690 21.135 3.920 26.470 ;
      RECT 7.970 21.135 8.200 26.470 ;
      RECT 12.250 21.135 12.480 25.770 ;
      RECT 16.530 21.135 16.760 26.470 ;
      RECT 20.810 21.135 21.040 25.770 ;
      RECT 25.090 21.135 25.320 26.470 ;
      RECT 29.370 21.135 29.600 25.070 ;
      RECT 33.650 21.135 33.880 26.470 ;
      RECT 37.930 21.135 38.160 25.770 ;
      RECT 42.210 21.135 42.440 26.470 ;
      RECT 46.490 21.135 46.720 26.470 ;
      RECT 50.770 21.135 51.000 26.470 ;
      RECT 55.050 21.135 55.280 25.770 ;
      RECT 59.330 21.135 59.560 26.470 ;
      RECT 63.610 21.135 63.840 25.770 ;
      RECT 67.890 21.135 68.120 26.470 ;
      RECT 72.170 21.135 72.400 26.470 ;
      RECT 76.450 21.135 76.680 26.470 ;
      RECT 80.730 21.135 80.960 26.470 ;
      RECT 5.830 23.320 6.060 26.470 ;
      RECT 10.110 23.320 10.340 24.370 ;
      RECT 14.390 23.320 14.620 24.370 ;
      RECT 18.670 23.320 18.900 24.370 ;
      RECT 22.950 23.320 23.180 24.370 ;
      RECT 27.230 23.320 27.460 24.370 ;
      RECT 31.510 23.320 31.740 24.370 ;
      RECT 35.790 23.320 36.020 24.370 ;
      RECT 40.070 23.320 40.300 24.370 ;
      RECT 44.350 23.320 44.580 26.470 ;
      RECT 48.630 23.320 48.860 26.470 ;
      RECT 52.910 23.320 53.140 24.370 ;
      RECT 57.190 23.320 57.420 24.370 ;
      RECT 61.470 23.320 61.700 24.370 ;
      RECT 65.750 23.320 65.980 24.370 ;
      RECT 70.030 23.320 70.260 26.470 ;
      RECT 74.310 23.320 74.540 26.470 ;
      RECT 78.590 23.320 78.820 26.470 ;
      RECT 10.095 24.370 10.355 24.690 ;
      RECT 14.375 24.370 14.635 24.690 ;
      RECT 18.655 24.370 18.915 24.690 ;
      RECT 22.935 24.370 23.195 24.690 ;
      RECT 27.215 24.370 27.475 24.690 ;
      RECT 31.495 24.370 31.755 24.690 ;
      RECT 35.775 24.370 36.035 24.690 ;
      RECT 40.055 24.370 40.315 24.690 ;
      RECT 52.895 24.370 53.155 24.690 ;
      RECT 57.175 24.370 57.435 24.690 ;
      RECT 61.455 24.370 61.715 24.690 ;
      RECT 65.735 24.370 65.995 24.690 ;
      RECT 29.355 25.070 29.615 25.390 ;
      RECT 12.235 25.770 12.495 26.090 ;
      RECT 20.795 25.770 21.055 26.090 ;
      RECT 37.915 25.770 38.175 26.090 ;
      RECT 55.035 25.770 55.295 26.090 ;
      RECT 63.595 25.770 63.855 26.090 ;
      RECT 3.675 26.470 8.215 26.790 ;
      RECT 16.515 26.470 16.775 26.790 ;
      RECT 25.075 26.470 25.335 26.790 ;
      RECT 33.635 26.470 33.895 26.790 ;
      RECT 42.195 26.470 51.015 26.790 ;
      RECT 59.315 26.470 59.575 26.790 ;
      RECT 67.875 26.470 80.975 26.790 ;
      RECT 10.095 27.170 10.355 27.490 ;
      RECT 14.375 27.170 14.635 27.490 ;
      RECT 18.655 27.170 18.915 27.490 ;
      RECT 22.935 27.170 23.195 27.490 ;
      RECT 27.215 27.170 27.475 27.490 ;
      RECT 31.495 27.170 31.755 27.490 ;
      RECT 35.775 27.170 36.035 27.490 ;
      RECT 40.055 27.170 40.315 27.490 ;
      RECT 44.335 27.170 44.595 27.490 ;
      RECT 48.615 27.170 48.875 27.490 ;
      RECT 52.895 27.170 53.155 27.490 ;
      RECT 57.175 27.170 57.435 27.490 ;
      RECT 61.455 27.170 61.715 27.490 ;
      RECT 65.735 27.170 65.995 27.490 ;
      RECT 70.015 27.170 70.275 27.490 ;
      RECT 74.295 27.170 74.555 27.490 ;
      RECT 10.110 27.490 10.340 30.640 ;
      RECT 14.390 27.490 14.620 30.640 ;
      RECT 18.670 27.490 18.900 30.640 ;
      RECT 22.950 27.490 23.180 30.640 ;
      RECT 27.230 27.490 27.460 30.640 ;
      RECT 31.510 27.490 31.740 30.640 ;
      RECT 35.790 27.490 36.020 30.640 ;
      RECT 40.070 27.490 40.300 30.640 ;
      RECT 44.350 27.490 44.580 30.640 ;
      RECT 48.630 27.490 48.860 30.640 ;
      RECT 52.910 27.490 53.140 30.640 ;
      RECT 57.190 27.490 57.420 30.640 ;
      RECT 61.470 27.490 61.700 30.640 ;
      RECT 65.750 27.490 65.980 30.640 ;
      RECT 70.030 27.490 70.260 30.640 ;
      RECT 74.310 27.490 74.540 30.640 ;
      RECT 20.795 27.870 21.055 28.190 ;
      RECT 55.035 27.870 55.295 28.190 ;
      RECT 20.810 28.190 21.040 32.825 ;
      RECT 55.050 28.190 55.280 32.825 ;
      RECT 12.235 28.570 12.495 28.890 ;
      RECT 29.355 28.570 29.615 28.890 ;
      RECT 37.915 28.570 38.175 28.890 ;
      RECT 46.475 28.570 46.735 28.890 ;
      RECT 63.595 28.570 63.855 28.890 ;
      RECT 72.155 28.570 72.415 28.890 ;
      RECT 12.250 28.890 12.480 32.825 ;
      RECT 29.370 28.890 29.600 32.825 ;
      RECT 37.930 28.890 38.160 32.825 ;
      RECT 46.490 28.890 46.720 32.825 ;
      RECT 63.610 28.890 63.840 32.825 ;
      RECT 72.170 28.890 72.400 32.825 ;
      RECT 3.675 29.270 8.215 29.590 ;
      RECT 16.515 29.270 16.775 29.590 ;
      RECT 25.075 29.270 25.335 29.590 ;
      RECT 33.635 29.270 33.895 29.590 ;
      RECT 42.195 29.270 42.455 29.590 ;
      RECT 50.755 29.270 51.015 29.590 ;
      RECT 59.315 29.270 59.575 29.590 ;
      RECT 67.875 29.270 68.135 29.590 ;
      RECT 76.435 29.270 80.975 29.590 ;
      RECT 3.690 29.590 3.920 32.825 ;
      RECT 5.830 29.590 6.060 30.640 ;
      RECT 7.970 29.590 8.200 32.825 ;
      RECT 16.530 29.590 16.760 32.825 ;
      RECT 25.090 29.590 25.320 32.825 ;
      RECT 33.650 29.590 33.880 32.825 ;
      RECT 42.210 29.590 42.440 32.825 ;
      RECT 50.770 29.590 51.000 32.825 ;
      RECT 59.330 29.590 59.560 32.825 ;
      RECT 67.890 29.590 68.120 32.825 ;
      RECT 76.450 29.590 76.680 32.825 ;
      RECT 78.590 29.590 78.820 30.640 ;
      RECT 80.730 29.590 80.960 32.825 ;
      RECT 32.825 33.565 33.825 33.860 ;
      RECT 50.825 33.565 51.825 33.860 ;
      RECT 1.330 33.860 83.320 34.270 ;
      RECT 32.825 34.270 33.825 37.930 ;
      RECT 50.825 34.270 51.825 37.930 ;
      RECT 27.550 37.930 57.100 38.680 ;
      RECT 27.550 38.680 28.300 74.840 ;
      RECT 32.825 38.680 33.825 38.805 ;
      RECT 50.825 38.680 51.825 38.805 ;
      RECT 56.350 38.680 57.100 74.840 ;
      RECT 30.810 39.745 31.040 54.850 ;
      RECT 33.090 39.745 33.320 54.850 ;
      RECT 35.370 39.745 35.600 54.150 ;
      RECT 37.650 39.745 37.880 54.850 ;
      RECT 39.930 39.745 40.160 55.550 ;
      RECT 42.210 39.745 42.440 54.850 ;
      RECT 44.490 39.745 44.720 55.550 ;
      RECT 46.770 39.745 47.000 54.850 ;
      RECT 49.050 39.745 49.280 54.150 ;
      RECT 51.330 39.745 51.560 54.850 ;
      RECT 53.610 39.745 53.840 54.850 ;
      RECT 31.950 52.400 32.180 54.850 ;
      RECT 34.230 52.400 34.460 53.450 ;
      RECT 36.510 52.400 36.740 53.450 ;
      RECT 38.790 52.400 39.020 56.250 ;
      RECT 41.070 52.400 41.300 56.250 ;
      RECT 43.350 52.400 43.580 56.250 ;
      RECT 45.630 52.400 45.860 56.250 ;
      RECT 47.910 52.400 48.140 53.450 ;
      RECT 50.190 52.400 50.420 53.450 ;
      RECT 52.470 52.400 52.700 54.850 ;
      RECT 29.030 53.450 29.290 60.070 ;
      RECT 29.590 53.450 29.850 60.070 ;
      RECT 30.150 53.450 30.410 60.070 ;
      RECT 34.215 53.450 34.475 53.770 ;
      RECT 36.495 53.450 36.755 53.770 ;
      RECT 47.895 53.450 48.155 53.770 ;
      RECT 50.175 53.450 50.435 53.770 ;
      RECT 54.240 53.450 54.500 60.070 ;
      RECT 54.800 53.450 55.060 60.070 ;
      RECT 55.360 53.450 55.620 60.070 ;
      RECT 35.355 54.150 35.615 54.470 ;
      RECT 49.035 54.150 49.295 54.470 ;
      RECT 30.795 54.850 33.335 55.170 ;
      RECT 37.635 54.850 37.895 55.170 ;
      RECT 42.195 54.850 42.455 55.170 ;
      RECT 46.755 54.850 47.015 55.170 ;
      RECT 51.315 54.850 53.855 55.170 ;
      RECT 39.915 55.550 40.175 55.870 ;
      RECT 44.475 55.550 44.735 55.870 ;
      RECT 38.775 56.250 39.035 56.570 ;
      RECT 41.055 56.250 41.315 56.570 ;
      RECT 43.335 56.250 43.595 56.570 ;
      RECT 45.615 56.250 45.875 56.570 ;
      RECT 38.775 56.950 39.035 57.270 ;
      RECT 41.055 56.950 41.315 57.270 ;
      RECT 43.335 56.950 43.595 57.270 ;
      RECT 45.615 56.950 45.875 57.270 ;
      RECT 38.790 57.270 39.020 61.120 ;
      RECT 41.070 57.270 41.300 61.120 ;
      RECT 43.350 57.270 43.580 61.120 ;
      RECT 45.630 57.270 45.860 61.120 ;
      RECT 39.915 57.650 40.175 57.970 ;
      RECT 44.475 57.650 44.735 57.970 ;
      RECT 39.930 57.970 40.160 73.775 ;
      RECT 44.490 57.970 44.720 73.775 ;
      RECT 30.795 58.350 33.335 58.670 ;
      RECT 37.635 58.350 37.895 58.670 ;
      RECT 42.195 58.350 42.455 58.670 ;
      RECT 46.755 58.350 47.015 58.670 ;
      RECT 51.315 58.350 53.855 58.670 ;
      RECT 30.810 58.670 31.040 73.775 ;
      RECT 31.950 58.670 32.180 61.120 ;
      RECT 33.090 58.670 33.320 73.775 ;
      RECT 37.650 58.670 37.880 73.775 ;
      RECT 42.210 58.670 42.440 73.775 ;
      RECT 46.770 58.670 47.000 73.775 ;
      RECT 51.330 58.670 51.560 73.775 ;
      RECT 52.470 58.670 52.700 61.120 ;
      RECT 53.610 58.670 53.840 73.775 ;
      RECT 35.355 59.050 35.615 59.370 ;
      RECT 49.035 59.050 49.295 59.370 ;
      RECT 35.370 59.370 35.600 73.775 ;
      RECT 49.050 59.370 49.280 73.775 ;
      RECT 34.215 59.750 34.475 60.070 ;
      RECT 36.495 59.750 36.755 60.070 ;
      RECT 47.895 59.750 48.155 60.070 ;
      RECT 50.175 59.750 50.435 60.070 ;
      RECT 34.230 60.070 34.460 61.120 ;
      RECT 36.510 60.070 36.740 61.120 ;
      RECT 47.910 60.070 48.140 61.120 ;
      RECT 50.190 60.070 50.420 61.120 ;
      RECT 61.300 69.610 84.170 70.020 ;
      RECT 61.300 70.020 61.710 103.380 ;
      RECT 83.760 70.020 84.170 103.380 ;
      RECT 63.660 71.085 63.890 86.190 ;
      RECT 64.940 71.085 65.170 86.190 ;
      RECT 66.220 71.085 66.450 85.490 ;
      RECT 67.500 71.085 67.730 86.190 ;
      RECT 68.780 71.085 69.010 85.490 ;
      RECT 70.060 71.085 70.290 86.190 ;
      RECT 71.340 71.085 71.570 85.490 ;
      RECT 72.620 71.085 72.850 86.190 ;
      RECT 73.900 71.085 74.130 85.490 ;
      RECT 75.180 71.085 75.410 86.190 ;
      RECT 76.460 71.085 76.690 85.490 ;
      RECT 77.740 71.085 77.970 86.190 ;
      RECT 79.020 71.085 79.250 85.490 ;
      RECT 80.300 71.085 80.530 86.190 ;
      RECT 81.580 71.085 81.810 86.190 ;
      RECT 27.550 74.840 57.100 75.590 ;
      RECT 27.010 79.250 57.640 79.660 ;
      RECT 27.010 79.660 27.420 103.380 ;
      RECT 57.230 79.660 57.640 103.380 ;
      RECT 29.370 80.695 29.600 85.330 ;
      RECT 33.650 80.695 33.880 85.330 ;
      RECT 37.930 80.695 38.160 83.930 ;
      RECT 42.210 80.695 42.440 85.330 ;
      RECT 46.490 80.695 46.720 84.630 ;
      RECT 50.770 80.695 51.000 85.330 ;
      RECT 55.050 80.695 55.280 85.330 ;
      RECT 31.510 82.880 31.740 85.330 ;
      RECT 35.790 82.880 36.020 83.930 ;
      RECT 40.070 82.880 40.300 83.930 ;
      RECT 44.350 82.880 44.580 83.930 ;
      RECT 48.630 82.880 48.860 83.930 ;
      RECT 52.910 82.880 53.140 85.330 ;
      RECT 64.300 83.740 64.530 86.190 ;
      RECT 65.580 83.740 65.810 84.790 ;
      RECT 66.860 83.740 67.090 84.790 ;
      RECT 68.140 83.740 68.370 84.790 ;
      RECT 69.420 83.740 69.650 84.790 ;
      RECT 70.700 83.740 70.930 84.790 ;
      RECT 71.980 83.740 72.210 84.790 ;
      RECT 73.260 83.740 73.490 84.790 ;
      RECT 74.540 83.740 74.770 84.790 ;
      RECT 75.820 83.740 76.050 84.790 ;
      RECT 77.100 83.740 77.330 84.790 ;
      RECT 78.380 83.740 78.610 84.790 ;
      RECT 79.660 83.740 79.890 84.790 ;
      RECT 80.940 83.740 81.170 86.190 ;
      RECT 28.150 83.930 28.410 99.110 ;
      RECT 28.710 83.930 28.970 99.110 ;
      RECT 35.775 83.930 40.315 84.250 ;
      RECT 44.335 83.930 44.595 84.250 ;
      RECT 48.615 83.930 48.875 84.250 ;
      RECT 55.680 83.930 55.940 99.110 ;
      RECT 56.240 83.930 56.500 99.110 ;
      RECT 46.475 84.630 46.735 84.950 ;
      RECT 62.440 84.790 62.700 88.610 ;
      RECT 63.000 84.790 63.260 88.610 ;
      RECT 65.565 84.790 65.825 85.110 ;
      RECT 66.845 84.790 67.105 85.110 ;
      RECT 68.125 84.790 68.385 85.110 ;
      RECT 69.405 84.790 69.665 85.110 ;
      RECT 70.685 84.790 70.945 85.110 ;
      RECT 71.965 84.790 72.225 85.110 ;
      RECT 73.245 84.790 73.505 85.110 ;
      RECT 74.525 84.790 74.785 85.110 ;
      RECT 75.805 84.790 76.065 85.110 ;
      RECT 77.085 84.790 77.345 85.110 ;
      RECT 78.365 84.790 78.625 85.110 ;
      RECT 79.645 84.790 79.905 85.110 ;
      RECT 82.210 84.790 82.470 88.610 ;
      RECT 82.770 84.790 83.030 88.610 ;
      RECT 29.355 85.330 33.895 85.650 ;
      RECT 42.195 85.330 42.455 85.650 ;
      RECT 50.755 85.330 55.295 85.650 ;
      RECT 66.205 85.490 66.465 85.810 ;
      RECT 68.765 85.490 69.025 85.810 ;
      RECT 71.325 85.490 71.585 85.810 ;
      RECT 73.885 85.490 74.145 85.810 ;
      RECT 76.445 85.490 76.705 85.810 ;
      RECT 79.005 85.490 79.265 85.810 ;
      RECT 35.775 86.030 40.315 86.350 ;
      RECT 44.335 86.030 44.595 86.350 ;
      RECT 48.615 86.030 48.875 86.350 ;
      RECT 63.645 86.190 65.185 86.510 ;
      RECT 67.485 86.190 67.745 86.510 ;
      RECT 70.045 86.190 70.305 86.510 ;
      RECT 72.605 86.190 72.865 86.510 ;
      RECT 75.165 86.190 75.425 86.510 ;
      RECT 77.725 86.190 77.985 86.510 ;
      RECT 80.285 86.190 81.825 86.510 ;
      RECT 35.790 86.350 36.020 88.800 ;
      RECT 37.930 86.350 38.160 90.985 ;
      RECT 40.070 86.350 40.300 88.800 ;
      RECT 44.350 86.350 44.580 88.800 ;
      RECT 48.630 86.350 48.860 88.800 ;
      RECT 46.475 86.730 46.735 87.050 ;
      RECT 65.565 86.890 65.825 87.210 ;
      RECT 66.845 86.890 67.105 87.210 ;
      RECT 68.125 86.890 68.385 87.210 ;
      RECT 69.405 86.890 69.665 87.210 ;
      RECT 70.685 86.890 70.945 87.210 ;
      RECT 71.965 86.890 72.225 87.210 ;
      RECT 73.245 86.890 73.505 87.210 ;
      RECT 74.525 86.890 74.785 87.210 ;
      RECT 75.805 86.890 76.065 87.210 ;
      RECT 77.085 86.890 77.345 87.210 ;
      RECT 78.365 86.890 78.625 87.210 ;
      RECT 79.645 86.890 79.905 87.210 ;
      RECT 46.490 87.050 46.720 90.985 ;
      RECT 65.580 87.210 65.810 89.660 ;
      RECT 66.860 87.210 67.090 89.660 ;
      RECT 68.140 87.210 68.370 89.660 ;
      RECT 69.420 87.210 69.650 89.660 ;
      RECT 70.700 87.210 70.930 89.660 ;
      RECT 71.980 87.210 72.210 89.660 ;
      RECT 73.260 87.210 73.490 89.660 ;
      RECT 74.540 87.210 74.770 89.660 ;
      RECT 75.820 87.210 76.050 89.660 ;
      RECT 77.100 87.210 77.330 89.660 ;
      RECT 78.380 87.210 78.610 89.660 ;
      RECT 79.660 87.210 79.890 89.660 ;
      RECT 29.355 87.430 33.895 87.750 ;
      RECT 42.195 87.430 42.455 87.750 ;
      RECT 50.755 87.430 55.295 87.750 ;
      RECT 66.205 87.590 66.465 87.910 ;
      RECT 68.765 87.590 69.025 87.910 ;
      RECT 71.325 87.590 71.585 87.910 ;
      RECT 73.885 87.590 74.145 87.910 ;
      RECT 76.445 87.590 76.705 87.910 ;
      RECT 79.005 87.590 79.265 87.910 ;
      RECT 29.370 87.750 29.600 90.985 ;
      RECT 31.510 87.750 31.740 88.800 ;
      RECT 33.650 87.750 33.880 90.985 ;
      RECT 42.210 87.750 42.440 90.985 ;
      RECT 50.770 87.750 51.000 90.985 ;
      RECT 52.910 87.750 53.140 88.800 ;
      RECT 55.050 87.750 55.280 90.985 ;
      RECT 66.220 87.910 66.450 102.315 ;
      RECT 68.780 87.910 69.010 102.315 ;
      RECT 71.340 87.910 71.570 102.315 ;
      RECT 73.900 87.910 74.130 102.315 ;
      RECT 76.460 87.910 76.690 102.315 ;
      RECT 79.020 87.910 79.250 102.315 ;
      RECT 63.645 88.290 65.185 88.610 ;
      RECT 67.485 88.290 67.745 88.610 ;
      RECT 70.045 88.290 70.305 88.610 ;
      RECT 72.605 88.290 72.865 88.610 ;
      RECT 75.165 88.290 75.425 88.610 ;
      RECT 77.725 88.290 77.985 88.610 ;
      RECT 80.285 88.290 81.825 88.610 ;
      RECT 63.660 88.610 63.890 102.315 ;
      RECT 64.300 88.610 64.530 89.660 ;
      RECT 64.940 88.610 65.170 102.315 ;
      RECT 67.500 88.610 67.730 102.315 ;
      RECT 70.060 88.610 70.290 102.315 ;
      RECT 72.620 88.610 72.850 102.315 ;
      RECT 75.180 88.610 75.410 102.315 ;
      RECT 77.740 88.610 77.970 102.315 ;
      RECT 80.300 88.610 80.530 102.315 ;
      RECT 80.940 88.610 81.170 89.660 ;
      RECT 81.580 88.610 81.810 102.315 ;
      RECT 29.370 92.055 29.600 96.690 ;
      RECT 33.650 92.055 33.880 96.690 ;
      RECT 37.930 92.055 38.160 95.990 ;
      RECT 42.210 92.055 42.440 96.690 ;
      RECT 46.490 92.055 46.720 95.290 ;
      RECT 50.770 92.055 51.000 96.690 ;
      RECT 55.050 92.055 55.280 96.690 ;
      RECT 86.035 93.430 97.890 93.840 ;
      RECT 86.035 93.840 87.035 99.810 ;
      RECT 97.480 93.840 97.890 104.780 ;
      RECT 31.510 94.240 31.740 96.690 ;
      RECT 35.790 94.240 36.020 95.290 ;
      RECT 40.070 94.240 40.300 95.290 ;
      RECT 44.350 94.240 44.580 95.290 ;
      RECT 48.630 94.240 48.860 95.290 ;
      RECT 52.910 94.240 53.140 96.690 ;
      RECT 90.885 94.455 93.335 96.615 ;
      RECT 35.775 95.290 36.035 95.610 ;
      RECT 40.055 95.290 40.315 95.610 ;
      RECT 44.335 95.290 48.875 95.610 ;
      RECT 37.915 95.990 38.175 96.310 ;
      RECT 29.355 96.690 33.895 97.010 ;
      RECT 42.195 96.690 42.455 97.010 ;
      RECT 50.755 96.690 55.295 97.010 ;
      RECT 35.775 97.390 36.035 97.710 ;
      RECT 40.055 97.390 40.315 97.710 ;
      RECT 44.335 97.390 48.875 97.710 ;
      RECT 35.790 97.710 36.020 100.160 ;
      RECT 40.070 97.710 40.300 100.160 ;
      RECT 44.350 97.710 44.580 100.160 ;
      RECT 46.490 97.710 46.720 102.345 ;
      RECT 48.630 97.710 48.860 100.160 ;
      RECT 37.915 98.090 38.175 98.410 ;
      RECT 37.930 98.410 38.160 102.345 ;
      RECT 29.355 98.790 33.895 99.110 ;
      RECT 42.195 98.790 42.455 99.110 ;
      RECT 50.755 98.790 55.295 99.110 ;
      RECT 29.370 99.110 29.600 102.345 ;
      RECT 31.510 99.110 31.740 100.160 ;
      RECT 33.650 99.110 33.880 102.345 ;
      RECT 42.210 99.110 42.440 102.345 ;
      RECT 50.770 99.110 51.000 102.345 ;
      RECT 52.910 99.110 53.140 100.160 ;
      RECT 55.050 99.110 55.280 102.345 ;
      RECT 86.330 99.810 86.740 104.780 ;
      RECT 90.885 102.005 93.335 104.165 ;
      RECT 32.825 103.085 33.825 103.380 ;
      RECT 50.825 103.085 51.825 103.380 ;
      RECT 66.350 103.085 67.350 103.380 ;
      RECT 78.115 103.085 79.115 103.380 ;
      RECT 27.010 103.380 57.640 103.790 ;
      RECT 61.300 103.380 84.170 103.790 ;
      RECT 32.825 103.790 33.825 108.520 ;
      RECT 50.825 103.790 51.825 108.520 ;
      RECT 66.350 103.790 67.350 108.520 ;
      RECT 78.115 103.790 79.115 108.520 ;
      RECT 86.330 104.780 97.890 105.190 ;
    LAYER met2 ;
      RECT 4.405 0.815 4.775 1.185 ;
      RECT 10.405 0.815 10.775 1.185 ;
      RECT 16.405 0.815 16.775 1.185 ;
      RECT 22.405 0.815 22.775 1.185 ;
      RECT 28.405 0.815 28.775 1.185 ;
      RECT 34.405 0.815 34.775 1.185 ;
      RECT 47.405 0.815 47.775 1.185 ;
      RECT 53.405 0.815 53.775 1.185 ;
      RECT 59.405 0.815 59.775 1.185 ;
      RECT 65.405 0.815 65.775 1.185 ;
      RECT 71.405 0.815 71.775 1.185 ;
      RECT 78.905 0.815 79.275 1.185 ;
      RECT 2.000 2.800 152.120 3.600 ;
      RECT 2.440 11.570 81.060 11.970 ;
      RECT 3.000 12.270 81.060 12.670 ;
      RECT 3.590 12.970 81.650 13.370 ;
      RECT 3.590 13.670 82.210 14.070 ;
      RECT 2.440 14.370 81.060 14.770 ;
      RECT 3.000 15.070 81.060 15.470 ;
      RECT 3.590 15.770 81.650 16.170 ;
      RECT 3.590 16.470 82.210 16.870 ;
      RECT 2.440 24.330 81.060 24.730 ;
      RECT 3.000 25.030 81.060 25.430 ;
      RECT 3.590 25.730 81.650 26.130 ;
      RECT 3.590 26.430 82.210 26.830 ;
      RECT 2.440 27.130 81.060 27.530 ;
      RECT 3.000 27.830 81.060 28.230 ;
      RECT 3.590 28.530 81.650 28.930 ;
      RECT 3.590 29.230 82.210 29.630 ;
      RECT 29.000 53.410 53.940 53.810 ;
      RECT 29.560 54.110 53.940 54.510 ;
      RECT 30.120 54.810 54.530 55.210 ;
      RECT 30.710 55.510 55.090 55.910 ;
      RECT 30.710 56.210 55.650 56.610 ;
      RECT 29.000 56.910 53.940 57.310 ;
      RECT 29.560 57.610 53.940 58.010 ;
      RECT 30.120 58.310 54.530 58.710 ;
      RECT 30.710 59.010 55.090 59.410 ;
      RECT 30.710 59.710 55.650 60.110 ;
      RECT 28.120 83.890 55.380 84.290 ;
      RECT 28.680 84.590 55.970 84.990 ;
      RECT 62.410 84.750 81.910 85.150 ;
      RECT 29.270 85.290 56.530 85.690 ;
      RECT 62.970 85.450 82.500 85.850 ;
      RECT 28.120 85.990 55.380 86.390 ;
      RECT 63.560 86.150 83.060 86.550 ;
      RECT 28.680 86.690 55.970 87.090 ;
      RECT 62.410 86.850 81.910 87.250 ;
      RECT 29.270 87.390 56.530 87.790 ;
      RECT 62.970 87.550 82.500 87.950 ;
      RECT 63.560 88.250 83.060 88.650 ;
      RECT 28.120 95.250 55.380 95.650 ;
      RECT 91.925 95.350 92.295 95.720 ;
      RECT 28.680 95.950 55.970 96.350 ;
      RECT 29.270 96.650 56.530 97.050 ;
      RECT 28.120 97.350 55.380 97.750 ;
      RECT 28.680 98.050 55.970 98.450 ;
      RECT 29.270 98.750 56.530 99.150 ;
      RECT 91.925 102.900 92.295 103.270 ;
      RECT 30.085 109.335 30.455 109.705 ;
      RECT 39.835 109.335 40.205 109.705 ;
      RECT 51.835 109.335 52.205 109.705 ;
      RECT 66.625 109.335 66.995 109.705 ;
      RECT 77.875 109.335 78.245 109.705 ;
    LAYER met3 ;
      RECT 4.340 0.750 4.840 29.680 ;
      RECT 10.340 0.750 10.840 29.680 ;
      RECT 16.340 0.750 16.840 29.680 ;
      RECT 22.340 0.750 22.840 29.680 ;
      RECT 28.340 0.750 28.840 29.680 ;
      RECT 34.340 0.750 34.840 29.680 ;
      RECT 47.340 0.750 47.840 29.680 ;
      RECT 53.340 0.750 53.840 29.680 ;
      RECT 59.340 0.750 59.840 29.680 ;
      RECT 65.340 0.750 65.840 29.680 ;
      RECT 71.340 0.750 71.840 29.680 ;
      RECT 78.840 0.750 79.340 29.680 ;
      RECT 39.075 1.000 39.575 53.860 ;
      RECT 45.075 1.000 45.575 56.660 ;
      RECT 74.400 1.000 74.900 35.850 ;
      RECT 7.340 2.950 7.840 12.020 ;
      RECT 76.810 2.950 77.310 12.020 ;
      RECT 87.500 4.100 153.120 35.850 ;
      RECT 42.075 27.780 42.575 55.260 ;
      RECT 74.400 35.850 153.120 36.350 ;
      RECT 74.400 36.350 74.900 88.000 ;
      RECT 87.500 36.350 153.120 91.100 ;
      RECT 36.075 57.560 36.575 84.340 ;
      RECT 48.075 58.960 48.575 85.200 ;
      RECT 63.160 84.700 63.660 103.335 ;
      RECT 30.020 85.240 30.520 109.770 ;
      RECT 39.770 85.240 40.270 109.770 ;
      RECT 51.770 85.240 52.270 109.770 ;
      RECT 66.560 86.100 67.060 109.770 ;
      RECT 77.810 86.100 78.310 109.770 ;
      RECT 91.865 95.290 92.355 95.780 ;
      RECT 91.865 102.840 92.355 103.330 ;
    LAYER met4 ;
      RECT 98.565 4.840 99.295 90.360 ;
      RECT 119.945 4.840 120.675 90.360 ;
      RECT 141.325 4.840 142.055 90.360 ;
      RECT 48.075 84.700 63.660 85.200 ;
      RECT 98.565 90.360 109.985 90.800 ;
      RECT 119.945 90.360 131.365 90.800 ;
      RECT 141.325 90.360 152.745 90.800 ;
      RECT 109.255 90.800 109.985 91.100 ;
      RECT 130.635 90.800 131.365 91.100 ;
      RECT 152.015 90.800 152.745 91.100 ;
      RECT 87.500 91.100 153.120 92.100 ;
      RECT 91.860 92.100 92.360 95.785 ;
      RECT 63.160 102.835 92.360 103.335 ;
  END
END ota

END LIBRARY
