* commonmode.sp    decisions at 10 mV overdrive over common mode

.include spice/riobulkcomp.spice
.include spice/wireloads.spice
.param vdd = 1.2
.param vcm = 0.55
.param trip = 0
.param far = 0.1
.param near = 0.01
.csparam vdd = {vdd}
.csparam vcm = {vcm}

* ---------------------------------------------------------------------------
* Supply, reference and loads
* ---------------------------------------------------------------------------
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p
xload nc    OUT   VDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Inputs through 10 kOhm, 1 ns edges
* ---------------------------------------------------------------------------
* Each level is held 500 ns. OUT settled within 27 ns of a 10 mV step at
* every corner and common mode.
vinp  inps  0     dc {vcm} pwl(0 {vcm+trip-far} 0.5u {vcm+trip-far} 0.501u {vcm+trip+near}
+                             1u {vcm+trip+near} 1.001u {vcm+trip+far}
+                             1.5u {vcm+trip+far} 1.501u {vcm+trip-near})
vinn  inns  0     {vcm}
vref  refs  0     {vcm}
rinp  inps  INP   10k
rinn  inns  INN   10k
rref  refs  REF   10k

* mid-scale code, test low
vtest TEST  0     0
vt0   TRIM0 0     0
vt1   TRIM1 0     0
vt2   TRIM2 0     0
vt3   TRIM3 0     0
vt4   TRIM4 0     0
vt5   TRIM5 0     {vdd}

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT 0 0 VDD riobulkcomp_core

.control
set num_threads = 1
let half = vdd / 2

* ---------------------------------------------------------------------------
* Trip point by DC sweep, coarse then fine
* ---------------------------------------------------------------------------
save OUT
let lo = vcm - 0.15
let hi = vcm + 0.15
dc vinp $&lo $&hi 1m
meas dc coarse when v(OUT)=$&half cross=1
let lo = coarse - 2m
let hi = coarse + 2m
dc vinp $&lo $&hi 20u
meas dc fine when v(OUT)=$&half cross=1
let trip_v = fine - vcm
let trip_mv = 1000 * trip_v
let edge = fine
echo "trip_mv = $&trip_mv"
set trip_v = "$&trip_v"
set edge = "$&edge"
set half = "$&half"

* ---------------------------------------------------------------------------
* Steps from 100 mV to 10 mV beyond the trip
* ---------------------------------------------------------------------------
alterparam trip = $trip_v
reset
save OUT inps
tran 0.5n 2u
meas tran rise_s trig v(inps) val=$edge td=0.4u cross=1 targ v(OUT) val=$half td=0.4u rise=1
meas tran fall_s trig v(inps) val=$edge td=1.4u cross=1 targ v(OUT) val=$half td=1.4u fall=1
meas tran out_a find v(OUT) at=0.4u
meas tran out_b find v(OUT) at=0.9u
meas tran out_c find v(OUT) at=1.4u
meas tran out_d find v(OUT) at=1.9u
let errors = (out_a gt $half) + (out_b lt $half) + (out_c lt $half) + (out_d gt $half)
let rise_ns = 1e9 * rise_s
let fall_ns = 1e9 * fall_s
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "errors = $&errors"
.endc
.end
