* source.sp    delay against the source resistance of the inputs

.include spice/riobulkcomp.spice
.include spice/wireloads.spice
.param vdd = 1.2
.param vcm = 0.55
.param trip = 0
.param far = 0.1
.param near = 0.01
.param rsource = 10k
.param hold = 2u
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
* Inputs through the source resistance, 1 ns edges
* ---------------------------------------------------------------------------
* Each level after the first is held at least 2 us at 1 MOhm, about seven
* time constants of the source into the well, so that the well settles
* before the next step. The holds shrink with the source resistance, but
* never below 0.5 us, where OUT has long settled after a 10 mV step.
vinp  inps  0     dc {vcm} ac 1 pwl(0 {vcm+trip-far} {0.5*hold} {vcm+trip-far}
+                             {0.5*hold+1n} {vcm+trip+near}
+                             {2*hold} {vcm+trip+near} {2*hold+1n} {vcm+trip+far}
+                             {3*hold} {vcm+trip+far} {3*hold+1n} {vcm+trip-near})
vinn  inns  0     {vcm}
vref  refs  0     {vcm}
rinp  inps  INP   {rsource}
rinn  inns  INN   {rsource}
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

* Dynamic gmin stepping by factors of 3 rather than 10 finds the cold
* operating points in about a quarter of the iterations.
.option gminfactor=3

.control
set num_threads = 1
let half = vdd / 2
set half = "$&half"

* ---------------------------------------------------------------------------
* Input capacitance at 1 MHz
* ---------------------------------------------------------------------------
* The source is 10 kOhm here, so the input impedance is 10 kOhm in series
* with the well, and its imaginary part gives the capacitance.
save vinp#branch
ac lin 1 1meg 1meg
let impedance = -1 / vinp#branch
let cin_ff = -1e15 / (2 * pi * 1e6 * imag(impedance))
echo "cin_ff = $&cin_ff"

* ---------------------------------------------------------------------------
* Trip point by DC sweep, coarse then fine
* ---------------------------------------------------------------------------
save OUT
dc vinp 0.40 0.70 1m
meas dc coarse when v(OUT)=$half cross=1
let lo = coarse - 2m
let hi = coarse + 2m
dc vinp $&lo $&hi 20u
meas dc fine when v(OUT)=$half cross=1
let trip_v = fine - vcm
set trip_v = "$&trip_v"
set edge = "$&fine"

* ---------------------------------------------------------------------------
* Steps at each source resistance
* ---------------------------------------------------------------------------
alterparam trip = $trip_v
save OUT inps
foreach resistance 10k 30k 100k 300k 1meg
  let hold = 2u * max(0.25, $resistance / 1meg)
  let rise_from = 0.5 * hold - 0.1u
  let fall_from = 3 * hold - 0.1u
  let stop = 4 * hold
  set rise_from = "$&rise_from"
  set fall_from = "$&fall_from"
  alterparam rsource = $resistance
  alterparam hold = $&hold
  reset
  tran 0.5n $&stop
  meas tran rise_s trig v(inps) val=$edge td=$rise_from cross=1 targ v(OUT) val=$half td=$rise_from rise=1
  meas tran fall_s trig v(inps) val=$edge td=$fall_from cross=1 targ v(OUT) val=$half td=$fall_from fall=1
  let delay_ns = 1e9 * max(rise_s, fall_s)
  echo "delay_{$resistance}_ns = $&delay_ns"
  destroy all
end
.endc
.end
