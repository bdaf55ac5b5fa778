* hysteresis.sp    rising and falling trips at each HYST setting

.include spice/riobulkcomp.spice
.include spice/wireloads.spice
.param vdd = 1.2
.param vcm = 0.55
.param centre = 0.55
.param rate = 2e3
.param window = 4m
.param far = 40m
.csparam vdd = {vdd}
.csparam vcm = {vcm}
.csparam rate = {rate}
.csparam window = {window}

* ---------------------------------------------------------------------------
* Supplies, reference and load
* ---------------------------------------------------------------------------
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p
xload nc    OUT   VDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Ramps through each trip
* ---------------------------------------------------------------------------
* Settings 01, 10 and 11 follow each other, 12 us apart. Each starts 40 mV
* below the centre, ramps at 2 mV/us through 4 mV either side of its
* nominal rising trip, jumps 40 mV above the centre and ramps down through
* its nominal falling trip. A slower ramp is needed for a trip within
* 0.05 mV, which the full-ramp target gives.
.param slow = {2 * window / rate}
.func start(k) {12u * k}
.func rising(k) {start(k) + 1u}
.func falling(k) {start(k) + 2u + slow}
.func half(k) {2.5m * pow(2, k)}
vinp  inps  0     dc {centre-far} pwl(
+ {start(0)} {centre-far}
+ {rising(0)} {centre-far} {rising(0)+10n} {centre+half(0)-window}
+ {rising(0)+slow} {centre+half(0)+window} {rising(0)+slow+10n} {centre+far}
+ {falling(0)} {centre+far} {falling(0)+10n} {centre-half(0)+window}
+ {falling(0)+slow} {centre-half(0)-window} {falling(0)+slow+10n} {centre-far}
+ {rising(1)} {centre-far} {rising(1)+10n} {centre+half(1)-window}
+ {rising(1)+slow} {centre+half(1)+window} {rising(1)+slow+10n} {centre+far}
+ {falling(1)} {centre+far} {falling(1)+10n} {centre-half(1)+window}
+ {falling(1)+slow} {centre-half(1)-window} {falling(1)+slow+10n} {centre-far}
+ {rising(2)} {centre-far} {rising(2)+10n} {centre+half(2)-window}
+ {rising(2)+slow} {centre+half(2)+window} {rising(2)+slow+10n} {centre+far}
+ {falling(2)} {centre+far} {falling(2)+10n} {centre-half(2)+window}
+ {falling(2)+slow} {centre-half(2)-window} {falling(2)+slow+10n} {centre-far})

* setting 00 for the DC sweeps, then 01, 10 and 11 in turn
vh0   HYST0 0     dc 0 pwl(0 {vdd} {start(1)} {vdd} {start(1)+1n} 0
+                          {start(2)} 0 {start(2)+1n} {vdd})
vh1   HYST1 0     dc 0 pwl(0 0 {start(1)} 0 {start(1)+1n} {vdd})

vinn  inns  0     {vcm}
vref  refs  0     {vcm}
rinp  inps  INP   10k
rinn  inns  INN   10k
rref  refs  REF   10k

* code 32, test low
vtest TEST  0     0
vt0   TRIM0 0     0
vt1   TRIM1 0     0
vt2   TRIM2 0     0
vt3   TRIM3 0     0
vt4   TRIM4 0     0
vt5   TRIM5 0     {vdd}

* The operating point with every group on needs a shunt at slow_cold.
* 1 TOhm on each node moves no figure.
.option klu rshunt=1e12

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 VDD riobulkcomp_core

.control
set num_threads = 1
let half = vdd / 2
set half = "$&half"
save OUT inps

