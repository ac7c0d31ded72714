VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO mirror_p
  CLASS BLOCK ;
  FOREIGN mirror_p 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 28.990 BY 10.210 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.440 7.670 27.550 8.070 ;
    END
  END D1
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.440 6.970 27.550 7.370 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.440 8.370 27.550 8.770 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 28.660 0.740 ;
        RECT 0.330 9.470 28.660 9.880 ;
        RECT 0.330 0.740 0.740 9.470 ;
        RECT 28.250 0.740 28.660 9.470 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.330 0.330 28.660 0.740 ;
      RECT 0.330 0.740 0.740 9.470 ;
      RECT 28.250 0.740 28.660 9.470 ;
      RECT 1.570 1.775 1.740 5.505 ;
      RECT 5.850 1.775 6.020 5.505 ;
      RECT 10.130 1.775 10.300 5.505 ;
      RECT 14.410 1.775 14.580 5.505 ;
      RECT 18.690 1.775 18.860 5.505 ;
      RECT 22.970 1.775 23.140 5.505 ;
      RECT 27.250 1.775 27.420 5.505 ;
      RECT 3.630 6.020 3.960 6.190 ;
      RECT 7.910 6.020 21.080 6.190 ;
      RECT 25.030 6.020 25.360 6.190 ;
      RECT 0.330 9.470 28.660 9.880 ;
    LAYER met1 ;
      RECT 1.540 1.875 1.770 8.410 ;
      RECT 5.820 1.875 6.050 8.410 ;
      RECT 10.100 1.875 10.330 7.010 ;
      RECT 14.380 1.875 14.610 8.410 ;
      RECT 18.660 1.875 18.890 7.710 ;
      RECT 22.940 1.875 23.170 8.410 ;
      RECT 27.220 1.875 27.450 8.410 ;
      RECT 3.680 5.960 3.910 8.410 ;
      RECT 7.960 5.960 8.190 7.010 ;
      RECT 12.240 5.960 12.470 7.010 ;
      RECT 16.520 5.960 16.750 7.010 ;
      RECT 20.800 5.960 21.030 7.010 ;
      RECT 25.080 5.960 25.310 8.410 ;
      RECT 7.945 7.010 12.485 7.330 ;
      RECT 16.505 7.010 16.765 7.330 ;
      RECT 20.785 7.010 21.045 7.330 ;
      RECT 18.645 7.710 18.905 8.030 ;
      RECT 1.525 8.410 6.065 8.730 ;
      RECT 14.365 8.410 14.625 8.730 ;
      RECT 22.925 8.410 27.465 8.730 ;
  END
END mirror_p

END LIBRARY
