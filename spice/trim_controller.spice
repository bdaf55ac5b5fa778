* --------------------------------------------------------------------------
* trim_controller.spice    trim controller RTL inside ngspice
* --------------------------------------------------------------------------
* The RTL runs in Icarus through d_cosim and needs build/trim_controller.vvp
* (make all). ivlng runs one simulation a process, so a deck holds only one
* instance. The bridges switch at vdd/2, so the deck must define vdd.
* XSPICE delays default to 1 ns. The bridge and d_cosim delays are set to
* 10 ps here, and the outputs rise in 1 ns into the kit buffers.

.subckt trim_controller VDD VSS CLK RST_N TEST EN OUT
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE

* analog to digital
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(TEST VSS) %vd(EN VSS) %vd(OUT VSS)
+ %vd(FUSE5 VSS) %vd(FUSE4 VSS) %vd(FUSE3 VSS) %vd(FUSE2 VSS)
+ %vd(FUSE1 VSS) %vd(FUSE0 VSS)]
+ [d_clk d_rst_n d_test d_en d_out d_fuse5 d_fuse4 d_fuse3 d_fuse2 d_fuse1
+ d_fuse0]
+ tc_adc
.model tc_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Icarus maps the vectors to the module's ports in declaration order,
* buses most significant bit first.
acore [d_clk d_rst_n d_test d_en d_out d_fuse5 d_fuse4 d_fuse3 d_fuse2
+ d_fuse1 d_fuse0]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done]
+ tc_core
.model tc_core d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/trim_controller.vvp"] delay=10p

* digital to analog
aout [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_done]
+ [a_trim0 a_trim1 a_trim2 a_trim3 a_trim4 a_trim5
+ a_code0 a_code1 a_code2 a_code3 a_code4 a_code5 a_done]
+ tc_dac
.model tc_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

* output buffers
xbt0  TRIM0  a_trim0  VDD VSS sg13g2_buf_1
xbt1  TRIM1  a_trim1  VDD VSS sg13g2_buf_1
xbt2  TRIM2  a_trim2  VDD VSS sg13g2_buf_1
xbt3  TRIM3  a_trim3  VDD VSS sg13g2_buf_1
xbt4  TRIM4  a_trim4  VDD VSS sg13g2_buf_1
xbt5  TRIM5  a_trim5  VDD VSS sg13g2_buf_1
xbc0  CODE0  a_code0  VDD VSS sg13g2_buf_1
xbc1  CODE1  a_code1  VDD VSS sg13g2_buf_1
xbc2  CODE2  a_code2  VDD VSS sg13g2_buf_1
xbc3  CODE3  a_code3  VDD VSS sg13g2_buf_1
xbc4  CODE4  a_code4  VDD VSS sg13g2_buf_1
xbc5  CODE5  a_code5  VDD VSS sg13g2_buf_1
xbd   DONE   a_done   VDD VSS sg13g2_buf_1
.ends
