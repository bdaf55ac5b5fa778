* --------------------------------------------------------------------------
* glitch.sp    trim search, trip and EN rising below the trip
* --------------------------------------------------------------------------
* glitch.sh places this deck after the corner header and the cells, and
* gives it the corner's temperature as celsius.

.csparam vdd = {vdd}
.csparam celsius = {celsius}

* supply and reference
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p

* inputs and reference at 0.55 V
vinp  inps  0     0.55
vinn  inns  0     0.55
vref  refs  0     0.55
rinp  inps  INP   10k
rinn  inns  INN   10k
rref  refs  REF   10k

* EN high for the sweeps, low at the start of the transient
ven   EN    0     dc {vdd} pulse(0 {vdd} 0.2u 1n 1n 20u 40u)

* test and trim code bits, set by the control block
vtest TEST  0     0
vt0   TRIM0 0     0
vt1   TRIM1 0     0
vt2   TRIM2 0     0
vt3   TRIM3 0     0
vt4   TRIM4 0     0
vt5   TRIM5 0     0

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT 0 0 EN riobulkcomp_core
xload nc  OUT VDD VSS sg13g2_inv_1

.control
set num_threads=1
save v(VDD) v(inps) v(OUT)

* --------------------------------------------------------------------------
* Search at 27 C and 1.2 V
* --------------------------------------------------------------------------
* The same search as the trim bench: bits 5 to 0, the trial bit kept when
* OUT is low. Old plots are destroyed before each analysis so that a failed
* one leaves no stale OUT to read.
reset
option temp = 27
alter vdd dc = 1.2
alter ven dc = 1.2
alter vtest dc = 1.2
set code = 0

foreach bit 32 16 8 4 2 1
  let sum = $code + $bit
  set trial = "$&sum"
  let bits = $trial
  foreach source vt0 vt1 vt2 vt3 vt4 vt5
    let level = 1.2 * (bits - 2 * floor(bits / 2))
    alter $source dc = $&level
    let bits = floor(bits / 2)
  end
  destroy all
  op
  if v(OUT) lt v(VDD) / 2
    set code = $trial
  end
end

echo "code = $code"

* --------------------------------------------------------------------------
* Trip at the corner with the found code
* --------------------------------------------------------------------------
* A 1 mV sweep over a 24 mV window finds the bracket, or over +-150 mV when
* the window holds no single rising edge, and a 0.1 mV sweep over the
* bracket gives the trip. No trip, or more than one edge, stops the bench.
reset
option temp = $&celsius
set supply = "$&vdd"
alter vdd dc = $supply
alter ven dc = $supply
alter vtest dc = 0
let bits = $code
foreach source vt0 vt1 vt2 vt3 vt4 vt5
  let level = $supply * (bits - 2 * floor(bits / 2))
  alter $source dc = $&level
  let bits = floor(bits / 2)
end

set start = 0.538
set stop  = 0.562
set step  = 1m
set stage = 1

while $stage lt 4
  destroy all
  dc vinp $start $stop $step
  let out   = v(OUT)
  let drive = v(inps)
  let count = length(out)
  let half  = $supply / 2
  let high  = out gt half
  let edges = high[1, count - 1] - high[0, count - 2]
  let turns = floor(mean(abs(edges)) * (count - 1) + 0.5)
  let rise  = floor(count * (1 - mean(high)) + 0.5)
  let single = (turns eq 1) and (high[0] eq 0)

  if single eq 0
    if $stage eq 1
      set start = 0.40
      set stop  = 0.70
      set stage = 2
    else
      echo "glitch: $&turns output edges in the trip sweep"
      set stage = 5
    end
  else
    if $stage eq 3
      let share = (half - out[rise - 1]) / (out[rise] - out[rise - 1])
      let trip  = drive[rise - 1] + share * (drive[rise] - drive[rise - 1])
      let trip_mv = 1000 * (trip - 0.55)
      echo "trip_mv = $&trip_mv"
      set trip  = "$&trip"
      set stage = 4
    else
      let low_edge  = drive[rise - 1] - 0.5m
      let high_edge = drive[rise] + 0.5m
      set start = "$&low_edge"
      set stop  = "$&high_edge"
      set step  = 0.1m
      set stage = 3
    end
  end
end

* --------------------------------------------------------------------------
* EN rising with the input 10 mV below the trip
* --------------------------------------------------------------------------
* The window runs 5 us past the edge, the enable time allowed. Every
* crossing of mid-rail counts as an edge, and so does OUT high at the start.
if $stage eq 4
  let below = $trip - 10m
  alter vinp dc = $&below
  destroy all
  tran 5n 5.2u
  let half  = $supply / 2
  let high  = v(OUT) gt half
  let count = length(high)
  let steps = high[1, count - 1] - high[0, count - 2]
  let edges = floor(mean(abs(steps)) * (count - 1) + 0.5) + high[0]
  meas tran out_peak max v(OUT) from=0.2u to=5.2u
  echo "out_peak_v = $&out_peak"
  echo "edges = $&edges"
end
.endc
.end
