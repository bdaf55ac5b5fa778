# riobulkcomp

riobulkcomp is a trimmed continuous-time comparator hard macro for the
pulse-frequency-mode loop of a buck converter, on IHP SG13G2 with sg13_lv
devices. Each input drives the n-well of its own PMOS device, whose gate
sits at a fixed bias, so the input range at 1.0 V does not depend on the
threshold. A 6-bit current DAC cancels the offset through two resistors at
the pair's gates, so the correction holds over temperature. A SystemVerilog
controller finds the trim code by successive approximation in test mode.
HYST[1:0] sets a hysteresis of 5, 10 or 20 mV from units of the DAC's
kind steered by the output through switches behind their cascodes, and EN low stops every bias current and
holds OUT low. It runs from 1.0 V to 1.32 V and from -40 C to 105 C on a
2 uA reference.

## 1. Block diagram

```
 IBIAS, EN --[bias]-- pbias, pcasc, nbias, vg
                                      |
   TRIM[5:0] --[trimdac]--> g1, g2 --6.2k--6.2k-- vg
   HYST[1:0], OUT, TEST --[hysteresis]--> g1, g2, vg
                             |    |
   wp (well) ----------|M1 (g1)  M2 (g2)|--- wn (well)
                        d1            d2
                        M3,M5        M4,M6 -> M7, M8
                           \          /
                            outa --[clamp to g78]
                              |
                          [stage2, load from a replica at g78] -- out2 -- [buffer, latching] -- OUT
                                                                         |
                                        EN --[wake, holds out2 high until the bias settles]

 INP --[series gate]-- wp       wn --[series gate]-- INN
              wp, wn --[shorted to REF while TEST is high]-- REF      (testswitch)

 CLK RST_N TEST EN FUSE[5:0] --[trim_controller]-- TRIM[5:0], CODE[5:0], DONE
```
The leaf cells are xschem schematics in `xschem/`, with wires between the
device pins and the reason for each size written beside its device. The
bias, preamp and stage 2 were drawn by hand in xschem. The buffer and the
test switch were written as xschem text with the device positions typed
in. The trim DAC's regular array is typed out by `xschem/trimdac.py` into
`xschem/trimdac.sch` (`make schematics`). The hysteresis units and their
decode are a SPICE subcircuit written by hand (`spice/hysteresis.spice`),
with kit standard cells for the logic. `make all` netlists every schematic with xschem into
`build/xschem/`, and those netlists are what the benches simulate and LVS
compares. Pictures of the preamp and stage 2 schematics are in
`doc/preamp_schematic.png` and `doc/stage2_schematic.png`. The top
level (`spice/riobulkcomp.spice`) and the controller view
(`spice/trim_controller.spice`) are SPICE. The controller RTL is
`rtl/trim_controller.sv`, run inside ngspice through d_cosim and Icarus,
and taken through the kit's OpenROAD flow by `benches/flow.sh` with
`flow/config.mk` (163 cells, 2796 um2). The real-number model of the
comparator for chip-level simulation is `model/riobulkcomp_model.sv`, and
its parameters come from block simulations that `benches/model.sh` makes
at each corner.
The preamplifier and the trim DAC are drawn by the Magic Tcl scripts in
`layout/`, which place the kit's device generators and wire them by hand.

| Block | Layout | Area | Picture |
|---|---|---|---|
| preamp | `layout/preamp.tcl` | 1269 um2 | `doc/preamp_layout.png` |
| trimdac | `layout/trimdac.tcl` | 7965.6 um2 | `doc/trimdac_layout.png` |

The areas are the preamp.area_um2 and trimdac.area_um2 figures of
`signoff run signoff/preamp.toml` and `signoff run signoff/trimdac.toml`.
Both blocks pass the kit's DRC deck and LVS in those runs, with SIGNOFF
PASS. The layout and schematic pictures are made by `make plots`
(`layout/render.py` and `xschem/picture.py`).

## 2. Results

The figures below come from one run of `signoff run signoff/riobulkcomp.toml`
(the command that CI runs), in the run of `.ci/run` on a clean clone of
commit ff09e58 with an empty HOME. In that run the preamp and the trim
DAC are simulated from their extracted layouts, and the bias, stage 2,
buffer, test switch, hysteresis units and wake hold from their netlists,
with estimated loads on the routes that join the blocks
(`spice/wireloads.spice`). Sign-off calls such a mixed run "schematic",
and this README calls it "extracted core". A figure is the worst over the
corners, supplies, common modes and mismatch samples that its row names.

