# LEF block of capture_ff, written by python -m lodeslice.views.lef from capture_ff.gds.
# Generated: do not edit (lode-slice specification, section 5).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO capture_ff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN capture_ff 0 0 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.505 1.860 2.785 2.020 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 0.500 0.440 3.280 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.545 1.860 4.360 2.020 ;
        RECT 4.360 0.500 4.520 3.280 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
        RECT 1.810 2.680 1.970 3.560 ;
        RECT 3.850 3.020 4.010 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 1.810 0.220 1.970 0.760 ;
        RECT 3.850 0.220 4.010 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.790 0.500 0.950 3.280 ;
      RECT 0.950 1.420 2.275 1.580 ;
      RECT 1.130 2.310 1.460 2.570 ;
      RECT 1.220 0.485 1.540 0.775 ;
      RECT 1.220 3.005 1.540 3.295 ;
      RECT 1.300 0.775 1.460 1.200 ;
      RECT 1.300 2.570 1.460 3.005 ;
      RECT 1.460 1.040 2.785 1.200 ;
      RECT 2.240 0.485 2.560 0.775 ;
      RECT 2.240 3.005 2.560 3.295 ;
      RECT 2.750 0.485 3.070 0.775 ;
      RECT 2.750 1.385 4.020 1.675 ;
      RECT 2.750 3.005 3.070 3.295 ;
      RECT 3.260 0.485 3.580 0.775 ;
      RECT 3.260 3.005 3.580 3.295 ;
      RECT 4.020 1.330 4.180 1.675 ;
    LAYER Metal2 ;
      RECT 1.280 0.485 1.480 3.295 ;
      RECT 2.300 0.485 2.500 3.295 ;
      RECT 2.810 0.485 3.010 3.295 ;
      RECT 3.320 0.485 3.520 3.295 ;
  END
END capture_ff

END LIBRARY
