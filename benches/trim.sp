* --------------------------------------------------------------------------
* trim.sp    trim search and trimmed trip points
* --------------------------------------------------------------------------
* trim.sh places this deck after the corner header, which sets vdd, and after
* the cells, so it has no model, cell or vdd line of its own.

.param code = 0
.param test = 1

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

* test and trim code bits
vtest TEST  0     {vdd * test}
vt0   TRIM0 0     {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
vt1   TRIM1 0     {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
vt2   TRIM2 0     {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
vt3   TRIM3 0     {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
vt4   TRIM4 0     {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5   TRIM5 0     {vdd * (floor(code / 32) - 2 * floor(code / 64))}

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT riobulkcomp_core
xload nc  OUT VDD VSS sg13g2_inv_1

.control
set num_threads=1
save v(VDD) v(inps) v(INP) v(INN) v(OUT)

* --------------------------------------------------------------------------
* Search at 27 C and 1.2 V
* --------------------------------------------------------------------------
* Bits 5 to 0 as the controller takes them: the trial bit is kept when OUT
* is low. Old plots are destroyed before each analysis so that a failed one
* leaves no stale OUT to read.
alterparam vdd  = 1.2
alterparam test = 1
set code = 0

foreach bit 32 16 8 4 2 1
  let sum = $code + $bit
  set trial = "$&sum"
  alterparam code = $trial
  reset
  option temp = 27
  destroy all
  op
  if v(OUT) lt v(VDD) / 2
    set code = $trial
  end
end

echo "code = $code"

* --------------------------------------------------------------------------
* Trip points at the found code
* --------------------------------------------------------------------------
* Each trip is bracketed by a 1 mV sweep over +-150 mV, then interpolated at
* mid-rail on a 0.1 mV sweep. More than one output edge, or none, leaves
* the trip out, so no offset is printed. Away from 1.2 V each sweep is
* nested in a supply step from 1.2 V, and only its last pass is kept,
* because a cold operating point at 1.32 V and -40 C failed to converge
* for one slow sample.
alterparam test = 0
alterparam code = $code
set supplies      = ( 1.0 1.2 1.32 )
set supply_labels = ( "1v0" "1v2" "1v32" )
set worst = 0

foreach index 1 2 3
  foreach celsius -40 27 105
    alterparam vdd = $supplies[$index]
    reset
    option temp = $celsius
    let span = $supplies[$index] - 1.2
    set span = "$&span"
    set start = 0.40
    set stop  = 0.70
    set step  = 1m

    if $celsius lt 0
      let magnitude = -1 * $celsius
      set name = "trip_{$supply_labels[$index]}_m{$&magnitude}c_mv"
    else
      set name = "trip_{$supply_labels[$index]}_{$celsius}c_mv"
    end

    foreach pass 1 2
      destroy all
      if $supplies[$index] eq 1.2
        dc vinp $start $stop $step
      else
        dc vinp $start $stop $step vdd 1.2 $supplies[$index] $span
      end

      * keep the sweep at the corner's supply
      let total = length(v(OUT))
      let count = floor(mean(abs(v(VDD) - $supplies[$index]) lt 1m) * total + 0.5)
      let out   = v(OUT)[total - count, total - 1]
      let drive = v(inps)[total - count, total - 1]
      let split = v(INP)[total - count, total - 1] - v(INN)[total - count, total - 1]
      let half  = $supplies[$index] / 2
      let high  = out gt half
      let edges = high[1, count - 1] - high[0, count - 2]
      let turns = floor(mean(abs(edges)) * (count - 1) + 0.5)
      let rise  = floor(count * (1 - mean(high)) + 0.5)

      if turns ne 1 or high[0] ne 0
        echo "trim: $&turns output edges for $name, sweep $pass"
        set failed = 1
        break
      end

      if $pass eq 1
        let low_edge  = drive[rise - 1] - 0.5m
        let high_edge = drive[rise] + 0.5m
        set start = "$&low_edge"
        set stop  = "$&high_edge"
        set step  = 0.1m
      else
        let below = split[rise - 1]
        let above = split[rise]
        let share = (half - out[rise - 1]) / (out[rise] - out[rise - 1])
        let trip  = 1000 * (below + share * (above - below))
        let size  = abs(trip)
        let peak  = (size + $worst + abs(size - $worst)) / 2
        set worst = "$&peak"
        echo "$name = $&trip"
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
