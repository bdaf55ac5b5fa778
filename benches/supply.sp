* supply.sp    supply current through the trip at mid-scale code

.include spice/riobulkcomp.spice
.include spice/wireloads.spice
.param vdd = 1.2
.param vcm = 0.55
.csparam vdd = {vdd}
.csparam vcm = {vcm}

* ---------------------------------------------------------------------------
* Supplies, reference and load
* ---------------------------------------------------------------------------
* The load inverter has a supply of its own, so the macro's current is
* read alone.
vdd   VDD   0     {vdd}
vload VLOAD 0     {vdd}
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p
xload nc    OUT   VLOAD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Inputs through 10 kOhm
* ---------------------------------------------------------------------------
vinp  inps  0     {vcm}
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

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT 0 0 VDD riobulkcomp_core

.control
set num_threads = 1
let low  = 0.1 * vdd
let high = 0.9 * vdd
let half = vdd / 2
set low  = "$&low"
set high = "$&high"
save OUT inps vdd#branch vload#branch

* ---------------------------------------------------------------------------
* Coarse sweep, 0.25 V either side of the common mode
* ---------------------------------------------------------------------------
* The ends of this sweep are the two rail states of OUT.
let lo = vcm - 0.25
let hi = vcm + 0.25
dc vinp $&lo $&hi 1m
let rail_peak = vecmax(-1e6 * vdd#branch)
meas dc trip when v(OUT)=$&half cross=1
let lo = trip - 3m
let hi = trip + 3m
let trip_mv = 1000 * (trip - vcm)
set rail_peak = "$&rail_peak"
set trip_mv = "$&trip_mv"
set lo = "$&lo"
set hi = "$&hi"

* ---------------------------------------------------------------------------
* Fine sweeps through the trip, up then down
* ---------------------------------------------------------------------------
* Steps of 0.05 mV, so that a resting state between the rails cannot fall
* between two points.
dc vinp $lo $hi 50u
meas dc trip_up when v(OUT)=$&half cross=1
set trip_up = "$&trip_up"
dc vinp $hi $lo -50u
meas dc trip_down when v(OUT)=$&half cross=1
let width_mv = 1000 * ($trip_up - trip_down)
set width_mv = "$&width_mv"

let idd_up     = -1e6 * dc2.vdd#branch
let idd_down   = -1e6 * dc3.vdd#branch
let load_up    = -1e6 * dc2.vload#branch
let load_down  = -1e6 * dc3.vload#branch
let vin_up     = dc2.v(inps)
let vin_down   = dc3.v(inps)
let inside_up   = (dc2.v(OUT) gt $low) and (dc2.v(OUT) lt $high)
let inside_down = (dc3.v(OUT) gt $low) and (dc3.v(OUT) lt $high)
let points = length(idd_up)
let mid_points = points * (mean(inside_up) + mean(inside_down))

let index = 0
let worst = 0
let worst_vin = 0
let worst_load = 0
while index < points
  if idd_up[index] > worst
    let worst = idd_up[index]
    let worst_vin = vin_up[index]
    let worst_load = load_up[index]
  end
  if idd_down[index] > worst
    let worst = idd_down[index]
    let worst_vin = vin_down[index]
    let worst_load = load_down[index]
  end
  let index = index + 1
end
let worst_mv = 1000 * (worst_vin - vcm)
set worst = "$&worst"
set worst_vin = "$&worst_vin"
set worst_mv = "$&worst_mv"
set worst_load = "$&worst_load"
set mid_points = "$&mid_points"

* ---------------------------------------------------------------------------
* Transient held at the worst point
* ---------------------------------------------------------------------------
* An operating point can settle where a transient would not, so the worst
* point of the sweeps is held for 2 us and averaged over the last.
alter vinp dc = $worst_vin
tran 2n 2u
meas tran idd_held   avg vdd#branch   from=1u to=2u
meas tran load_held  avg vload#branch from=1u to=2u
meas tran out_held   avg v(OUT)       from=1u to=2u
let held_ua = -1e6 * idd_held
let held_load_ua = -1e6 * load_held
let idd_ua = max(max($rail_peak, $worst), held_ua)

echo "trip_mv = $trip_mv"
echo "rail_peak_ua = $rail_peak"
echo "sweep_peak_ua = $worst"
echo "sweep_peak_at_mv = $worst_mv"
echo "sweep_load_ua = $worst_load"
echo "held_ua = $&held_ua"
echo "held_load_ua = $&held_load_ua"
echo "held_out_v = $&out_held"
echo "regen_width_mv = $width_mv"
echo "mid_points = $mid_points"
echo "idd_ua = $&idd_ua"
.endc
.end
