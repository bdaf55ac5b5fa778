* --------------------------------------------------------------------------
* trim.sp    trim search and trimmed trip points
* --------------------------------------------------------------------------
* trim.sh places this deck after the corner header, which sets vdd, and after
* the cells, so it has no model, cell or vdd line of its own.

* sweep path and its window corners, set by the control block
vpath    path     0     0
vlead    lead     0     0.25
vsupply1 supply1  0     1.2
vsupply2 supply2  0     1.2
vsupply3 supply3  0     1.2
vreset1  reset1   0     0.55
vreset2  reset2   0     0.55
vreset3  reset3   0     0.55
vlow1    low1     0     0.55
vlow2    low2     0     0.55
vlow3    low3     0     0.55
vhigh1   high1    0     0.55
vhigh2   high2    0     0.55
vhigh3   high3    0     0.55

* One DC sweep of vpath visits up to three windows. In the lead-in of
* window k the input first falls to the reset level, then the supply moves
* to its value, then the input rises to the window's low end. The window
* itself is a plain input sweep at a steady supply.
.func fall(x)    {min(max(3 * (x) / v(lead), 0), 1)}
.func move(x)    {min(max(3 * (x) / v(lead) - 1, 0), 1)}
.func rise(x)    {min(max(3 * (x) / v(lead) - 2, 0), 1)}
.func window(x)  {min(max(((x) - v(lead)) / (1 - v(lead)), 0), 1)}

* supply and reference
bvdd  VDD   0     V = v(supply1)
+                   + (v(supply2) - v(supply1)) * move(v(path) - 1)
+                   + (v(supply3) - v(supply2)) * move(v(path) - 2)
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p

* inputs and reference at 0.55 V
binp  inps  0     V = v(reset1)
+                   + (v(low1) - v(reset1)) * rise(v(path))
+                   + (v(high1) - v(low1)) * window(v(path))
+                   + (v(reset2) - v(high1)) * fall(v(path) - 1)
+                   + (v(low2) - v(reset2)) * rise(v(path) - 1)
+                   + (v(high2) - v(low2)) * window(v(path) - 1)
+                   + (v(reset3) - v(high2)) * fall(v(path) - 2)
+                   + (v(low3) - v(reset3)) * rise(v(path) - 2)
+                   + (v(high3) - v(low3)) * window(v(path) - 2)
vinn  inns  0     0.55
vref  refs  0     0.55
rinp  inps  INP   10k
rinn  inns  INN   10k
rref  refs  REF   10k

* test and trim code bits at the supply, set by the control block
vmode mode  0     0
vbit0 bit0  0     0
vbit1 bit1  0     0
vbit2 bit2  0     0
vbit3 bit3  0     0
vbit4 bit4  0     0
vbit5 bit5  0     0
btest TEST  0     V = v(VDD) * v(mode)
bt0   TRIM0 0     V = v(VDD) * v(bit0)
bt1   TRIM1 0     V = v(VDD) * v(bit1)
bt2   TRIM2 0     V = v(VDD) * v(bit2)
bt3   TRIM3 0     V = v(VDD) * v(bit3)
bt4   TRIM4 0     V = v(VDD) * v(bit4)
bt5   TRIM5 0     V = v(VDD) * v(bit5)

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT 0 0 VDD riobulkcomp_core
xload nc  OUT VDD VSS sg13g2_inv_1

* KLU runs these sweeps about a fifth faster than the default solver.
.option klu

* With the hysteresis decode on OUT, one mismatch sample at slow_cold did
* not solve a sweep point near the trip. A 1 TOhm shunt on each node and
* 500 iterations a point let it through and move no figure.
.option rshunt=1e12 itl2=500

* Dynamic gmin stepping by factors of 3 rather than 10 finds the cold
* operating points in about a quarter of the iterations.
.option gminfactor=3

.control
set num_threads=1
save v(VDD) v(inps) v(INP) v(INN) v(OUT)

* Vectors made before the first analysis live in the constants plot, so
* these keep the windows and trips across the sweeps and their destroy.
let guess = 0
let lows  = vector(3)
let highs = vector(3)
let trips = vector(3)
let steps = 0
let lead_points = 12
let span  = 0

* --------------------------------------------------------------------------
* Search at 27 C and 1.2 V
* --------------------------------------------------------------------------
* Bits 5 to 0 as the controller takes them: the trial bit is kept when OUT
* is low. TEST and the code are set with alter, because a reset costs
* more than the operating point. Old plots are destroyed before each
* analysis so that a failed one leaves no stale OUT to read.
reset
option temp = 27
alter vmode dc = 1
set code = 0

