* tap_row: the substrate and well ties of lode-slice's tapless row cells (lode-slice specification,
* section 2: row cells carry no ties, and the process kit has no tap cell). A p+ tie in the p-well
* region to VSS and an n+ tie in the n-well to VDD; hand-written CDL.
.SUBCKT tap_row VDD VSS
.ENDS tap_row
