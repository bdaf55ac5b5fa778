* delay.sp    decision delay at 10 mV overdrive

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
vinp  inps  0     dc {vcm} pwl(0 {vcm+trip-far} 0.5u {vcm+trip-far} 0.501u {vcm+trip+near}
+                             1.5u {vcm+trip+near} 1.501u {vcm+trip+far}
+                             2.5u {vcm+trip+far} 2.501u {vcm+trip-near})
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
* A sweep with no single rising edge leaves the trip at the common mode and
* prints no trip, so the steps below still run and a part that never
* decides gets a delay figure instead of a void run.
save OUT
let lo = vcm - 0.15
let hi = vcm + 0.15
dc vinp $&lo $&hi 1m
let high  = v(OUT) gt half
let count = length(high)
let edges = high[1, count - 1] - high[0, count - 2]
let turns = floor(mean(abs(edges)) * (count - 1) + 0.5)
let found = (turns eq 1) and (high[0] eq 0)
echo "trip_found = $&found"
set trip_v = 0
set edge = "$&vcm"

if found eq 1
  meas dc coarse when v(OUT)=$&half cross=1
  let lo = coarse - 2m
  let hi = coarse + 2m
  save OUT xdut.outa xdut.g78
  dc vinp $&lo $&hi 20u
  meas dc fine when v(OUT)=$&half cross=1
  meas dc m5_vds find v(xdut.outa) when v(OUT)=$&half cross=1
  meas dc m6_vds find v(xdut.g78) when v(OUT)=$&half cross=1
  let trip_v = fine - vcm
  let trip_mv = 1000 * trip_v
  echo "trip_mv = $&trip_mv"
  let vds_step_mv = 1000 * (m5_vds - m6_vds)
  echo "m5_vds_v = $&m5_vds"
  echo "m5_m6_vds_mv = $&vds_step_mv"
  set trip_v = "$&trip_v"
  set edge = "$&fine"
end
set half = "$&half"

* ---------------------------------------------------------------------------
* Steps from 100 mV to 10 mV beyond the trip
* ---------------------------------------------------------------------------
* An edge is measured only where OUT sat on the right side before its step
* and crossed mid-rail after it. Otherwise the delay is printed as the whole
* window after the step (1000 ns), a lower bound.
alterparam trip = $trip_v
reset
save OUT inps
tran 0.2n 3.5u
meas tran before_rise max v(OUT) from=0.3u to=0.49u
meas tran after_rise  max v(OUT) from=0.501u to=1.5u
meas tran before_fall min v(OUT) from=2.3u to=2.49u
meas tran after_fall  min v(OUT) from=2.501u to=3.5u
let rise_ns = 1000
let fall_ns = 1000

if (before_rise lt $half) and (after_rise gt $half)
  meas tran rise_s trig v(inps) val=$edge td=0.45u cross=1 targ v(OUT) val=$half td=0.45u rise=1
  let rise_ns = 1e9 * rise_s
end
if (before_fall gt $half) and (after_fall lt $half)
  meas tran fall_s trig v(inps) val=$edge td=2.45u cross=1 targ v(OUT) val=$half td=2.45u fall=1
  let fall_ns = 1e9 * fall_s
end

let delay_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
