* enable.sp    time from EN rising to a decision at 10 mV overdrive

.include spice/riobulkcomp.spice
.include spice/wireloads.spice
.param vdd = 1.2
.param vcm = 0.55
.param trip = 0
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
* Inputs through 10 kOhm, EN with a 1 ns edge
* ---------------------------------------------------------------------------
* The DC sweeps see EN high. The transient starts from EN low, because its
* operating point takes the pulse at time zero.
vinp  inps  0     {vcm+trip+near}
vinn  inns  0     {vcm}
vref  refs  0     {vcm}
rinp  inps  INP   10k
rinn  inns  INN   10k
rref  refs  REF   10k
ven   EN    0     dc {vdd} pulse(0 {vdd} 0.2u 1n 1n 20u 40u)

* mid-scale code, test low
vtest TEST  0     0
vt0   TRIM0 0     0
vt1   TRIM1 0     0
vt2   TRIM2 0     0
vt3   TRIM3 0     0
vt4   TRIM4 0     0
vt5   TRIM5 0     {vdd}

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT 0 0 EN riobulkcomp_core

.control
set num_threads = 1
let half = vdd / 2

* ---------------------------------------------------------------------------
* Trip point by DC sweep, coarse then fine
* ---------------------------------------------------------------------------
* A sweep with no single rising edge leaves the trip at the common mode, so
* the transient still runs and a part that never decides gets the window.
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

if found eq 1
  meas dc coarse when v(OUT)=$&half cross=1
  let lo = coarse - 1.5m
  let hi = coarse + 1.5m
  dc vinp $&lo $&hi 50u
  meas dc fine when v(OUT)=$&half cross=1
  let trip_v = fine - vcm
  let trip_mv = 1000 * trip_v
  echo "trip_mv = $&trip_mv"
  set trip_v = "$&trip_v"
end
set half = "$&half"

* ---------------------------------------------------------------------------
* EN rising with the input 10 mV above the trip
* ---------------------------------------------------------------------------
* OUT must stay low while EN is low and rise once the hold lets go. A part
* that never rises gets the window after the edge, 5.8 us, a lower bound.
alterparam trip = $trip_v
reset
save OUT
tran 5n 6u
meas tran off_peak max v(OUT) from=0 to=0.2u
meas tran on_peak  max v(OUT) from=0.2u to=6u
let enable_us = 5.8
if (off_peak lt $half) and (on_peak gt $half)
  meas tran rise_s when v(OUT)=$half rise=1
  let enable_us = 1e6 * (rise_s - 0.2u)
end
echo "off_out_v = $&off_peak"
echo "enable_us = $&enable_us"
.endc
.end
