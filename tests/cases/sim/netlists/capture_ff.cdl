* capture_ff: negative-edge master-slave flip-flop of "Design and Analysis of Low Power Master Slave
* Flip-Flops", section 3 (the proposed flip-flop), reconstructed from its text (its figures are
* missing; cells/capture_ff/notes.md says what the text fixes and what was inferred) and re-sized
* for 1.2 V in IHP SG13G2 (hand-written CDL).
* Master: transmission gate TG1 (MN1/MP1) passes D to M while CLK is high; INV1 (MN2/MP2) drives
*   N = not M. No feedback: M is dynamic while CLK is low.
* Slave: transmission gate TG2 (MN3/MP3) passes N to S while CLK is low; INV2 (MN4/MP4) drives
*   Q = not S. Feedback only in the slave: INV3 (MN5/MP5) drives F = not Q, and the PMOS MPF, gated
*   by CLKB, closes F onto S while CLK is high (the slave holds).
* So Q takes D at each falling edge of CLK and holds through the rising one.
* 11 transistors (TG1, INV1, TG2, INV2, INV3, MPF), 5 of them clocked (TG1, TG2, MPF), as the
* paper counts; the cell's one clock pin needs the local clock inverter MNC/MPC (CLKB = not CLK),
* which the paper leaves out of its count: 13 transistors in all.
* No substrate or well ties (lode-slice specification, section 2: tap_row supplies them).
.SUBCKT capture_ff Q D CLK VDD VSS
MNC CLKB CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPC CLKB CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 D CLK M VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 D CLKB M VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN2 N M VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 N M VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN3 N CLKB S VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 N CLK S VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN4 Q S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 Q S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 F Q VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP5 F Q VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPF S CLKB F VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
.ENDS capture_ff
