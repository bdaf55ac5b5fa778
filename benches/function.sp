* function.sp    power-up, trim search and decisions of the whole macro

.include spice/trim_controller.spice
.include spice/riobulkcomp.spice
.include spice/wireloads.spice
.param vdd = 1.2
.param vcm = 0.55
.csparam vdd = {vdd}
.csparam vcm = {vcm}

* ---------------------------------------------------------------------------
* Supply ramp, reference and loads
* ---------------------------------------------------------------------------
vdd   VDD   0     pwl(0 0 2u {vdd})
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p
xload nc    OUT   VDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Clock, reset and test
* ---------------------------------------------------------------------------
* 2 MHz clock, with reset and test edges between clock edges so that the
* synchronisers never sample an input mid-edge
vclk  CLK   0     pulse(0 {vdd} 0.25u 1n 1n 249n 500n)
vrst  RST_N 0     pwl(0 0 3.1u 0 3.101u {vdd})
vtest TEST  0     pwl(0 0 4.1u 0 4.101u {vdd} 28.1u {vdd} 28.101u 0)

* ---------------------------------------------------------------------------
* Inputs through 10 kOhm, held at REF during the search
* ---------------------------------------------------------------------------
* decisions every 1 us from 30 us: +10 -10 +20 -20 +30 -30 +50 -50 mV,
* then +15 and +50 mV with code 16 burned
vinp  inps  0     pwl(0 {vcm} 30u {vcm}
+ 30.001u {vcm+0.01}  31u {vcm+0.01}  31.001u {vcm-0.01}
+ 32u {vcm-0.01}      32.001u {vcm+0.02} 33u {vcm+0.02} 33.001u {vcm-0.02}
+ 34u {vcm-0.02}      34.001u {vcm+0.03} 35u {vcm+0.03} 35.001u {vcm-0.03}
+ 36u {vcm-0.03}      36.001u {vcm+0.05} 37u {vcm+0.05} 37.001u {vcm-0.05}
+ 38u {vcm-0.05}      38.001u {vcm+0.015} 39u {vcm+0.015} 39.001u {vcm+0.05})
vinn  inns  0     {vcm}
vref  refs  0     {vcm}
rinp  inps  INP   10k
rinn  inns  INN   10k
rref  refs  REF   10k

* ---------------------------------------------------------------------------
* Burned code
* ---------------------------------------------------------------------------
* The tester burns the search result until 38 us and code 16 after it. Code
* 16 alone puts the trip near +32 mV, so +15 mV must read low and +50 mV
* high. That holds only if bit 4 reaches the DAC with its own weight.
vburn burn  0     pwl(0 0 38u 0 38.001u 1)
bf0   FUSE0 0     v = (1 - v(burn)) * v(CODE0)
bf1   FUSE1 0     v = (1 - v(burn)) * v(CODE1)
bf2   FUSE2 0     v = (1 - v(burn)) * v(CODE2)
bf3   FUSE3 0     v = (1 - v(burn)) * v(CODE3)
bf4   FUSE4 0     v = (1 - v(burn)) * v(CODE4) + v(burn) * v(VDD)
bf5   FUSE5 0     v = (1 - v(burn)) * v(CODE5)

xdut  VDD VSS INP INN REF IBIAS OUT CLK RST_N TEST
+     FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5
+     CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE 0 0 VDD riobulkcomp

* Dynamic gmin stepping by factors of 3 rather than 10 finds the cold
* operating point in about a quarter of the iterations.
.option gminfactor=3

.control
set num_threads = 1
save OUT DONE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5

* Every clock, reset, test and input edge is a breakpoint, and the error
* control shortens the step through each move of OUT, so the step is only
* held under 5 ns between them.
tran 1n 40u 0 5n
let half = vdd / 2

* ---------------------------------------------------------------------------
* Search result
* ---------------------------------------------------------------------------
meas tran done_v  find v(DONE)  at=29.5u
meas tran code0_v find v(CODE0) at=29.5u
meas tran code1_v find v(CODE1) at=29.5u
meas tran code2_v find v(CODE2) at=29.5u
meas tran code3_v find v(CODE3) at=29.5u
meas tran code4_v find v(CODE4) at=29.5u
meas tran code5_v find v(CODE5) at=29.5u
let code = (code0_v gt half) + 2 * (code1_v gt half) + 4 * (code2_v gt half)
let code = code + 8 * (code3_v gt half) + 16 * (code4_v gt half) + 32 * (code5_v gt half)
let done = done_v gt half

* ---------------------------------------------------------------------------
* Decisions, 0.9 us into each step
* ---------------------------------------------------------------------------
meas tran out1_v find v(OUT) at=30.9u
meas tran out2_v find v(OUT) at=31.9u
meas tran out3_v find v(OUT) at=32.9u
meas tran out4_v find v(OUT) at=33.9u
meas tran out5_v find v(OUT) at=34.9u
meas tran out6_v find v(OUT) at=35.9u
meas tran out7_v find v(OUT) at=36.9u
meas tran out8_v find v(OUT) at=37.9u
let wrong = (out1_v lt half) + (out2_v gt half) + (out3_v lt half) + (out4_v gt half)
let wrong = wrong + (out5_v lt half) + (out6_v gt half) + (out7_v lt half) + (out8_v gt half)
meas tran out9_v  find v(OUT) at=38.9u
meas tran out10_v find v(OUT) at=39.9u
let wrong = wrong + (out9_v gt half) + (out10_v lt half)
let errors = wrong + (done lt 1)
echo "code = $&code"
echo "done = $&done"
echo "wrong_decisions = $&wrong"
echo "errors = $&errors"
.endc
.end
