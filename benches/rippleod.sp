* rippleod.sp    smallest overdrive that holds OUT under supply ripple

.include spice/riobulkcomp.spice
.include spice/wireloads.spice
.param vripple = 1.2
.param vlow    = {vripple - 50m}
.param vhigh   = {vripple + 50m}

* supply with 25 MHz ripple
* The trapezoid is entered at its centre at 0.3 us and repeats every 40 ns. The supply holds vripple
* before that, which is also the level that the DC sweeps see.
vdd   VDD   0     pwl(0 {vripple}  0.3u {vripple}  0.3005u {vhigh}  0.3195u {vhigh}
+                     0.3205u {vlow}  0.3395u {vlow}  0.34u {vripple}) r=0.3u
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p

* inputs
vinp  inps  0     0.55
vinn  inns  0     0.55
vref  refs  0     0.55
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
vt5   TRIM5 0     {vripple}

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT 0 0 VDD riobulkcomp_core
xload nc  OUT VDD VSS sg13g2_inv_1

.control
set num_threads = 1
save OUT VDD

* trip point without ripple
dc vinp 0.45 0.65 0.5m
let half = 0.5 * v(VDD)[0]
set half = "$&half"
meas dc coarse_v when v(OUT)=$half rise=1
let fine_start = coarse_v - 1m
let fine_stop  = coarse_v + 1m
dc vinp $&fine_start $&fine_stop 10u
meas dc trip_v when v(OUT)=$half rise=1
set trip = "$&trip_v"

* ---------------------------------------------------------------------------
* Overdrives from the largest down
* ---------------------------------------------------------------------------
* The smallest overdrive is the last one at which OUT stays on its side for
* both signs, with every larger one passing too. Points before 0.3 us are not
* kept, because only the 40 ripple cycles are judged.
set passing = 1
foreach overdrive_uv 5000 2000 1000 500 200
  let vin_high = $trip + 1e-6 * $overdrive_uv
  alter vinp dc = $&vin_high
  tran 0.1n 1.9u 0.3u 0.5n
  let high_mv = 1e3 * vecmin(v(OUT) - 0.5 * v(VDD))
  set high = "$&high_mv"
  destroy all

  let vin_low = $trip - 1e-6 * $overdrive_uv
  alter vinp dc = $&vin_low
  tran 0.1n 1.9u 0.3u 0.5n
  let low_mv = 1e3 * vecmin(0.5 * v(VDD) - v(OUT))
  let margin = min($high, low_mv)
  echo "margin_{$overdrive_uv}uv_mv = $&margin"

  if $passing eq 1
    if margin gt 0
      let smallest = 1e-3 * $overdrive_uv
      set smallest = "$&smallest"
    else
      set passing = 0
    end
  end
  destroy all
end

if $?smallest
  echo "min_overdrive_mv = $smallest"
else
  echo "rippleod: OUT crosses mid-rail at 5 mV overdrive, no figure"
end
.endc
.end
