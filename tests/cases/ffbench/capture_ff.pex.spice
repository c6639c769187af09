* FIXTURE for tests/test_ffbench.py: capture_ff written by hand from cells/capture_ff/capture_ff.cdl
* in the form klayout-pex writes (ports in its own order, inner nets numbered, X$ device calls,
* continuation lines, coupling capacitors of invented values). Not an extraction of any layout.
.SUBCKT capture_ff D CLK Q VSS VDD
X$1 \$5 CLK VSS VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07 as=1.428e-13
+ ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
X$2 \$5 CLK VDD VDD sg13_lv_pmos w=6.4e-07 l=1.3e-07 as=2.176e-13
+ ad=2.176e-13 ps=1.96e-06 pd=1.96e-06
X$3 D CLK \$6 VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07 as=1.428e-13 ad=7.98e-14
+ ps=1.52e-06 pd=8e-07
X$4 D \$5 \$6 VDD sg13_lv_pmos w=4.2e-07 l=1.3e-07 as=1.428e-13 ad=7.98e-14
+ ps=1.52e-06 pd=8e-07
X$5 \$7 \$6 VSS VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07 as=1.428e-13 ad=1.428e-13
+ ps=1.52e-06 pd=1.52e-06
X$6 \$7 \$6 VDD VDD sg13_lv_pmos w=6.4e-07 l=1.3e-07 as=2.176e-13 ad=2.176e-13
+ ps=1.96e-06 pd=1.96e-06
X$7 \$7 \$5 \$8 VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07 as=7.98e-14 ad=1.428e-13
+ ps=8e-07 pd=1.52e-06
X$8 \$7 CLK \$8 VDD sg13_lv_pmos w=4.2e-07 l=1.3e-07 as=7.98e-14 ad=1.428e-13
+ ps=8e-07 pd=1.52e-06
X$9 Q \$8 VSS VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07 as=2.516e-13 ad=2.516e-13
+ ps=2.16e-06 pd=2.16e-06
X$10 Q \$8 VDD VDD sg13_lv_pmos w=1.12e-06 l=1.3e-07 as=3.808e-13 ad=3.808e-13
+ ps=2.92e-06 pd=2.92e-06
X$11 \$9 Q VSS VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07 as=1.428e-13 ad=1.428e-13
+ ps=1.52e-06 pd=1.52e-06
X$12 \$9 Q VDD VDD sg13_lv_pmos w=4.2e-07 l=1.3e-07 as=1.428e-13 ad=1.428e-13
+ ps=1.52e-06 pd=1.52e-06
X$13 \$8 \$5 \$9 VDD sg13_lv_pmos w=4.2e-07 l=1.3e-07 as=7.98e-14 ad=7.98e-14
+ ps=8e-07 pd=8e-07
Cext_1 \$6 VSS 0.35f
Cext_2 \$7 VSS 0.3f
Cext_3 \$8 VSS 0.3f
Cext_4 \$5 CLK 0.05f
Cext_5 \$6 D 0.04f
Cext_6 Q VSS 0.4f
Cext_7 \$9 VDD 0.2f
.ENDS capture_ff
