# riobulkcomp

riobulkcomp is a trimmed continuous-time comparator hard macro for the
pulse-frequency-mode loop of a buck converter, on IHP SG13G2 with sg13_lv
devices. Each input drives the n-well of its own PMOS device, whose gate
sits at a fixed bias, so the input range at 1.0 V does not depend on the
threshold. A 6-bit current DAC cancels the offset through two resistors at
the pair's gates, so the correction holds over temperature. A SystemVerilog
controller finds the trim code by successive approximation in test mode.
It runs from 1.0 V to 1.32 V and from -40 C to 105 C on a 2 uA reference.

## 1. Block diagram

```
 IBIAS --[bias]-- pbias, pcasc, nbias, vg
                                      |
   TRIM[5:0] --[trimdac]--> g1, g2 --6.2k--6.2k-- vg
                             |    |
   wp (well) ----------|M1 (g1)  M2 (g2)|--- wn (well)
                        d1            d2
                        M3,M5        M4,M6 -> M7, M8
                           \          /
                            outa --[clamp to g78]
                              |
                          [stage2, load from a replica at g78] -- out2 -- [buffer, latching] -- OUT

 INP --[series gate]-- wp       wn --[series gate]-- INN
              wp, wn --[shorted to REF while TEST is high]-- REF      (testswitch)

 CLK RST_N TEST FUSE[5:0] --[trim_controller]-- TRIM[5:0], CODE[5:0], DONE
```
The leaf cells are xschem schematics in `xschem/`, with wires between the
device pins and the reason for each size written beside its device. The
bias, preamp and stage 2 were drawn by hand in xschem. The buffer and the
test switch were written as xschem text with the device positions typed
in. The trim DAC's regular array is typed out by `xschem/trimdac.py` into
`xschem/trimdac.sch` (`make schematics`). `make all` netlists every schematic with xschem into
`build/xschem/`, and those netlists are what the benches simulate and LVS
compares. Pictures of the preamp and stage 2 schematics are in
`doc/preamp_schematic.png` and `doc/stage2_schematic.png`. The top
level (`spice/riobulkcomp.spice`) and the controller view
(`spice/trim_controller.spice`) are SPICE. The controller RTL is
`rtl/trim_controller.sv`, run inside ngspice through d_cosim and Icarus,
and taken through the kit's OpenROAD flow by `benches/flow.sh` with
`flow/config.mk` (152 cells, 2629 um2). The real-number model of the
comparator for chip-level simulation is `model/riobulkcomp_model.sv`, and
its parameters come from block simulations that `benches/model.sh` makes
at each corner.
The preamplifier and the trim DAC are drawn by the Magic Tcl scripts in
`layout/`, which place the kit's device generators and wire them by hand.

| Block | Layout | Area | Picture |
|---|---|---|---|
| preamp | `layout/preamp.tcl` | 1607.5 um2 | `doc/preamp_layout.png` |
| trimdac | `layout/trimdac.tcl` | 7965.6 um2 | `doc/trimdac_layout.png` |

The areas are the preamp.area_um2 and trimdac.area_um2 figures of
`signoff run signoff/preamp.toml` and `signoff run signoff/trimdac.toml`.
Both blocks pass the kit's DRC deck and LVS in those runs, with SIGNOFF
PASS. The layout and schematic pictures are made by `make plots`
(`layout/render.py` and `xschem/picture.py`).

## 2. Results

The figures below come from one run of `signoff run signoff/riobulkcomp.toml`
(the command that CI runs), in the run of `.ci/run` on a clean clone of
commit e99d80c with an empty HOME. In that run the preamp and the trim
DAC are simulated from their extracted layouts, and the bias, stage 2,
buffer and test switch from their xschem netlists, with estimated loads
on the routes that join the blocks (`spice/wireloads.spice`). Sign-off
calls such a mixed run "schematic", and this README calls it "extracted
core". A figure is the worst over the corners, supplies, common modes and
mismatch samples that its row names.

