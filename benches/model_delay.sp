* --------------------------------------------------------------------------
* model_delay.sp    delay of the core against overdrive, both edges
* --------------------------------------------------------------------------
* model.sh places this after the corner header and the cells. Every 200 ns
* the input steps, through 10 kOhm with 1 ns edges, from 100 mV below the
* trip to the overdrive above it (rising), on to 100 mV above, down to the
* overdrive below (falling) and back to 100 mV below, for overdrives of
* 2, 5, 10, 20 and 50 mV. The rising edges are at 0.2, 1.0, 1.8, 2.6 and
* 3.4 us, the falling edges 0.4 us after each.

.param vcm  = 0.55
.param trip = 0
.param far  = 0.1
.param t    = {vcm + trip}
.csparam vdd = {vdd}
.csparam vcm = {vcm}

* supply, reference and load
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p
xload nc    OUT   VDD VSS sg13g2_inv_1

* inputs
vinp  inps  0     dc {vcm} pwl(0 {t-far}
+ 0.2u   {t-far}  0.201u {t+2m}   0.4u   {t+2m}   0.401u {t+far}
+ 0.6u   {t+far}  0.601u {t-2m}   0.8u   {t-2m}   0.801u {t-far}
+ 1.0u   {t-far}  1.001u {t+5m}   1.2u   {t+5m}   1.201u {t+far}
+ 1.4u   {t+far}  1.401u {t-5m}   1.6u   {t-5m}   1.601u {t-far}
+ 1.8u   {t-far}  1.801u {t+10m}  2.0u   {t+10m}  2.001u {t+far}
+ 2.2u   {t+far}  2.201u {t-10m}  2.4u   {t-10m}  2.401u {t-far}
+ 2.6u   {t-far}  2.601u {t+20m}  2.8u   {t+20m}  2.801u {t+far}
+ 3.0u   {t+far}  3.001u {t-20m}  3.2u   {t-20m}  3.201u {t-far}
+ 3.4u   {t-far}  3.401u {t+50m}  3.6u   {t+50m}  3.601u {t+far}
+ 3.8u   {t+far}  3.801u {t-50m}  4.0u   {t-50m}  4.001u {t-far})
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

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT riobulkcomp_core

.control
set num_threads = 1
let half = vdd / 2

* --------------------------------------------------------------------------
* Trip by DC sweep
* --------------------------------------------------------------------------
* The source voltage at the trip, coarse then fine. A sweep without exactly
* one rising edge is reported, and no delay is printed.
save OUT
let low  = vcm - 0.15
let high = vcm + 0.15
dc vinp $&low $&high 1m
let above = v(OUT) gt half
let count = length(above)
let edges = above[1, count - 1] - above[0, count - 2]
let turns = floor(mean(abs(edges)) * (count - 1) + 0.5)
if (turns ne 1) or (above[0] ne 0)
  echo "model: $&turns output edges in the trip sweep"
  quit
end
meas dc coarse when v(OUT)=$&half cross=1
let low  = coarse - 2m
let high = coarse + 2m
dc vinp $&low $&high 20u
meas dc fine when v(OUT)=$&half cross=1
let trip_v = fine - vcm
echo "tran_trip_v = $&trip_v"
set trip_v = "$&trip_v"
set edge = "$&fine"
set half = "$&half"

* --------------------------------------------------------------------------
* Steps
* --------------------------------------------------------------------------
* Each delay runs from the source crossing the trip to OUT crossing
* mid-rail. An edge whose output does not cross within its 200 ns window is
* reported and prints no delay.
alterparam trip = $trip_v
reset
save OUT inps
tran 0.25n 4.2u

set overdrives = ( 2 5 10 20 50 )
let index = 0
foreach overdrive $overdrives
  let rise_at = 0.2u + index * 0.8u
  let fall_at = rise_at + 0.4u
  let rise_from = rise_at - 5n
  let fall_from = fall_at - 5n
  let rise_to   = rise_at + 200n
  let fall_to   = fall_at + 200n
  meas tran out_before_rise max v(OUT) from=$&rise_from to=$&rise_at
  meas tran out_after_rise  max v(OUT) from=$&rise_at to=$&rise_to
  meas tran out_before_fall min v(OUT) from=$&fall_from to=$&fall_at
  meas tran out_after_fall  min v(OUT) from=$&fall_at to=$&fall_to
  if (out_before_rise lt $half) and (out_after_rise gt $half)
    meas tran rise_s trig v(inps) val=$edge td=$&rise_from cross=1 targ v(OUT) val=$half td=$&rise_from rise=1
    let rise_ns = 1e9 * rise_s
    echo "tran_rise_{$overdrive}mv_ns = $&rise_ns"
  else
    echo "model: no rising edge at $overdrive mV"
  end
  if (out_before_fall gt $half) and (out_after_fall lt $half)
    meas tran fall_s trig v(inps) val=$edge td=$&fall_from cross=1 targ v(OUT) val=$half td=$&fall_from fall=1
    let fall_ns = 1e9 * fall_s
    echo "tran_fall_{$overdrive}mv_ns = $&fall_ns"
  else
    echo "model: no falling edge at $overdrive mV"
  end
  let index = index + 1
end
.endc
.end
