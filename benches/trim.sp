* --------------------------------------------------------------------------
* trim.sp    trim search and trimmed trip points
* --------------------------------------------------------------------------
* trim.sh places this deck after the corner header, which sets vdd, and after
* the cells, so it has no model, cell or vdd line of its own.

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

* test and trim code bits, set by the control block
vtest TEST  0     0
vt0   TRIM0 0     0
vt1   TRIM1 0     0
vt2   TRIM2 0     0
vt3   TRIM3 0     0
vt4   TRIM4 0     0
vt5   TRIM5 0     0

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT 0 0 VDD riobulkcomp_core
xload nc  OUT VDD VSS sg13g2_inv_1

* KLU runs these sweeps about a fifth faster than the default solver.
.option klu

* With the hysteresis decode on OUT, one mismatch sample at slow_cold did
* not solve a sweep point near the trip. A 1 TOhm shunt on each node and
* 500 iterations a point let it through and move no figure.
.option rshunt=1e12 itl2=500

.control
set num_threads=1
save v(VDD) v(inps) v(INP) v(INN) v(OUT)

* --------------------------------------------------------------------------
* Search at 27 C and 1.2 V
* --------------------------------------------------------------------------
* Bits 5 to 0 as the controller takes them: the trial bit is kept when OUT
* is low. The supply, TEST and code are set with alter, because a reset
* costs as much as a sweep. Old plots are destroyed before each analysis so
* that a failed one leaves no stale OUT to read.
reset
option temp = 27
alter vdd dc = 1.2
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
* Trip points, untrimmed and at the found code
* --------------------------------------------------------------------------
* Each trip is bracketed on a 1 mV grid, then interpolated at mid-rail on a
* 0.1 mV sweep over the bracket. The bracket is first looked for in a 25 mV
* window around the expected trip, and over +-150 mV only when the window
* holds no single rising edge. More than one output edge, or none, over
* +-150 mV leaves the trip out, so no offset is printed. Away from 1.2 V
* each sweep is nested in a supply step from 1.2 V, and only its last pass
* is kept, because a cold operating point at 1.32 V and -40 C failed to
* converge for one slow sample.
*
* The untrimmed trip is taken at code 32 at 27 C and 1.2 V. Its window is
* centred where a DAC step of 2.2 mV from the found code puts it.
alter vtest dc = 0
set supplies      = ( 1.2 1.0 1.2 1.32 )
set supply_labels = ( "" "1v0" "1v2" "1v32" )
set worst = 0

foreach celsius -40 27 105
  reset
  option temp = $celsius

  if $celsius eq 27
    set jobs = ( 1 2 3 4 )
  else
    set jobs = ( 2 3 4 )
  end

  foreach index $jobs
    set supply = $supplies[$index]

    if $index eq 1
      set name  = "untrimmed_mv"
      set trim_code = 32
      let guess = 0.55 + 2.2m * ($code - 32)
    else
      if $celsius lt 0
        let magnitude = -1 * $celsius
        set name = "trip_{$supply_labels[$index]}_m{$&magnitude}c_mv"
      else
        set name = "trip_{$supply_labels[$index]}_{$celsius}c_mv"
      end
      set trim_code = $code
      let guess = 0.55
    end

    * supply, TEST low and the code
    alter vdd dc = $supply
    alter vtest dc = 0
    let bits = $trim_code
    foreach source vt0 vt1 vt2 vt3 vt4 vt5
      let level = $supply * (bits - 2 * floor(bits / 2))
      alter $source dc = $&level
      let bits = floor(bits / 2)
    end

    * window on the grid of the +-150 mV sweep
    let span = $supply - 1.2
    set span = "$&span"
    let low_end  = 0.40 + 1m * floor((guess - 0.40) / 1m + 0.5) - 12m
    let high_end = low_end + 24m
    set start = "$&low_end"
    set stop  = "$&high_end"
    set step  = 1m
    set stage = 1

    while $stage lt 4
      destroy all
      if $supply eq 1.2
        dc vinp $start $stop $step
      else
        dc vinp $start $stop $step vdd 1.2 $supply $span
      end

      * keep the sweep at the supply
      let total = length(v(OUT))
      let count = floor(mean(abs(v(VDD) - $supply) lt 1m) * total + 0.5)
      let out   = v(OUT)[total - count, total - 1]
      let drive = v(inps)[total - count, total - 1]
      let split = v(INP)[total - count, total - 1] - v(INN)[total - count, total - 1]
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
          echo "trim: $&turns output edges for $name, sweep $stage"
          set failed = 1
          set stage = 4
        end
      else
        if $stage eq 3
          let below = split[rise - 1]
          let above = split[rise]
          let share = (half - out[rise - 1]) / (out[rise] - out[rise - 1])
          let trip  = 1000 * (below + share * (above - below))
          echo "$name = $&trip"
          if $index gt 1
            let size  = abs(trip)
            let peak  = (size + $worst + abs(size - $worst)) / 2
            set worst = "$&peak"
          end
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
  end
end

* --------------------------------------------------------------------------
* Worst trimmed offset
* --------------------------------------------------------------------------
if $?failed
  echo "trim: a trip point is missing, no offset"
else
  echo "offset_mv = $worst"
end
.endc
.end
