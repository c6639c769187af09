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
        RECT 2.300 0.200 21.960 1.400 ;
    END
  END GND
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.025 15.385 21.875 16.940 ;
        RECT 20.550 11.145 24.015 12.345 ;
        RECT 20.550 12.345 21.750 15.385 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.485 11.145 3.950 12.345 ;
        RECT 2.625 15.385 4.475 16.940 ;
        RECT 2.750 12.345 3.950 15.385 ;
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
        RECT 2.550 1.640 3.350 18.950 ;
        RECT 2.550 18.950 22.200 19.960 ;
        RECT 3.350 10.340 5.340 10.740 ;
        RECT 19.105 2.290 22.200 3.090 ;
        RECT 19.160 10.340 22.200 10.740 ;
        RECT 22.200 0.000 24.200 20.160 ;
    END
  END VCC
  OBS
    LAYER Metal1 ;
      RECT 0.420 4.385 2.480 5.090 ;
      RECT 0.420 11.645 2.480 12.350 ;
      RECT 0.520 13.640 0.780 19.150 ;
      RECT 0.820 1.635 2.080 2.340 ;
      RECT 0.820 2.925 2.080 3.630 ;
      RECT 1.725 17.180 4.475 17.420 ;
      RECT 1.725 17.420 4.125 19.910 ;
      RECT 2.575 14.910 4.525 15.150 ;
      RECT 3.200 15.385 3.900 16.940 ;
      RECT 4.210 0.380 5.470 1.085 ;
      RECT 4.210 7.680 5.470 8.385 ;
      RECT 4.230 14.340 4.470 14.910 ;
      RECT 4.510 10.390 5.470 10.690 ;
      RECT 4.510 12.050 5.470 12.350 ;
      RECT 8.375 8.610 10.325 8.850 ;
      RECT 8.375 14.910 10.325 15.150 ;
      RECT 8.425 10.880 10.275 11.120 ;
      RECT 8.425 11.120 9.625 11.605 ;
      RECT 8.425 17.180 10.275 17.420 ;
      RECT 8.430 8.040 8.670 8.610 ;
      RECT 8.500 2.310 16.000 2.550 ;
      RECT 8.550 4.590 15.950 5.030 ;
      RECT 8.630 11.605 8.870 14.910 ;
      RECT 9.000 9.085 9.700 10.640 ;
      RECT 9.000 15.385 9.700 16.940 ;
      RECT 9.000 17.420 9.700 17.995 ;
      RECT 9.125 2.785 9.825 4.340 ;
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
      RECT 14.800 17.420 15.500 17.995 ;
      RECT 14.875 11.120 16.075 11.605 ;
      RECT 15.630 11.605 15.870 14.910 ;
      RECT 15.830 8.040 16.070 8.610 ;
      RECT 19.030 2.285 20.290 2.990 ;
      RECT 19.030 3.575 20.290 4.280 ;
      RECT 19.030 10.390 19.990 10.690 ;
      RECT 19.030 12.050 19.990 12.350 ;
      RECT 19.280 4.660 20.040 4.960 ;
      RECT 19.280 8.570 20.040 8.870 ;
      RECT 19.975 14.910 21.925 15.150 ;
      RECT 20.025 17.180 22.775 17.420 ;
      RECT 20.030 14.340 20.270 14.910 ;
      RECT 20.375 17.420 22.775 19.910 ;
      RECT 20.600 15.385 21.300 16.940 ;
      RECT 21.120 0.640 24.080 0.940 ;
      RECT 21.120 1.700 24.080 2.000 ;
      RECT 22.020 4.385 24.080 5.090 ;
      RECT 22.020 11.645 24.080 12.350 ;
    LAYER Metal2 ;
      RECT 0.335 0.200 22.815 1.400 ;
      RECT 0.335 4.390 2.415 5.090 ;
      RECT 0.500 13.640 0.800 19.150 ;
      RECT 0.895 1.640 3.350 2.440 ;
      RECT 0.895 2.830 7.950 3.630 ;
      RECT 2.165 19.105 2.550 19.805 ;
      RECT 2.550 18.950 24.050 19.960 ;
      RECT 4.200 14.240 4.500 14.740 ;
      RECT 4.285 7.580 6.500 8.380 ;
      RECT 4.640 10.395 5.340 10.685 ;
      RECT 4.640 12.055 5.340 12.345 ;
      RECT 4.640 17.650 9.700 18.050 ;
      RECT 5.700 8.380 6.500 12.450 ;
      RECT 5.700 12.450 14.225 13.210 ;
      RECT 7.250 10.905 9.125 11.705 ;
      RECT 8.425 9.085 9.475 10.640 ;
      RECT 8.425 15.385 10.275 16.940 ;
      RECT 8.550 2.785 15.550 4.340 ;
      RECT 9.150 13.450 18.845 13.850 ;
      RECT 9.150 13.850 9.550 15.385 ;
      RECT 9.475 9.085 10.275 12.450 ;
      RECT 12.100 1.640 12.400 2.140 ;
      RECT 14.225 9.085 16.075 10.640 ;
      RECT 14.225 10.640 15.025 13.210 ;
      RECT 14.225 15.385 16.075 16.940 ;
      RECT 14.800 17.650 19.860 18.050 ;
      RECT 14.950 13.850 15.350 15.385 ;
      RECT 15.145 4.610 20.010 5.010 ;
      RECT 15.375 10.905 17.250 11.705 ;
      RECT 15.550 1.650 15.950 4.340 ;
      RECT 15.950 1.650 22.575 2.050 ;
      RECT 16.550 3.480 20.215 4.280 ;
      RECT 18.555 8.520 20.010 8.920 ;
      RECT 19.105 2.290 20.215 2.990 ;
      RECT 19.160 10.395 19.860 10.685 ;
      RECT 19.160 12.055 19.860 12.345 ;
      RECT 20.000 14.240 20.300 14.740 ;
      RECT 22.085 4.390 24.015 5.090 ;
      RECT 22.815 0.200 24.015 4.390 ;
    LAYER Metal3 ;
      RECT 4.200 14.340 4.790 14.640 ;
      RECT 4.640 12.055 5.340 12.345 ;
      RECT 4.640 17.705 5.340 17.995 ;
      RECT 4.790 12.345 5.190 17.705 ;
      RECT 7.200 2.930 8.000 11.605 ;
      RECT 12.100 1.640 12.400 2.140 ;
      RECT 16.500 3.580 17.300 11.605 ;
      RECT 18.145 13.505 18.500 13.795 ;
      RECT 18.500 8.520 18.900 13.850 ;
      RECT 18.900 8.575 19.255 8.865 ;
      RECT 19.160 12.055 19.860 12.345 ;
      RECT 19.160 17.705 19.860 17.995 ;
      RECT 19.310 12.345 19.710 17.705 ;
      RECT 19.710 14.340 20.350 14.640 ;
  END
END cml_buf

END LIBRARY
