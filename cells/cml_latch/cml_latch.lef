# LEF block of cml_latch, written by python -m lodeslice.views.lef from cml_latch.gds.
# Generated: do not edit (lode-slice specification, section 5).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_latch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_latch 0 0 ;
  SIZE 24.500 BY 20.160 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.400 7.940 8.700 8.440 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.800 7.940 16.100 8.440 ;
    END
  END CKB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.600 14.240 2.900 14.740 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.600 14.240 21.900 14.740 ;
    END
  END DB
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
        RECT 15.000 17.600 21.100 18.100 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.400 17.600 9.500 18.100 ;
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
        RECT 4.395 9.785 22.200 10.385 ;
        RECT 4.395 10.385 5.505 10.435 ;
        RECT 18.995 10.385 20.105 10.435 ;
        RECT 22.200 0.000 24.200 20.160 ;
    END
  END VCC
  OBS
    LAYER Metal1 ;
      RECT 0.520 13.640 0.780 19.150 ;
      RECT 2.020 2.780 6.480 3.080 ;
      RECT 2.020 3.840 6.480 4.140 ;
      RECT 2.575 14.910 4.525 15.150 ;
      RECT 2.625 17.180 4.475 17.420 ;
      RECT 2.630 14.340 2.870 14.910 ;
      RECT 3.200 15.385 3.900 16.940 ;
      RECT 3.430 17.420 3.670 18.000 ;
      RECT 4.395 10.140 5.505 10.440 ;
      RECT 4.395 11.400 5.505 11.700 ;
      RECT 8.375 8.610 10.325 8.850 ;
      RECT 8.375 14.910 10.325 15.150 ;
      RECT 8.425 10.880 10.275 11.120 ;
      RECT 8.425 17.180 10.275 17.420 ;
      RECT 8.430 8.040 8.670 8.610 ;
      RECT 9.000 9.085 9.700 10.640 ;
      RECT 9.000 15.385 9.700 16.940 ;
      RECT 9.230 11.120 9.470 12.960 ;
      RECT 9.230 17.420 9.470 18.000 ;
      RECT 10.030 14.340 10.270 14.910 ;
      RECT 10.650 2.310 21.850 2.550 ;
      RECT 10.700 4.590 21.800 5.030 ;
      RECT 11.205 5.030 11.445 7.500 ;
      RECT 11.275 2.785 11.975 4.340 ;
      RECT 12.130 1.740 12.370 2.310 ;
      RECT 13.055 5.030 13.295 7.500 ;
      RECT 13.125 2.785 13.825 4.340 ;
      RECT 14.175 8.610 16.125 8.850 ;
      RECT 14.175 14.910 16.125 15.150 ;
      RECT 14.225 10.880 16.075 11.120 ;
      RECT 14.225 17.180 16.075 17.420 ;
      RECT 14.230 14.340 14.470 14.910 ;
      RECT 14.800 9.085 15.500 10.640 ;
      RECT 14.800 15.385 15.500 16.940 ;
      RECT 14.975 2.785 15.675 4.340 ;
      RECT 15.030 11.120 15.270 13.800 ;
      RECT 15.030 17.420 15.270 18.000 ;
      RECT 15.830 8.040 16.070 8.610 ;
      RECT 16.825 2.785 17.525 4.340 ;
      RECT 18.675 2.785 19.375 4.340 ;
      RECT 18.995 10.140 20.105 10.440 ;
      RECT 18.995 11.400 20.105 11.700 ;
      RECT 19.975 14.910 21.925 15.150 ;
      RECT 20.025 17.180 21.875 17.420 ;
      RECT 20.525 2.785 21.225 4.340 ;
      RECT 20.600 15.385 21.300 16.940 ;
      RECT 20.830 17.420 21.070 18.000 ;
      RECT 21.630 14.340 21.870 14.910 ;
    LAYER Metal2 ;
      RECT 0.500 13.640 0.800 19.150 ;
      RECT 0.950 2.580 5.010 3.280 ;
      RECT 2.625 15.385 4.475 16.940 ;
      RECT 3.400 12.660 20.800 12.960 ;
      RECT 3.400 12.960 3.700 15.385 ;
      RECT 3.490 3.690 10.700 4.290 ;
      RECT 4.395 10.145 5.505 10.435 ;
      RECT 4.395 11.405 5.505 11.695 ;
      RECT 7.700 18.540 14.500 18.840 ;
      RECT 8.425 9.085 10.275 10.640 ;
      RECT 8.425 15.385 10.275 16.940 ;
      RECT 9.200 7.200 15.000 7.500 ;
      RECT 9.200 7.500 9.500 9.085 ;
      RECT 9.200 13.500 15.000 13.800 ;
      RECT 9.200 13.800 9.500 15.385 ;
      RECT 10.000 14.240 10.300 14.740 ;
      RECT 10.000 19.380 16.800 19.680 ;
      RECT 10.700 2.785 21.800 4.340 ;
      RECT 12.100 1.640 12.400 2.140 ;
      RECT 14.200 14.240 14.500 14.740 ;
      RECT 14.225 9.085 16.075 10.640 ;
      RECT 14.225 15.385 16.075 16.940 ;
      RECT 15.000 7.200 15.300 9.085 ;
      RECT 15.000 13.500 15.300 15.385 ;
      RECT 18.995 10.145 20.105 10.435 ;
      RECT 18.995 11.405 20.105 11.695 ;
      RECT 20.025 15.385 21.875 16.940 ;
      RECT 20.800 12.660 21.100 15.385 ;
    LAYER Metal3 ;
      RECT 4.395 11.405 5.505 11.695 ;
      RECT 4.645 17.705 5.755 17.995 ;
      RECT 4.950 11.695 5.450 17.705 ;
      RECT 7.700 17.700 8.000 18.840 ;
      RECT 10.000 14.340 10.300 19.680 ;
      RECT 12.100 1.640 12.400 2.140 ;
      RECT 14.200 14.340 14.500 18.840 ;
      RECT 16.500 17.700 16.800 19.680 ;
      RECT 18.745 17.705 19.855 17.995 ;
      RECT 18.995 11.405 20.105 11.695 ;
      RECT 19.050 11.695 19.550 17.705 ;
  END
END cml_latch

END LIBRARY