foreach bit 32 16 8 4 2 1
  let sum = $code + $bit
  set trial = "$&sum"
  let bits = $trial
  foreach source vbit0 vbit1 vbit2 vbit3 vbit4 vbit5
    let level = bits - 2 * floor(bits / 2)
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
* Every operating point that a DC sweep starts from costs as much as about
* a hundred points along it, so each temperature takes one sweep path through
* all of its windows, first on a 1 mV grid and then at 0.1 mV. A window
* is entered from 3 mV below its low end, so OUT has fallen back before it
* rises through the trip again.
*
* Each trip is bracketed on a 1 mV grid in a 25 mV window around the
* expected trip, and over +-150 mV only when that window holds no single
* rising edge. The 0.1 mV sweep then spans the bracket from 0.5 mV below
* it to 0.1 mV above, and the trip is interpolated at mid-rail. It starts
* below the buffer's hysteresis, which is up to 0.4 mV wide, because after
* a large step into the hysteresis Newton once landed on the high state
* 0.2 mV before the trip. A finer step lands the jump of OUT nearer the
* buffer's fold, where Newton fails more often, and at 0.02 mV one fast_hot
* sample then found no operating point at all. More than one output edge,
* or none, leaves the trip out, so no offset is printed.
*
* The untrimmed trip is taken at code 32 at 27 C and 1.2 V. Its window is
* centred where a DAC step of 2.2 mV from the found code puts it. The path
* starts at 1.2 V, because a cold operating point at 1.32 V and -40 C
* failed to converge for one slow sample.
*
* Groups and stages are numbered, because if compares numbers only. Group 0
* is the untrimmed trip and group 1 the trimmed ones. Stages 1, 2 and 3 are
* the coarse, wide and fine sweeps, and stage 4 ends the group.
alter vmode dc = 0
set worst = 0
foreach celsius -40 27 105
  reset
  option temp = $celsius

  if $celsius eq 27
    set groups = ( 0 1 )
  else
    set groups = ( 1 )
  end

  foreach group $groups

    * code and windows of this group
    if $group eq 0
      set windows = 1
      set trim_code = 32
      set names = ( untrimmed_mv )
      let guess = 0.55 + 2.2m * ($code - 32)
      set order = ( 1 )
    else
      set windows = 3
      set trim_code = $code
      if $celsius lt 0
        let magnitude = -1 * $celsius
        set suffix = "m{$&magnitude}c_mv"
      else
        set suffix = "{$celsius}c_mv"
      end
      set names = ( "trip_1v2_$suffix" "trip_1v0_$suffix" "trip_1v32_$suffix" )
      let guess = 0.55
      set order = ( 2 1 3 )
    end

    let bits = $trim_code
    foreach source vbit0 vbit1 vbit2 vbit3 vbit4 vbit5
      let level = bits - 2 * floor(bits / 2)
      alter $source dc = $&level
      let bits = floor(bits / 2)
    end

    set supplies = ( 1.2 1.0 1.32 )
    alter vsupply1 dc = 1.2
    alter vsupply2 dc = 1.0
    alter vsupply3 dc = 1.32

    * coarse windows on the grid of the +-150 mV sweep
    let low_end  = 0.40 + 1m * floor((guess - 0.40) / 1m + 0.5) - 12m
    let lows  = vector(3) * 0 + low_end
    let highs = lows + 24m
    let trips = vector(3) * 0
    set result = 0
    set stage = 1

    while $stage lt 4

      * windows and step of this stage
      if $stage eq 1
        set sweep = coarse
        let steps = 24
      end
      if $stage eq 2
        set sweep = wide
        let steps = 300
        let lows  = vector(3) * 0 + 0.40
        let highs = vector(3) * 0 + 0.70
      end
      if $stage eq 3
        set sweep = fine
        let steps = 16
      end
      let span = lead_points + steps
      let fraction = lead_points / span
      alter vlead dc = $&fraction
      foreach window_number 1 2 3
        let position = $window_number - 1
        if position lt $windows
          let low_value = lows[position]
          let high_value = highs[position]
          let reset_value = low_value - 3m
        else
          let high_value = highs[$windows - 1]
          let low_value = high_value
          let reset_value = high_value
        end
        alter vlow$window_number dc = $&low_value
        alter vhigh$window_number dc = $&high_value
        alter vreset$window_number dc = $&reset_value
      end

      destroy all
      let stop = $windows + 0.25 / span
      let increment = 1 / span
      dc vpath 0 $&stop $&increment

      * edges in each window
      let missing = 0
      let position = 0
      if length(v(OUT)) lt $windows * span + 1
        echo "trim: the $sweep sweep path is short"
        let missing = 1
        let position = $windows
      end
      while position lt $windows
        let first = position * span + lead_points
        let last  = first + steps
        let level = mean(v(VDD)[first, last])
        let output = v(OUT)[first, last]
        let drive = v(inps)[first, last]
        let split = v(INP)[first, last] - v(INN)[first, last]
        let half  = level / 2
        let high  = output gt half
        let edges = high[1, steps] - high[0, steps - 1]
        let turns = floor(mean(abs(edges)) * steps + 0.5)
        let rise  = floor((steps + 1) * (1 - mean(high)) + 0.5)
        let single = (turns eq 1) and (high[0] eq 0)
        let number = position + 1
        set number = "$&number"
        set name = $names[$number]

        if abs(level - $supplies[$number]) gt 1u
          echo "trim: $name swept at $&level V"
          let single = 0
        end

        if single eq 0
          let missing = missing + 1
          if $stage gt 1
            echo "trim: $&turns output edges for $name, $sweep sweep"
          end
        else
          if $stage eq 3
            let below = split[rise - 1]
            let above = split[rise]
            let share = (half - output[rise - 1]) / (output[rise] - output[rise - 1])
            let trips[position] = 1000 * (below + share * (above - below))
          else
            let lows[position]  = drive[rise - 1] - 0.5m
            let highs[position] = drive[rise] + 0.1m
          end
        end
        let position = position + 1
      end

      * next stage
      if $stage eq 3
        set stage = 4
        if missing gt 0
          set result = 1
        end
      else
        if missing eq 0
          set stage = 3
        else
          if $stage eq 1
            set stage = 2
          else
            set result = 1
            set stage = 4
          end
        end
      end
    end

    * trips in the old order, worst trimmed trip
    if $result eq 1
      set failed = 1
    else
      foreach number $order
        let position = $number - 1
        set name = $names[$number]
        let trip = trips[position]
        echo "$name = $&trip"
        if $group eq 1
          let size  = abs(trip)
          let peak  = (size + $worst + abs(size - $worst)) / 2
          set worst = "$&peak"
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
