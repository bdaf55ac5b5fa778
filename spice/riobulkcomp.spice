* --------------------------------------------------------------------------
* riobulkcomp.spice    comparator macro top level
* --------------------------------------------------------------------------

* analog core with trim and test inputs
.subckt riobulkcomp_core VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 EN
xbias       VDD VSS IBIAS en_local enb_local pbias pcasc nbias vg bias
xpreamp     VDD VSS wp wn vg g1 g2 pbias pcasc outa g78 preamp
xtrimdac    VDD VSS pbias pcasc t0 t1 t2 t3 t4 t5 test_local g1 g2 trimdac
xstage2     VDD VSS outa g78 out2 stage2
xbuffer     VDD VSS out2 pbias nbias OUT buffer
xtestswitch VDD VSS INP INN wp wn REF test_local testswitch
xhyst       VDD VSS pbias pcasc nbias vg g1 g2 OUT h0 h1 test_local hysteresis
xwake       VDD VSS pbias pcasc enb_local out2 wake

* input wells to substrate, one diode for each drawn well of the preamp
* (4.04 um by 5.61 um), because Magic does not extract the n-well junction
xd1a        wp  VSS ddnwpsub w=4.04u l=5.61u
xd1b        wp  VSS ddnwpsub w=4.04u l=5.61u
xd2a        wn  VSS ddnwpsub w=4.04u l=5.61u
xd2b        wn  VSS ddnwpsub w=4.04u l=5.61u

* estimated wire loads
xwbias       VSS IBIAS pbias pcasc nbias vg wireloads_bias
xwstage2     VSS out2                      wireloads_stage2
xwbuffer     VSS OUT                       wireloads_buffer
xwtestswitch VSS REF test_local            wireloads_testswitch
xwroutes     VSS INP INN wp wn outa g1 g2  wireloads_routes
xwwake       VSS en_local enb_local        wireloads_wake

* digital inputs through kit buffers
xbt0  t0         TRIM0 VDD VSS sg13g2_buf_1
xbt1  t1         TRIM1 VDD VSS sg13g2_buf_1
xbt2  t2         TRIM2 VDD VSS sg13g2_buf_1
xbt3  t3         TRIM3 VDD VSS sg13g2_buf_1
xbt4  t4         TRIM4 VDD VSS sg13g2_buf_1
xbt5  t5         TRIM5 VDD VSS sg13g2_buf_1
xbtt  test_local TEST  VDD VSS sg13g2_buf_1
xbh0  h0         HYST0 VDD VSS sg13g2_buf_1
xbh1  h1         HYST1 VDD VSS sg13g2_buf_1
xben  en_local   EN    VDD VSS sg13g2_buf_1
xbenb enb_local  en_local VDD VSS sg13g2_inv_1
.ends

* macro with its trim controller
.subckt riobulkcomp VDD VSS INP INN REF IBIAS OUT CLK RST_N TEST
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE HYST0 HYST1 EN
xcore    VDD VSS INP INN REF IBIAS TEST trim0 trim1 trim2 trim3 trim4 trim5 OUT
+        HYST0 HYST1 EN riobulkcomp_core
xcontrol VDD VSS CLK RST_N TEST EN OUT FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5
+        trim0 trim1 trim2 trim3 trim4 trim5
+        CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE trim_controller
.ends