* ---------------------------------------------------------------------------
* Setting 00 by DC sweeps
* ---------------------------------------------------------------------------
* With no group steered the sweeps meet only the buffer's own regeneration,
* which they pass. The sweeps at the other settings do not converge
* through their jumps, so those trips come from the ramps below.
let lo = vcm - 0.02
let hi = vcm + 0.02
dc vinp $&lo $&hi 50u
meas dc trip_up when v(OUT)=$half cross=1
set up_00 = "$&trip_up"
dc vinp $&hi $&lo -50u
meas dc trip_down when v(OUT)=$half cross=1
set down_00 = "$&trip_down"
let centre = ($up_00 + trip_down) / 2
set centre = "$&centre"
destroy all

* ---------------------------------------------------------------------------
* Settings 01, 10 and 11 by ramps
* ---------------------------------------------------------------------------
* A trip is read from the input at the OUT edge, so each is late by the
* ramp times the decision lag, about 0.1 mV for a 50 ns lag. An edge outside
* its slow ramp gives no trip, and the bench then fails.
alterparam centre = $centre
reset
tran 5n 36u
let slow = 2 * window / rate
let up   = vector(4)
let down = vector(4)
let up[0]   = 1000 * ($up_00 - vcm)
let down[0] = 1000 * ($down_00 - vcm)
let setting = 1
while setting < 4
  let rise_start = 12u * (setting - 1) + 1u
  let fall_start = rise_start + 1u + slow
  meas tran rise_at when v(OUT)=$half rise=1 from=$&rise_start to=$&fall_start
  meas tran fall_at when v(OUT)=$half fall=1 from=$&fall_start
  let rise_late = rise_at - rise_start
  let fall_late = fall_at - fall_start
  if (rise_late lt 10n) or (rise_late gt slow) or (fall_late lt 10n) or (fall_late gt slow)
    echo "hysteresis: a trip of setting $&setting falls outside its ramp"
  end
  meas tran rise_v find v(inps) at=rise_at
  meas tran fall_v find v(inps) at=fall_at
  let up[setting]   = 1000 * (rise_v - vcm)
  let down[setting] = 1000 * (fall_v - vcm)
  let setting = setting + 1
end

* ---------------------------------------------------------------------------
* Widths and centres
* ---------------------------------------------------------------------------
let width  = up - down
let middle = (up + down) / 2
let nominal = vector(4)
let nominal[1] = 5
let nominal[2] = 10
let nominal[3] = 20
let error_pct = 0
let centre_mv = 0
let setting = 1
while setting < 4
  let error = 100 * abs(width[setting] / nominal[setting] - 1)
  let shift = abs(middle[setting] - middle[0])
  if error > error_pct
    let error_pct = error
  end
  if shift > centre_mv
    let centre_mv = shift
  end
  let setting = setting + 1
end
let value = up[0]
echo "trip_up_00_mv = $&value"
let value = down[0]
echo "trip_down_00_mv = $&value"
let value = width[0]
echo "width_00_mv = $&value"
let value = up[1]
echo "trip_up_01_mv = $&value"
let value = down[1]
echo "trip_down_01_mv = $&value"
let value = width[1]
echo "width_01_mv = $&value"
let value = up[2]
echo "trip_up_10_mv = $&value"
let value = down[2]
echo "trip_down_10_mv = $&value"
let value = width[2]
echo "width_10_mv = $&value"
let value = up[3]
echo "trip_up_11_mv = $&value"
let value = down[3]
echo "trip_down_11_mv = $&value"
let value = width[3]
echo "width_11_mv = $&value"
echo "width_error_pct = $&error_pct"
echo "centre_shift_mv = $&centre_mv"
set up_11 = "$&rise_v"
set down_11 = "$&fall_v"
destroy all

