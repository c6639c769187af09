# LEF block of bias_ref, written by python -m lodeslice.views.lef from bias_ref.gds.
# Generated: do not edit (lode-slice specification, section 5).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_ref
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias_ref 0 0 ;
  SIZE 24.500 BY 20.160 ;
  SYMMETRY X Y ;
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.300 0.000 2.300 20.160 ;
    END
  END GND
  PIN VB
    DIRECTION OUTPUT ;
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
      RECT 1.170 7.760 1.430 13.270 ;
      RECT 3.225 9.030 5.175 9.270 ;
      RECT 3.275 11.300 5.125 11.540 ;
      RECT 3.800 11.540 4.600 12.115 ;
      RECT 3.850 9.505 4.550 11.060 ;
      RECT 4.880 8.460 5.120 9.030 ;
      RECT 15.270 0.900 16.230 1.605 ;
      RECT 15.270 13.055 16.230 13.760 ;
    LAYER Metal2 ;
      RECT 1.150 7.760 1.450 9.890 ;
      RECT 1.150 9.890 3.275 10.690 ;
      RECT 1.150 10.690 1.450 13.270 ;
      RECT 3.275 9.505 5.125 11.060 ;
      RECT 3.800 11.770 12.450 12.170 ;
      RECT 4.850 8.460 12.050 8.760 ;
      RECT 12.050 0.905 16.100 1.605 ;
      RECT 12.050 1.605 12.450 11.770 ;
      RECT 15.400 13.055 23.550 13.755 ;
    LAYER Metal3 ;
      RECT 12.100 10.040 12.400 10.540 ;
  END
END bias_ref

END LIBRARY
