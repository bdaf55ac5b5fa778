* search.sp    one trim search from set sources about REF

.param vcm   = 0.55
.param vp    = 0.55
.param vn    = 0.55
.param rp    = 10k
.param rn    = 10k
.param noise = 0
.param hyst  = 0
.csparam vdd = {vdd}

* ---------------------------------------------------------------------------
* Supply, reference and loads
* ---------------------------------------------------------------------------
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p
xload nc    OUT   VDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Clock, reset and test
* ---------------------------------------------------------------------------
* Reset and test edges sit between clock edges so that the synchronisers
* never sample an input mid-edge.
vclk  CLK   0     pulse(0 {vdd} 0.25u 1n 1n 249n 500n)
vrst  RST_N 0     pwl(0 0 1.1u 0 1.101u {vdd})
vtest TEST  0     pwl(0 0 2.1u 0 2.101u {vdd})

* ---------------------------------------------------------------------------
* Sources and reference
* ---------------------------------------------------------------------------
vinp  inps  0     {vp}
vinn  inns  0     {vn}
vref  refs  0     {vcm}
vhyst HYST  0     {hyst * vdd}
rinp  inps  INP   {rp}
rinn  inns  INN   {rn}
rref  refs  REF   10k

* With the series gate planted closed, the transient stopped with
* 'timestep too small' at an input well junction. A 1 TOhm shunt on each
* node lets it run and moves no figure.
.option rshunt=1e12

xdut  VDD VSS INP INN REF IBIAS OUT CLK RST_N TEST
+     0 0 0 0 0 0
+     CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE HYST HYST VDD riobulkcomp

.control
set num_threads = 1
save DONE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 INP INN
tran 2n 25u
let half = vdd / 2

* ---------------------------------------------------------------------------
* Code after the search
* ---------------------------------------------------------------------------
meas tran done_v find v(DONE)  at=24.9u
meas tran c0     find v(CODE0) at=24.9u
meas tran c1     find v(CODE1) at=24.9u
meas tran c2     find v(CODE2) at=24.9u
meas tran c3     find v(CODE3) at=24.9u
meas tran c4     find v(CODE4) at=24.9u
meas tran c5     find v(CODE5) at=24.9u
meas tran inp_v  find v(INP)   at=20u
meas tran inn_v  find v(INN)   at=20u
let code = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half)
let code = code + 8 * (c3 gt half) + 16 * (c4 gt half) + 32 * (c5 gt half)
let done = done_v gt half
let pins_mv = 1000 * (inp_v - inn_v)
echo "search_code = $&code"
echo "search_done = $&done"
echo "search_pins_mv = $&pins_mv"
.endc
.end
