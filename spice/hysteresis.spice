* --------------------------------------------------------------------------
* hysteresis.spice    hysteresis units steered by the output
* --------------------------------------------------------------------------

* The units are of the trim DAC's kind (20 um long on pbias, cascoded on
* pcasc), so the width follows the trim step over process and
* temperature. A DAC unit (0.5u, about 32 nA at typ) moved from g1 to g2
* shifts the trip by one LSB, a little over 2 mV. A group of 2.5 units
* would give about 5.5 mV, so the devices are 0.57u where 2.5 units would
* be 0.625u, which centres the widths over the corners.
*
* Each half unit has a cascode for each side, and its steering switches
* sit between the unit and those cascodes. The cascodes' sources take the
* switches' channel charge, so an OUT edge no longer kicks g1 and g2, which
* only the 6.2 kOhm gate resistors hold. The switches are of minimum width
* and pass 36 nA with a few millivolts across them.
*
* Every group is split into two halves. A group that is off sends one half
* to g1 and the other to g2, so it adds nothing between the gates and the
* current into vg is the same in every HYST and TEST state. A group that
* is on sends both halves to the side that OUT selects.
.subckt hysteresis VDD VSS pbias pcasc nbias vg g1 g2 OUT HYST0 HYST1 TEST

* ---------------------------------------------------------------------------
* Setting decode
* ---------------------------------------------------------------------------
* 01 steers group A, 10 groups A and B, 11 all three. TEST high turns every
* group off, so the search sees the bare trip.
xtestb  testb  TEST         VDD VSS sg13g2_inv_1
xany    any    HYST0 HYST1  VDD VSS sg13g2_or2_1
xona    ona    any   testb  VDD VSS sg13g2_and2_1
xonb    onb    HYST1 testb  VDD VSS sg13g2_and2_1
xonc    onc    HYST0 onb    VDD VSS sg13g2_and2_1

* ---------------------------------------------------------------------------
* Output sense
* ---------------------------------------------------------------------------
xsenseb outb   OUT          VDD VSS sg13g2_inv_1
xsense  sense  outb         VDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Steering gates
* ---------------------------------------------------------------------------
* OUT high moves the units to g1, which lowers the trip. For the first
* half of a group, the gate of its g1 switch is nand(on, sense). For the
* second half it is and(on, outb), so that half goes to g1 whenever the
* group is off and the first half to g2.
xa1     a1     ona   sense  VDD VSS sg13g2_nand2_1
xa1b    a1b    a1           VDD VSS sg13g2_inv_1
xa2b    a2b    ona   outb   VDD VSS sg13g2_nand2_1
xa2     a2     a2b          VDD VSS sg13g2_inv_1
xb1     b1     onb   sense  VDD VSS sg13g2_nand2_1
xb1b    b1b    b1           VDD VSS sg13g2_inv_1
xb2b    b2b    onb   outb   VDD VSS sg13g2_nand2_1
xb2     b2     b2b          VDD VSS sg13g2_inv_1
xc1     c1     onc   sense  VDD VSS sg13g2_nand2_1
xc1b    c1b    c1           VDD VSS sg13g2_inv_1
xc2b    c2b    onc   outb   VDD VSS sg13g2_nand2_1
xc2     c2     c2b          VDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Group A, 2.5 units
* ---------------------------------------------------------------------------
XUA1 ua1 pbias VDD VDD sg13_lv_pmos w=0.57u  l=20u   ng=1 m=1
XSA1 sa1 a1    ua1 VDD sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=1
XTA1 ta1 a1b   ua1 VDD sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=1
XKA1 g1  pcasc sa1 VDD sg13_lv_pmos w=0.57u  l=1u    ng=1 m=1
XLA1 g2  pcasc ta1 VDD sg13_lv_pmos w=0.57u  l=1u    ng=1 m=1
XUA2 ua2 pbias VDD VDD sg13_lv_pmos w=0.57u  l=20u   ng=1 m=1
XSA2 sa2 a2    ua2 VDD sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=1
XTA2 ta2 a2b   ua2 VDD sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=1
XKA2 g1  pcasc sa2 VDD sg13_lv_pmos w=0.57u  l=1u    ng=1 m=1
XLA2 g2  pcasc ta2 VDD sg13_lv_pmos w=0.57u  l=1u    ng=1 m=1

* ---------------------------------------------------------------------------
* Group B, 2.5 units
* ---------------------------------------------------------------------------
XUB1 ub1 pbias VDD VDD sg13_lv_pmos w=0.57u  l=20u   ng=1 m=1
XSB1 sb1 b1    ub1 VDD sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=1
XTB1 tb1 b1b   ub1 VDD sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=1
XKB1 g1  pcasc sb1 VDD sg13_lv_pmos w=0.57u  l=1u    ng=1 m=1
XLB1 g2  pcasc tb1 VDD sg13_lv_pmos w=0.57u  l=1u    ng=1 m=1
XUB2 ub2 pbias VDD VDD sg13_lv_pmos w=0.57u  l=20u   ng=1 m=1
XSB2 sb2 b2    ub2 VDD sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=1
XTB2 tb2 b2b   ub2 VDD sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=1
XKB2 g1  pcasc sb2 VDD sg13_lv_pmos w=0.57u  l=1u    ng=1 m=1
XLB2 g2  pcasc tb2 VDD sg13_lv_pmos w=0.57u  l=1u    ng=1 m=1

* ---------------------------------------------------------------------------
* Group C, 5 units
* ---------------------------------------------------------------------------
XUC1 uc1 pbias VDD VDD sg13_lv_pmos w=1.14u  l=20u   ng=2 m=1
XSC1 sc1 c1    uc1 VDD sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=1
XTC1 tc1 c1b   uc1 VDD sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=1
XKC1 g1  pcasc sc1 VDD sg13_lv_pmos w=1.14u  l=1u    ng=2 m=1
XLC1 g2  pcasc tc1 VDD sg13_lv_pmos w=1.14u  l=1u    ng=2 m=1
XUC2 uc2 pbias VDD VDD sg13_lv_pmos w=1.14u  l=20u   ng=2 m=1
XSC2 sc2 c2    uc2 VDD sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=1
XTC2 tc2 c2b   uc2 VDD sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=1
XKC2 g1  pcasc sc2 VDD sg13_lv_pmos w=1.14u  l=1u    ng=2 m=1
XLC2 g2  pcasc tc2 VDD sg13_lv_pmos w=1.14u  l=1u    ng=2 m=1

* ---------------------------------------------------------------------------
* vg sink
* ---------------------------------------------------------------------------
* The 10 units return through the gate resistors into vg. This sink takes
* them and about as much again, so the vg follower keeps its current at
* slow_cold with every group on.
XMS  vg  nbias VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1 m=1
.ends
