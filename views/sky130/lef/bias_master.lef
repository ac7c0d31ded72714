VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO bias_master
  CLASS BLOCK ;
  FOREIGN bias_master 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 40.730 BY 19.040 ;
  PIN VBIAS
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.800 2.000 3.600 ;
        RECT 38.730 2.800 40.730 3.600 ;
    END
  END VBIAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 40.730 2.000 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 1.330 6.930 39.400 7.340 ;
      RECT 1.330 7.340 1.740 18.300 ;
      RECT 38.990 7.340 39.400 18.300 ;
      RECT 3.160 8.225 3.330 10.255 ;
      RECT 7.440 8.225 7.610 10.255 ;
      RECT 11.720 8.225 11.890 10.255 ;
      RECT 16.000 8.225 16.170 10.255 ;
      RECT 20.280 8.225 20.450 10.255 ;
      RECT 24.560 8.225 24.730 10.255 ;
      RECT 28.840 8.225 29.010 10.255 ;
      RECT 33.120 8.225 33.290 10.255 ;
      RECT 37.400 8.225 37.570 10.255 ;
      RECT 5.220 10.620 5.550 10.790 ;
      RECT 9.500 10.620 31.230 10.790 ;
      RECT 35.180 10.620 35.510 10.790 ;
      RECT 5.220 14.850 5.550 15.020 ;
      RECT 9.500 14.850 14.110 15.020 ;
      RECT 18.060 14.850 22.670 15.020 ;
      RECT 26.620 14.850 31.230 15.020 ;
      RECT 35.180 14.850 35.510 15.020 ;
      RECT 3.160 15.385 3.330 17.415 ;
      RECT 7.440 15.385 7.610 17.415 ;
      RECT 11.720 15.385 11.890 17.415 ;
      RECT 16.000 15.385 16.170 17.415 ;
      RECT 20.280 15.385 20.450 17.415 ;
      RECT 24.560 15.385 24.730 17.415 ;
      RECT 28.840 15.385 29.010 17.415 ;
      RECT 33.120 15.385 33.290 17.415 ;
      RECT 37.400 15.385 37.570 17.415 ;
      RECT 1.330 18.300 39.400 18.710 ;
    LAYER met1 ;
      RECT 9.645 2.000 10.645 6.930 ;
      RECT 30.085 2.000 31.085 6.930 ;
      RECT 1.330 6.930 39.400 7.340 ;
      RECT 1.330 7.340 1.740 18.300 ;
      RECT 9.645 7.340 10.645 7.635 ;
      RECT 30.085 7.340 31.085 7.635 ;
      RECT 38.990 7.340 39.400 18.300 ;
      RECT 3.130 8.375 3.360 12.310 ;
      RECT 7.410 8.375 7.640 12.310 ;
      RECT 11.690 8.375 11.920 11.610 ;
      RECT 15.970 8.375 16.200 12.310 ;
      RECT 20.250 8.375 20.480 11.610 ;
      RECT 24.530 8.375 24.760 12.310 ;
      RECT 28.810 8.375 29.040 11.610 ;
      RECT 33.090 8.375 33.320 12.310 ;
      RECT 37.370 8.375 37.600 12.310 ;
      RECT 5.270 10.560 5.500 12.310 ;
      RECT 9.550 10.560 9.780 11.610 ;
      RECT 13.830 10.560 14.060 11.610 ;
      RECT 18.110 10.560 18.340 11.610 ;
      RECT 22.390 10.560 22.620 11.610 ;
      RECT 26.670 10.560 26.900 11.610 ;
      RECT 30.950 10.560 31.180 11.610 ;
      RECT 35.230 10.560 35.460 12.310 ;
      RECT 2.470 11.610 2.730 14.030 ;
      RECT 9.535 11.610 14.075 11.930 ;
      RECT 18.095 11.610 22.635 11.930 ;
      RECT 26.655 11.610 31.195 11.930 ;
      RECT 38.000 11.610 38.260 14.030 ;
      RECT 3.115 12.310 7.655 12.630 ;
      RECT 15.955 12.310 16.215 12.630 ;
      RECT 24.515 12.310 24.775 12.630 ;
      RECT 33.075 12.310 37.615 12.630 ;
      RECT 9.535 13.010 14.075 13.330 ;
      RECT 26.655 13.010 31.195 13.330 ;
      RECT 9.550 13.330 9.780 15.080 ;
      RECT 11.690 13.330 11.920 17.265 ;
      RECT 13.830 13.330 14.060 15.080 ;
      RECT 26.670 13.330 26.900 15.080 ;
      RECT 28.810 13.330 29.040 17.265 ;
      RECT 30.950 13.330 31.180 15.080 ;
      RECT 3.115 13.710 7.655 14.030 ;
      RECT 15.955 13.710 24.775 14.030 ;
      RECT 33.075 13.710 37.615 14.030 ;
      RECT 3.130 14.030 3.360 17.265 ;
      RECT 5.270 14.030 5.500 15.080 ;
      RECT 7.410 14.030 7.640 17.265 ;
      RECT 15.970 14.030 16.200 17.265 ;
      RECT 18.110 14.030 18.340 15.080 ;
      RECT 20.250 14.030 20.480 17.265 ;
      RECT 22.390 14.030 22.620 15.080 ;
      RECT 24.530 14.030 24.760 17.265 ;
      RECT 33.090 14.030 33.320 17.265 ;
      RECT 35.230 14.030 35.460 15.080 ;
      RECT 37.370 14.030 37.600 17.265 ;
      RECT 1.330 18.300 39.400 18.710 ;
    LAYER met2 ;
      RECT 11.660 0.815 12.030 1.185 ;
      RECT 29.290 0.815 29.660 1.185 ;
      RECT 2.000 2.800 38.730 3.600 ;
      RECT 2.440 11.570 37.700 11.970 ;
      RECT 3.030 12.270 38.290 12.670 ;
      RECT 2.440 12.970 37.700 13.370 ;
      RECT 3.030 13.670 38.290 14.070 ;
    LAYER met3 ;
      RECT 11.595 0.750 12.095 14.120 ;
      RECT 29.225 0.750 29.725 14.120 ;
      RECT 19.820 2.950 20.320 12.020 ;
  END
END bias_master

END LIBRARY