* ---------------------------------------------------------------------------
* vg follower with every group on
* ---------------------------------------------------------------------------
* The follower's current is read on either side of the trip, and the
* smaller of the two is printed. It is read in a short transient from below
* the trip, because the operating point above the trip with every group on
* converges only through the transient fallback, which can leave the
* buffer's latch unsettled.
let below = vcm - 0.03
let above = vcm + 0.03
alter vh0 dc = $&vdd
alter vh1 dc = $&vdd
alter @vh0[pwl] = [ 0 $&vdd 1 $&vdd ]
alter @vh1[pwl] = [ 0 $&vdd 1 $&vdd ]
alter vinp dc = $&below
alter @vinp[pwl] = [ 0 $&below 1u $&below 1.01u $&above ]
save @n.xdut.xbias.xmf3.nsg13_lv_pmos[ids]
tran 5n 2u
meas tran ids_below find @n.xdut.xbias.xmf3.nsg13_lv_pmos[ids] at=0.95u
meas tran ids_above find @n.xdut.xbias.xmf3.nsg13_lv_pmos[ids] at=1.95u
let follower_ua = 1e6 * min(abs(ids_below), abs(ids_above))
set follower_ua = "$&follower_ua"
destroy all

* ---------------------------------------------------------------------------
* Steps to 10 mV beyond each trip of setting 11
* ---------------------------------------------------------------------------
* The input starts 100 mV beyond the trip that it is about to cross, and
* the delay runs from that trip to OUT at mid-rail. A missing edge is
* printed as the whole window.
let low    = vcm - 0.1
let high   = vcm + 0.1
let beyond_up   = $up_11 + 0.01
let beyond_down = $down_11 - 0.01
alter vinp dc = $&low
alter @vinp[pwl] = [ 0 $&low 1u $&low 1.001u $&beyond_up 2u $&beyond_up 2.001u $&high 3u $&high 3.001u $&beyond_down ]
alter @vh0[pwl] = [ 0 $&vdd 1 $&vdd ]
alter @vh1[pwl] = [ 0 $&vdd 1 $&vdd ]
save OUT inps xdut.g1 xdut.g2
tran 0.2n 4u
meas tran after_rise max v(OUT) from=1.001u to=2u
meas tran after_fall min v(OUT) from=3.001u to=4u
let rise_ns = 1000
let fall_ns = 1000
let kick_mv = 0
let split = v(xdut.g1) - v(xdut.g2)
if after_rise gt $half
  meas tran rise_s trig v(inps) val=$up_11 td=0.9u cross=1 targ v(OUT) val=$half td=0.9u rise=1
  let rise_ns = 1e9 * rise_s
  meas tran rise_edge when v(OUT)=$half rise=1 from=1.001u to=2u
  meas tran rise_g1 find v(xdut.g1) at=rise_edge
  meas tran rise_g2 find v(xdut.g2) at=rise_edge
  let inside = (time ge rise_edge) and (time le rise_edge + 20n)
  let lowest = vecmin(split + 10 * (inside eq 0))
  let kick_mv = max(kick_mv, 1000 * (rise_g1 - rise_g2 - lowest))
end
if after_fall lt $half
  meas tran fall_s trig v(inps) val=$down_11 td=2.9u cross=1 targ v(OUT) val=$half td=2.9u fall=1
  let fall_ns = 1e9 * fall_s
  meas tran fall_edge when v(OUT)=$half fall=1 from=3.001u to=4u
  meas tran fall_g1 find v(xdut.g1) at=fall_edge
  meas tran fall_g2 find v(xdut.g2) at=fall_edge
  let inside = (time ge fall_edge) and (time le fall_edge + 20n)
  let highest = vecmax(split - 10 * (inside eq 0))
  let kick_mv = max(kick_mv, 1000 * (highest - fall_g1 + fall_g2))
end
let delay_ns = max(rise_ns, fall_ns)
set rise_ns = "$&rise_ns"
set fall_ns = "$&fall_ns"
set delay_ns = "$&delay_ns"
set kick_mv = "$&kick_mv"

echo "follower_ua = $follower_ua"
echo "rise_ns = $rise_ns"
echo "fall_ns = $fall_ns"
echo "delay_ns = $delay_ns"
echo "kick_mv = $kick_mv"
.endc
.end
