* row_between_taps: capture_ff placed between two tap_row in one row, the case in which DRC, LVS and
* the extraction judge it (lode-slice specification, section 6: each tapless row cell between tap
* cells; cells/capture_ff/cell.yaml, tests.case). Hand-written: the taps tie the p-well to VSS and
* the n-well to VDD, which is how capture_ff's MOS bodies reach its supplies.
.INCLUDE ../tap_row/tap_row.cdl
.INCLUDE capture_ff.cdl
.SUBCKT row_between_taps Q D CLK VDD VSS
XT0 VDD VSS tap_row
XF Q D CLK VDD VSS capture_ff
XT1 VDD VSS tap_row
.ENDS row_between_taps