| Row | Figure | Limit | Worst at | Netlist | Status |
|---|---|---|---|---|---|
| function_typ | 0 errors | 0 | typ | extracted core | met |
| function | 0 errors | 0 | every corner | extracted core | met |
| delay | 37.0 ns | 60 ns (stretch 30 ns) | slow_hot | extracted core | met, stretch missed |
| common_mode | 0 errors | 0 | 1.0 V, 0.3 to 0.8 V, every corner | extracted core | met |
| supply_current | 59.3 uA | 60 uA | typ, code 32, peak through the trip, CLK stopped | extracted core | met |
| input_current | 1.02 nA | 200 nA | fast_hot, 1.0 V | extracted core | met |
| ripple | 500 mV margin | at least 0 | slow_hot | extracted core | met |
| trim_range | 62.0 mV | at least 40 mV | fast_hot | extracted core | met |
| trim_offset | 2.05 mV | 6 mV (stretch 4 mV) | typ, 30 samples | extracted core | met, stretch met |
| model_delay | 11.2 % | 20 % | slow_hot | model against extracted core | met |
| controller_bench | 0 failures | 0 | Icarus, RTL and model | RTL | met |
| controller_reset | 0 unknown outputs | 0 | Icarus | RTL | met |
| flow_setup_slack | 99.2 ns | at least 0 | slow corner, 5 % derate | routed controller | met |
| flow_hold_slack | 0.141 ns | at least 0 | fast corner, 5 % derate | routed controller | met |
| flow_violations | 0 | 0 | routed controller | routed controller | met |
| latchup_ties | 0 | 0 | drawn GDS | layout | met |
| wide_metal_space | 0 | 0 | drawn GDS | layout | met |
| trim_offset_process | 2.75 mV | 6 mV (stretch 4 mV) | slow_cold and fast_hot, 30 samples each | extracted core | met, stretch met (project row) |
| search_switch | 0 LSB | 1 LSB | typ, every source case and HYST 11 | extracted core | met (project row) |
| search_hyst | 0 LSB | 0 LSB | typ, HYST 11 from OUT high and low | extracted core | met (project row) |
| search_noise | 0 LSB | 1 LSB | typ | extracted core | met (project row) |
| input_noise | 687 uV rms | no bound | typ, 1 kHz to 16 MHz, .noise | extracted core | printed (project row) |
| output_rails | 0 points | 0 | every corner | extracted core | met (project row) |
| regeneration_width | 0.4 mV | 1 mV | slow_hot | extracted core | met (project row) |
| cin | 101 fF | 120 fF | typ | extracted core | met (project row) |
| delay_100k | 58.6 ns | 60 ns | slow_hot | extracted core | met (project row) |
| ripple_overdrive | 1 mV | 5 mV | typ | extracted core | met (project row) |
| model_yield | 100 % | at least 99 % | typ, 200 offsets | model | met (project row) |
| hyst_width | 13.96 % | 25 % | slow_cold | extracted core | met (project row) |
| hyst_off | 0.4 mV | 1 mV | slow_hot | extracted core | met (project row) |
| hyst_centre | 0.034 mV | 2 mV | typ | extracted core | met (project row) |
| hyst_delay | 36.5 ns | 60 ns | slow_hot | extracted core | met (project row) |
| vg_follower | 0.81 uA | at least 0.3 uA | typ (0.82 uA at slow_cold) | extracted core | met (project row) |
| hyst_kick | 1.60 mV | no bound | fast_hot, HYST 11 (1.31 mV at typ) | extracted core | printed (project row) |
| ramp_edges | 0 edges | 0 | every corner, HYST 01 | extracted core | met (project row) |
| ramp_edges_11 | 0 edges | 0 | every corner, HYST 11 | extracted core | met (project row) |
| ramp_edges_off | 53 edges | no bound | slow_cold, HYST 00 (39 at typ) | extracted core | printed (project row) |
| idd_off | 12.0 nA | 100 nA | typ | extracted core | met (project row) |
| idd_off_corners | 875 nA | 2000 nA | fast_hot | extracted core | met (project row) |
| enable_time | 2.38 us | 5 us | slow_cold | extracted core | met (project row) |
| enable_glitch | 0 edges | 0 | typ, 30 samples at their own codes | extracted core | met (project row) |
| enable_glitch_corners | 0 edges | 0 | every corner | extracted core | met (project row) |

