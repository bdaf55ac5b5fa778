* --------------------------------------------------------------------------
* model_delay.sp    delay of the core against overdrive, both edges
* --------------------------------------------------------------------------
* model.sh places this after the corner header and the cells. The input
* steps through 10 kOhm with 1 ns edges, from 100 mV below the trip to the
* overdrive above it (rising), on to 100 mV above, down to the overdrive
* below (falling) and back to 100 mV below, for overdrives of 2, 5, 10, 20
* and 50 mV. Each overdrive is held for 150 ns and each 100 mV level for
* 100 ns. The rising edges are at 0.05, 0.55, 1.05, 1.55 and 2.05 us, the
* falling edges 0.25 us after each.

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
+ 0.05u {t-far}  0.051u {t+2m}  0.2u {t+2m}  0.201u {t+far}
+ 0.3u {t+far}  0.301u {t-2m}  0.45u {t-2m}  0.451u {t-far}
+ 0.55u {t-far}  0.551u {t+5m}  0.7u {t+5m}  0.701u {t+far}
+ 0.8u {t+far}  0.801u {t-5m}  0.95u {t-5m}  0.951u {t-far}
+ 1.05u {t-far}  1.051u {t+10m}  1.2u {t+10m}  1.201u {t+far}
+ 1.3u {t+far}  1.301u {t-10m}  1.45u {t-10m}  1.451u {t-far}
+ 1.55u {t-far}  1.551u {t+20m}  1.7u {t+20m}  1.701u {t+far}
+ 1.8u {t+far}  1.801u {t-20m}  1.95u {t-20m}  1.951u {t-far}
+ 2.05u {t-far}  2.051u {t+50m}  2.2u {t+50m}  2.201u {t+far}
+ 2.3u {t+far}  2.301u {t-50m}  2.45u {t-50m}  2.451u {t-far})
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
* mid-rail. An edge whose output does not cross within its 150 ns window is
* reported and prints no delay. The step stays at 0.25 ns, because a 1 ns
* step shortened the 2 mV delay by 5 percent at typ.
alterparam trip = $trip_v
reset
save OUT inps
tran 0.25n 2.45u

set overdrives = ( 2 5 10 20 50 )
let index = 0
foreach overdrive $overdrives
  let rise_at = 0.05u + index * 0.5u
  let fall_at = rise_at + 0.25u
  let rise_from = rise_at - 5n
  let fall_from = fall_at - 5n
  let rise_to   = rise_at + 150n
  let fall_to   = fall_at + 150n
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
