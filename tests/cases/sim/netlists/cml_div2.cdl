* cml_div2: CML divide-by-2, the master-slave pair of cml_latch (hand-written CDL).
* Master XM: transparent while CK is low (its clock pair takes CKB on its CK pin and CK on CKB);
*   its data pair takes the slave's outputs (D = Q, DB = QB); outputs QM/QMB (inner nets).
* Slave XS: transparent while CK is high; its data pair takes the master's outputs crossed
*   (D = QMB, DB = QM): the one inversion of the loop. Its outputs are the cell's Q/QB.
* So Q changes state at every rising edge of CK (CK above CKB) and holds through the falling one.
* No followers between the latches: both data pairs sit at level 1 (the latch's own output level),
* both clock pairs at level 2 (CK/CKB come one Vbe down, from cml_buf). Flattened, the devices are
* named <latch device>_<M|S> (QT_M, QD1_S, ...). Substrate ties to GND.
.INCLUDE ../cml_latch/cml_latch.cdl
.SUBCKT cml_div2 CK CKB Q QB VB VCC GND
XM Q QB CKB CK QM QMB VB VCC GND cml_latch
XS QMB QM CK CKB Q QB VB VCC GND cml_latch
.ENDS cml_div2