The rows printed with no bound (stretch rows) are in the run's log and in
the datasheet. The planted faults and what caught them in the same run:
input_well_to_vdd (the INP well tied to VDD) by delay,
dac_top_bits_swapped (the DAC's two top bits swapped) by function_typ and
again by model_yield (68 %), controller_wrong_level and
controller_ignores_en (the controller blind to EN) by the controller
bench, wake_hold_from_enable (the output hold let go with EN) by
enable_glitch, and hysteresis_in_test_mode (the hysteresis left on while
TEST is high) by search_hyst, and series_switch_closed (the INP series
gate left closed in test mode) by search_switch (12 LSB). The same hysteresis patch
is also run against search_switch, where the nominal part's code moves by
1 LSB, which that row allows. It is a listed miss.
hysteresis_switch_kick (the steering switches of before, 0.5 um wide on
g1 and g2 after one shared cascode) was caught by ramp_edges (4 extra
edges at slow_cold, extra edges at two of the four corners). input_wells_merged (the two input wells drawn as one) was
caught by LVS in the preamp's own configuration.

The open items are in `signoff/pending`, which CI prints: the listed
miss, the full hysteresis ramps (extra edges on slow ramps at HYST 01 and
10, and the ramp at HYST 11 stopped), the CI time, and every block of the
whole-macro layout, which is not drawn yet. The whole CI took 47 minutes
25 seconds on 8 cores, against an aim of 30 minutes, and ended with
SIGNOFF OPEN for riobulkcomp (the only failure is the listed miss, so not
signed off) and SIGNOFF PASS for the preamp and the trim DAC. The rows
took 1564 s of wall time and the faults 1208 s after them. The faults
run one after another within each fault, so hysteresis_switch_kick, which
reruns the edges bench at four corners, sets the faults' time. The table
below gives the time of each bench in that run, summed over its runs.
Each run is one ngspice or Icarus process on one thread, with at most
eight at once on the eight cores, so its wall time, taken from the times
of the files in its folder, stands for its CPU time.

| Bench or fault | Runs | CPU (s) |
|---|---|---|
| trim | 90 | 3790 |
| rippleod | 4 | 1521 |
| edges | 4 | 1414 |
| model | 4 | 1228 |
| fault hysteresis_switch_kick | 1 | 1207 |
| search | 1 | 631 |
| hysteresis | 4 | 616 |
| fault series_switch_closed | 1 | 615 |
| source | 4 | 609 |
| fault hysteresis_in_test_mode_switch | 1 | 608 |
| fault hysteresis_in_test_mode | 1 | 605 |
| glitch | 34 | 551 |
| function | 4 | 447 |
| fault wake_hold_from_enable | 1 | 437 |
| delay | 4 | 358 |
| fault dac_top_bits_swapped_yield | 1 | 319 |
| commonmode | 12 | 312 |
| fault input_well_to_vdd | 1 | 284 |
| ripple | 4 | 262 |
| trimrange | 4 | 201 |
| trimdac (its own configuration) | 3 | 104 |
| everything else | | 437 |
| total | | 16556 |

The crossings of process, passives and supply that the sign-off corners
leave out are run off CI by `make crossings`. Their figures, on the
schematic, on the extracted core and with the series switch, are in
`doc/design_notes.rst`. They were not rerun with the hysteresis, the
power-down and the smaller pair, which is on the pending list.

The datasheet is `doc/datasheet.rst`, the review findings and their coverage
are in `doc/design_review.rst`, and the design failures met on the way are
in `doc/design_notes.rst`.

## 3. Use

The tools are the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, Magic,
Netgen, KLayout with its Python module under `$PYTHON_EXE`, ngspice with
its XSPICE d_cosim and Icarus shim, Icarus Verilog, Python 3, GNU make and
`signoff`, Yosys, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, matplotlib for the datasheet curves (`doc/plots.py`), and
ImageMagick for the schematic pictures of `make plots`.
`signoff` is the project's sign-off and is needed to run the
benches and the tests. The last line that it prints is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the pending list.

Build the netlists, the layouts and the controller, then run the main
bench at typical:

    make all function

Run the tests (the check that `xschem/trimdac.sch` matches its script,
the measurement tests and the whole sign-off of every configuration in
`signoff/`):

    make test

Each bench has its own target at the typical corner (`make delay`,
`make trim`, `make hysteresis` and so on). `make ramp` runs the full
hysteresis ramps, 1 mV/us up and down through both trips at each HYST
setting under the supply ripple and input noise, off CI
(`long/ramp.toml`).

The project's own measurement of LU.b and of the wide-metal spacing rules
runs on the drawn blocks with `make rules`. It needs the KLayout Python
module, so it runs under `$PYTHON_EXE`, and it prints
`lu_b_violations` and `wide_space_violations`. It is separate from the
kit's DRC deck, which sign-off runs on its own.