| Row | Figure | Limit | Worst at | Netlist | Status |
|---|---|---|---|---|---|
| function_typ | 0 errors | 0 | typ | extracted core | met |
| function | 0 errors | 0 | every corner | extracted core | met |
| delay | 34.4 ns | 60 ns (stretch 30 ns) | slow_hot | extracted core | met, stretch missed |
| common_mode | 0 errors | 0 | 1.0 V, 0.3 to 0.8 V, every corner | extracted core | met |
| supply_current | 58.5 uA | 60 uA | typ, code 32, peak through the trip | extracted core | met |
| input_current | 2.38 nA | 200 nA | fast_hot, 1.0 V | extracted core | met |
| ripple | 500 mV margin | at least 0 | slow_hot | extracted core | met |
| trim_range | 60.4 mV | at least 40 mV | fast_hot | extracted core | met |
| trim_offset | 2.45 mV | 6 mV (stretch 4 mV) | typ, sample 11 of 30 | extracted core | met, stretch met |
| model_delay | 18.1 % | 20 % | slow_cold | model against extracted core | met |
| model_trim_yield | 100 % | stretch, no bound | typ, 200 offsets | model | printed |
| controller_bench | 0 failures | 0 | Icarus, RTL and model | RTL | met |
| controller_reset | 0 unknown outputs | 0 | Icarus | RTL | met |
| flow_setup_slack | 99.2 ns | at least 0 | slow corner, 5 % derate | routed controller | met |
| flow_hold_slack | 0.130 ns | at least 0 | fast corner, 5 % derate | routed controller | met |
| flow_violations | 0 | 0 | routed controller | routed controller | met |
| latchup_ties | 0 | 0 | drawn GDS | layout | met |
| wide_metal_space | 0 | 0 | drawn GDS | layout | met |
| trim_offset_process | 2.95 mV | 6 mV (stretch 4 mV) | fast_hot, sample 30 of 30 | extracted core | met, stretch met (project row) |
| search_switch | 0 LSB | 1 LSB | typ, every source case | extracted core | met (project row) |
| search_noise | 0 LSB | 1 LSB | typ | extracted core | met (project row) |
| input_noise | 616 uV rms | no bound | typ, 1 kHz to 16 MHz, .noise | extracted core | printed (project row) |
| output_rails | 0 points | 0 | every corner | extracted core | met (project row) |
| regeneration_width | 0.4 mV | 1 mV | slow_hot | extracted core | met (project row) |
| load_current | 0.00005 uA | no bound | typ | extracted core | printed (project row) |
| model_yield | 100 % | at least 99 % | typ, 200 offsets | model | met (project row) |
| model_untrimmed_sigma | 13.8 mV | no bound | typ, 200 offsets | model | printed (project row) |
| untrimmed_sigma | 12.9 mV | no bound | typ, 30 samples | extracted core | printed (project row) |
| ripple_overdrive | 1 mV | 5 mV | typ | extracted core | met (project row) |
| source_delay | 736 ns | no bound | typ, 1 MOhm | extracted core | printed (project row) |

The supply current is the peak of a 0.05 mV sweep through the trip, both
ways, confirmed by a transient held at the worst point. The five planted
faults of this configuration were each caught in the same CI run:
input_well_to_vdd (the INP well tied to VDD) by the delay row,
series_switch_closed (the INP series gate left closed in test mode) by
search_switch, dac_top_bits_swapped (the DAC's two top bits swapped) by
function_typ and again by model_yield (the yield falls to 67.5 %), and
controller_wrong_level (a trial bit kept on the wrong comparator level)
by the controller bench. input_wells_merged (the two input wells drawn
as one) was caught by LVS in the preamp's own configuration.

The list of open items, `signoff/pending`, is empty. The whole CI took
23 minutes 27 seconds on 8 cores, against an aim of 30 minutes, and each
of the three configurations ended with SIGNOFF PASS. The table below
gives the time of each bench in that run, summed over its runs. Each run
is one ngspice or Icarus process on one thread, with at most eight at
once on the eight cores, so its wall time, taken from the times of the
files in its folder, stands for its CPU time.

| Bench or fault | Runs | CPU (s) |
|---|---|---|
| trim | 90 | 2187 |
| fault input_well_to_vdd (delay) | 4 corners | 1110 |
| rippleod | 4 | 1077 |
| function | 4 | 747 |
| fault series_switch_closed (search) | 1 | 693 |
| model | 4 | 645 |
| delay | 4 | 544 |
| search | 1 | 475 |
| fault dac_top_bits_swapped (function) | 1 | 332 |
| fault dac_top_bits_swapped_yield (model) | 1 | 314 |
| source | 1 | 298 |
| commonmode | 12 | 224 |
| ripple | 4 | 164 |
| trimrange | 4 | 110 |
| trimdac (its own configuration) | 3 | 87 |
| flow | 1 | 71 |
| supply | 4 | 37 |
| everything else | | 88 |
| total | | 9200 |

The crossings of process, passives and supply that the sign-off corners
leave out are run off CI by `make crossings`. Their figures, on the
schematic, on the extracted core and with the series switch, are in
`doc/design_notes.rst`.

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
`make trim` and so on).

The project's own measurement of LU.b and of the wide-metal spacing rules
runs on the drawn blocks with `make rules`. It needs the KLayout Python
module, so it runs under `$PYTHON_EXE`, and it prints
`lu_b_violations` and `wide_space_violations`. It is separate from the
kit's DRC deck, which sign-off runs on its own.
