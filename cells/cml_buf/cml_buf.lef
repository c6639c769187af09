# LEF block of cml_buf, written by python -m lodeslice.views.lef from cml_buf.gds.
# Generated: do not edit (lode-slice specification, section 5).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf 0 0 ;
  SIZE 24.500 BY 20.160 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.800 7.940 16.100 8.440 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.400 7.940 8.700 8.440 ;
    END
  END AB
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.300 0.000 2.300 20.160 ;
    END
  END GND
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.025 15.385 21.875 16.940 ;
        RECT 21.450 10.980 23.050 11.280 ;
        RECT 21.450 11.280 21.750 15.385 ;
        RECT 23.050 10.880 23.350 11.380 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.150 10.880 1.450 11.280 ;
        RECT 1.150 11.280 1.450 11.380 ;
        RECT 1.450 10.980 3.050 11.280 ;
        RECT 2.625 15.385 4.475 16.940 ;
        RECT 2.750 11.280 3.050 15.385 ;
    END
  END QB
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 11.950 0.000 12.550 20.160 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 22.200 0.000 24.200 20.160 ;
    END
  END VCC
  OBS
    LAYER Metal1 ;
      RECT 0.520 13.640 0.780 19.150 ;
      RECT 1.070 8.920 1.530 9.220 ;
      RECT 1.070 10.980 1.530 11.280 ;
      RECT 2.420 6.450 3.380 6.750 ;
      RECT 2.420 7.510 3.380 8.780 ;
      RECT 2.420 10.140 3.380 10.440 ;
      RECT 2.575 14.910 4.525 15.150 ;
      RECT 2.625 17.180 4.475 17.420 ;
      RECT 3.200 15.385 3.900 16.940 ;
      RECT 3.430 17.420 3.670 18.840 ;
      RECT 4.230 14.340 4.470 14.910 ;
      RECT 4.920 8.660 5.380 8.960 ;
      RECT 4.920 11.820 5.380 12.120 ;
      RECT 8.375 8.610 10.325 8.850 ;
      RECT 8.375 14.910 10.325 15.150 ;
      RECT 8.425 10.880 10.275 11.120 ;
      RECT 8.425 17.180 10.275 17.420 ;
      RECT 8.430 8.040 8.670 8.610 ;
      RECT 8.500 2.310 16.000 2.550 ;
      RECT 8.550 4.590 15.950 5.030 ;
      RECT 8.630 11.120 8.870 14.910 ;
      RECT 9.000 9.085 9.700 10.640 ;
      RECT 9.000 15.385 9.700 16.940 ;
      RECT 9.125 2.785 9.825 4.340 ;
      RECT 9.230 17.420 9.470 18.000 ;
      RECT 10.975 2.785 11.675 4.340 ;
      RECT 12.130 1.740 12.370 2.310 ;
      RECT 12.825 2.785 13.525 4.340 ;
      RECT 14.175 8.610 16.125 8.850 ;
      RECT 14.175 14.910 16.125 15.150 ;
      RECT 14.225 10.880 16.075 11.120 ;
      RECT 14.225 17.180 16.075 17.420 ;
      RECT 14.675 2.785 15.375 4.340 ;
      RECT 14.800 9.085 15.500 10.640 ;
      RECT 14.800 15.385 15.500 16.940 ;
      RECT 15.030 17.420 15.270 18.000 ;
      RECT 15.630 11.120 15.870 14.910 ;
      RECT 15.830 8.040 16.070 8.610 ;
      RECT 19.120 0.480 22.080 0.780 ;
      RECT 19.120 1.540 22.080 1.840 ;
      RECT 19.420 9.260 19.880 9.560 ;
      RECT 19.420 11.820 19.880 12.120 ;
      RECT 19.975 14.910 21.925 15.150 ;
      RECT 20.025 17.180 21.875 17.420 ;
      RECT 20.030 14.340 20.270 14.910 ;
      RECT 20.600 15.385 21.300 16.940 ;
      RECT 20.830 17.420 21.070 18.840 ;
      RECT 21.120 6.450 22.080 6.750 ;
      RECT 21.120 7.510 22.080 8.780 ;
      RECT 21.120 10.140 22.080 10.440 ;
      RECT 22.970 8.920 23.430 9.220 ;
      RECT 22.970 10.980 23.430 11.280 ;
    LAYER Metal2 ;
      RECT 0.500 13.640 0.800 19.150 ;
      RECT 1.150 0.480 23.050 0.780 ;
      RECT 1.150 8.820 1.450 9.320 ;
      RECT 2.750 6.350 3.050 6.850 ;
      RECT 2.750 7.895 3.050 8.395 ;
      RECT 2.750 10.040 3.050 10.540 ;
      RECT 2.750 18.540 23.350 18.840 ;
      RECT 3.050 6.450 7.350 6.750 ;
      RECT 3.050 10.140 6.600 10.440 ;
      RECT 4.200 14.240 4.500 14.740 ;
      RECT 4.500 14.340 6.600 14.640 ;
      RECT 5.000 8.560 5.300 9.060 ;
      RECT 5.000 11.720 5.300 11.820 ;
      RECT 5.000 11.820 5.300 12.220 ;
      RECT 5.300 11.820 14.450 12.120 ;
      RECT 6.300 17.700 9.500 18.000 ;
      RECT 7.050 10.980 8.600 11.280 ;
      RECT 8.425 9.085 10.275 10.640 ;
      RECT 8.425 15.385 10.275 16.940 ;
      RECT 8.550 2.785 15.950 3.420 ;
      RECT 8.550 3.420 20.450 3.720 ;
      RECT 8.550 3.720 15.950 4.340 ;
      RECT 8.600 10.880 8.900 11.380 ;
      RECT 9.200 13.500 19.500 13.800 ;
      RECT 9.200 13.800 9.500 15.385 ;
      RECT 9.750 10.640 10.050 11.820 ;
      RECT 12.100 1.640 12.400 2.140 ;
      RECT 14.225 9.085 16.075 10.640 ;
      RECT 14.225 15.385 16.075 16.940 ;
      RECT 14.450 10.640 14.750 12.120 ;
      RECT 15.000 13.800 15.300 15.385 ;
      RECT 15.000 17.700 18.200 18.000 ;
      RECT 15.250 4.660 19.800 4.960 ;
      RECT 15.600 10.880 15.900 11.380 ;
      RECT 15.900 10.980 17.450 11.280 ;
      RECT 17.150 6.450 21.450 6.750 ;
      RECT 17.900 10.140 21.450 10.440 ;
      RECT 17.900 14.340 20.000 14.640 ;
      RECT 19.500 9.160 19.800 9.660 ;
      RECT 19.500 11.720 19.800 13.800 ;
      RECT 20.000 14.240 20.300 14.740 ;
      RECT 20.450 0.380 20.750 0.480 ;
      RECT 20.450 0.780 20.750 0.880 ;
      RECT 20.450 1.440 20.750 3.720 ;
      RECT 21.450 6.350 21.750 6.850 ;
      RECT 21.450 7.895 21.750 8.395 ;
      RECT 21.450 10.040 21.750 10.540 ;
      RECT 21.750 7.995 22.700 8.295 ;
      RECT 23.050 0.480 23.350 9.320 ;
    LAYER Metal3 ;
      RECT 2.750 7.995 3.050 18.840 ;
      RECT 5.000 0.480 5.300 8.960 ;
      RECT 6.300 10.140 6.600 18.000 ;
      RECT 7.050 6.450 7.350 11.280 ;
      RECT 12.100 1.640 12.400 2.140 ;
      RECT 17.150 6.450 17.450 11.280 ;
      RECT 17.900 10.140 18.200 18.000 ;
      RECT 19.500 4.660 19.800 9.560 ;
  END
END cml_buf

END LIBRARY
