# LEF block of cml_div2, written by python -m lodeslice.views.lef from cml_div2.gds.
# Generated: do not edit (lode-slice specification, section 5).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_div2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_div2 0 0 ;
  SIZE 24.500 BY 40.320 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.800 7.940 16.100 8.440 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.400 7.940 8.700 8.440 ;
    END
  END CKB
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.300 0.000 2.300 40.320 ;
    END
  END GND
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.000 22.220 21.100 22.720 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.400 22.220 9.500 22.720 ;
    END
  END QB
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 11.950 0.000 12.550 40.320 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 4.395 9.785 22.200 10.385 ;
        RECT 4.395 10.385 5.505 10.435 ;
        RECT 4.395 29.885 5.505 29.935 ;
        RECT 4.395 29.935 22.200 30.535 ;
        RECT 18.995 10.385 20.105 10.435 ;
        RECT 18.995 29.885 20.105 29.935 ;
        RECT 22.200 0.000 24.200 40.320 ;
    END
  END VCC
  OBS
    LAYER Metal1 ;
      RECT 0.520 13.640 0.780 19.150 ;
      RECT 0.520 21.170 0.780 26.680 ;
      RECT 2.020 2.780 6.480 3.080 ;
      RECT 2.020 3.840 6.480 4.140 ;
      RECT 2.020 36.180 6.480 36.480 ;
      RECT 2.020 37.240 6.480 37.540 ;
      RECT 2.575 14.910 4.525 15.150 ;
      RECT 2.575 25.170 4.525 25.410 ;
      RECT 2.625 17.180 4.475 17.420 ;
      RECT 2.625 22.900 4.475 23.140 ;
      RECT 2.630 14.340 2.870 14.910 ;
      RECT 2.630 25.410 2.870 25.980 ;
      RECT 3.200 15.385 3.900 16.940 ;
      RECT 3.200 23.380 3.900 24.935 ;
      RECT 3.430 17.420 3.670 18.000 ;
      RECT 3.430 22.320 3.670 22.900 ;
      RECT 4.395 10.140 5.505 10.440 ;
      RECT 4.395 11.400 5.505 11.700 ;
      RECT 4.395 28.620 5.505 28.920 ;
      RECT 4.395 29.880 5.505 30.180 ;
      RECT 8.375 8.610 10.325 8.850 ;
      RECT 8.375 14.910 10.325 15.150 ;
      RECT 8.375 25.170 10.325 25.410 ;
      RECT 8.375 31.470 10.325 31.710 ;
      RECT 8.425 10.880 10.275 11.120 ;
      RECT 8.425 17.180 10.275 17.420 ;
      RECT 8.425 22.900 10.275 23.140 ;
      RECT 8.425 29.200 10.275 29.440 ;
      RECT 8.430 8.040 8.670 8.610 ;
      RECT 8.430 31.710 8.670 32.280 ;
      RECT 9.000 9.085 9.700 10.640 ;
      RECT 9.000 15.385 9.700 16.940 ;
      RECT 9.000 23.380 9.700 24.935 ;
      RECT 9.000 29.680 9.700 31.235 ;
      RECT 9.230 11.120 9.470 12.960 ;
      RECT 9.230 17.420 9.470 18.000 ;
      RECT 9.230 22.320 9.470 22.900 ;
      RECT 9.230 27.360 9.470 29.200 ;
      RECT 10.030 14.340 10.270 14.910 ;
      RECT 10.030 25.410 10.270 25.980 ;
      RECT 10.650 2.310 21.850 2.550 ;
      RECT 10.650 37.770 21.850 38.010 ;
      RECT 10.700 4.590 21.800 5.030 ;
      RECT 10.700 35.290 21.800 35.730 ;
      RECT 11.205 5.030 11.445 7.500 ;
      RECT 11.205 32.820 11.445 35.290 ;
      RECT 11.275 2.785 11.975 4.340 ;
      RECT 11.275 35.980 11.975 37.535 ;
      RECT 12.130 1.740 12.370 2.310 ;
      RECT 12.130 38.010 12.370 38.580 ;
      RECT 13.055 5.030 13.295 7.500 ;
      RECT 13.055 32.820 13.295 35.290 ;
      RECT 13.125 2.785 13.825 4.340 ;
      RECT 13.125 35.980 13.825 37.535 ;
      RECT 14.175 8.610 16.125 8.850 ;
      RECT 14.175 14.910 16.125 15.150 ;
      RECT 14.175 25.170 16.125 25.410 ;
      RECT 14.175 31.470 16.125 31.710 ;
      RECT 14.225 10.880 16.075 11.120 ;
      RECT 14.225 17.180 16.075 17.420 ;
      RECT 14.225 22.900 16.075 23.140 ;
      RECT 14.225 29.200 16.075 29.440 ;
      RECT 14.230 14.340 14.470 14.910 ;
      RECT 14.230 25.410 14.470 25.980 ;
      RECT 14.800 9.085 15.500 10.640 ;
      RECT 14.800 15.385 15.500 16.940 ;
      RECT 14.800 23.380 15.500 24.935 ;
      RECT 14.800 29.680 15.500 31.235 ;
      RECT 14.975 2.785 15.675 4.340 ;
      RECT 14.975 35.980 15.675 37.535 ;
      RECT 15.030 11.120 15.270 13.800 ;
      RECT 15.030 17.420 15.270 18.000 ;
      RECT 15.030 22.320 15.270 22.900 ;
      RECT 15.030 26.520 15.270 29.200 ;
      RECT 15.830 8.040 16.070 8.610 ;
      RECT 15.830 31.710 16.070 32.280 ;
      RECT 16.825 2.785 17.525 4.340 ;
      RECT 16.825 35.980 17.525 37.535 ;
      RECT 18.675 2.785 19.375 4.340 ;
      RECT 18.675 35.980 19.375 37.535 ;
      RECT 18.995 10.140 20.105 10.440 ;
      RECT 18.995 11.400 20.105 11.700 ;
      RECT 18.995 28.620 20.105 28.920 ;
      RECT 18.995 29.880 20.105 30.180 ;
      RECT 19.975 14.910 21.925 15.150 ;
      RECT 19.975 25.170 21.925 25.410 ;
      RECT 20.025 17.180 21.875 17.420 ;
      RECT 20.025 22.900 21.875 23.140 ;
      RECT 20.525 2.785 21.225 4.340 ;
      RECT 20.525 35.980 21.225 37.535 ;
      RECT 20.600 15.385 21.300 16.940 ;
      RECT 20.600 23.380 21.300 24.935 ;
      RECT 20.830 17.420 21.070 18.000 ;
      RECT 20.830 22.320 21.070 22.900 ;
      RECT 21.630 14.340 21.870 14.910 ;
      RECT 21.630 25.410 21.870 25.980 ;
    LAYER Metal2 ;
      RECT 0.500 13.640 0.800 19.150 ;
      RECT 0.500 21.170 0.800 26.680 ;
      RECT 0.950 2.580 5.010 3.280 ;
      RECT 0.950 37.040 5.010 37.740 ;
      RECT 2.600 14.240 2.900 14.740 ;
      RECT 2.600 25.580 2.900 26.080 ;
      RECT 2.625 15.385 4.475 16.940 ;
      RECT 2.625 23.380 4.475 24.935 ;
      RECT 3.400 12.660 20.800 12.960 ;
      RECT 3.400 12.960 3.700 15.385 ;
      RECT 3.400 17.600 9.500 18.100 ;
      RECT 3.400 24.935 3.700 27.360 ;
      RECT 3.400 27.360 20.800 27.660 ;
      RECT 3.490 3.690 10.700 4.290 ;
      RECT 3.490 36.030 10.700 36.630 ;
      RECT 4.395 10.145 5.505 10.435 ;
      RECT 4.395 11.405 5.505 11.695 ;
      RECT 4.395 28.625 5.505 28.915 ;
      RECT 4.395 29.885 5.505 30.175 ;
      RECT 7.700 18.540 14.500 18.840 ;
      RECT 7.700 21.480 14.500 21.780 ;
      RECT 8.400 31.880 8.700 32.380 ;
      RECT 8.425 9.085 10.275 10.640 ;
      RECT 8.425 15.385 10.275 16.940 ;
      RECT 8.425 23.380 10.275 24.935 ;
      RECT 8.425 29.680 10.275 31.235 ;
      RECT 9.200 7.200 15.000 7.500 ;
      RECT 9.200 7.500 9.500 9.085 ;
      RECT 9.200 13.500 15.000 13.800 ;
      RECT 9.200 13.800 9.500 15.385 ;
      RECT 9.200 24.935 9.500 26.520 ;
      RECT 9.200 26.520 15.000 26.820 ;
      RECT 9.200 31.235 9.500 32.820 ;
      RECT 9.200 32.820 15.000 33.120 ;
      RECT 10.000 14.240 10.300 14.740 ;
      RECT 10.000 19.380 16.800 19.680 ;
      RECT 10.000 20.640 16.800 20.940 ;
      RECT 10.000 25.580 10.300 26.080 ;
      RECT 10.700 2.785 21.800 4.340 ;
      RECT 10.700 35.980 21.800 37.535 ;
      RECT 12.100 1.640 12.400 2.140 ;
      RECT 12.100 38.180 12.400 38.680 ;
      RECT 14.200 14.240 14.500 14.740 ;
      RECT 14.200 25.580 14.500 26.080 ;
      RECT 14.225 9.085 16.075 10.640 ;
      RECT 14.225 15.385 16.075 16.940 ;
      RECT 14.225 23.380 16.075 24.935 ;
      RECT 14.225 29.680 16.075 31.235 ;
      RECT 15.000 7.200 15.300 9.085 ;
      RECT 15.000 13.500 15.300 15.385 ;
      RECT 15.000 17.600 21.100 18.100 ;
      RECT 15.000 24.935 15.300 26.820 ;
      RECT 15.000 31.235 15.300 33.120 ;
      RECT 15.800 31.880 16.100 32.380 ;
      RECT 18.995 10.145 20.105 10.435 ;
      RECT 18.995 11.405 20.105 11.695 ;
      RECT 18.995 28.625 20.105 28.915 ;
      RECT 18.995 29.885 20.105 30.175 ;
      RECT 20.025 15.385 21.875 16.940 ;
      RECT 20.025 23.380 21.875 24.935 ;
      RECT 20.800 12.660 21.100 15.385 ;
      RECT 20.800 24.935 21.100 27.660 ;
      RECT 21.600 14.240 21.900 14.740 ;
      RECT 21.600 25.580 21.900 26.080 ;
    LAYER Metal3 ;
      RECT 2.600 14.240 2.900 14.740 ;
      RECT 2.600 25.580 2.900 26.080 ;
      RECT 4.395 11.405 5.505 11.695 ;
      RECT 4.395 28.625 5.505 28.915 ;
      RECT 4.645 17.705 5.755 17.995 ;
      RECT 4.645 22.325 5.755 22.615 ;
      RECT 4.950 11.695 5.450 17.705 ;
      RECT 4.950 22.615 5.450 28.625 ;
      RECT 6.300 17.600 6.600 18.100 ;
      RECT 6.300 22.220 6.600 22.720 ;
      RECT 7.700 17.700 8.000 18.840 ;
      RECT 7.700 21.480 8.000 22.620 ;
      RECT 8.400 7.940 8.700 8.440 ;
      RECT 8.400 31.880 8.700 32.380 ;
      RECT 10.000 14.340 10.300 19.680 ;
      RECT 10.000 20.640 10.300 25.980 ;
      RECT 12.100 1.640 12.400 2.140 ;
      RECT 12.100 38.180 12.400 38.680 ;
      RECT 14.200 14.340 14.500 18.840 ;
      RECT 14.200 21.480 14.500 25.980 ;
      RECT 15.800 7.940 16.100 8.440 ;
      RECT 15.800 31.880 16.100 32.380 ;
      RECT 16.500 17.700 16.800 19.680 ;
      RECT 16.500 20.640 16.800 22.620 ;
      RECT 17.900 17.600 18.200 18.100 ;
      RECT 17.900 22.220 18.200 22.720 ;
      RECT 18.745 17.705 19.855 17.995 ;
      RECT 18.745 22.325 19.855 22.615 ;
      RECT 18.995 11.405 20.105 11.695 ;
      RECT 18.995 28.625 20.105 28.915 ;
      RECT 19.050 11.695 19.550 17.705 ;
      RECT 19.050 22.615 19.550 28.625 ;
      RECT 21.600 14.240 21.900 14.740 ;
      RECT 21.600 25.580 21.900 26.080 ;
    LAYER Metal4 ;
      RECT 2.600 14.240 2.900 14.740 ;
      RECT 2.600 18.200 2.900 26.080 ;
      RECT 3.550 14.240 3.850 22.120 ;
      RECT 6.300 17.600 6.600 18.700 ;
      RECT 6.300 19.340 6.600 22.720 ;
      RECT 8.400 7.940 8.700 10.240 ;
      RECT 8.400 31.880 8.700 32.380 ;
      RECT 9.350 8.840 9.650 32.380 ;
      RECT 15.800 7.940 16.100 9.340 ;
      RECT 15.800 9.740 16.100 32.380 ;
      RECT 17.900 17.600 18.200 20.980 ;
      RECT 17.900 21.620 18.200 22.720 ;
      RECT 21.600 14.240 21.900 19.840 ;
      RECT 21.600 20.480 21.900 26.080 ;
    LAYER Metal5 ;
      RECT 2.500 14.340 3.950 14.640 ;
      RECT 2.500 18.300 6.700 18.600 ;
      RECT 3.450 21.720 18.300 22.020 ;
      RECT 6.200 19.440 22.000 19.740 ;
      RECT 8.300 9.840 16.200 10.140 ;
      RECT 8.300 31.980 9.750 32.280 ;
      RECT 9.250 8.940 16.200 9.240 ;
      RECT 17.800 20.580 22.000 20.880 ;
  END
END cml_div2

END LIBRARY
