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
   TRIM[5:0] --[trimdac]--> g1, g2 --7k--7k-- vg
                             |    |
   INP (well) ---------|M1 (g1)  M2 (g2)|--- INN (well)       REF
                        d1            d2                       |
                        M3,M5        M4,M6 -> M7, M8      [testswitch]-- INP, INN
                           \          /                        |
                            outa --[clamp to g78]             TEST
                              |
                          [stage2] -- out2 -- [buffer] -- OUT

 CLK RST_N TEST FUSE[5:0] --[trim_controller]-- TRIM[5:0], CODE[5:0], DONE
```

The leaf cells are xschem schematics in `xschem/`, typed out by
`xschem/draw.py` from the hand-written subcircuits in `cells/`. The top
level (`spice/riobulkcomp.spice`) and the controller view
(`spice/trim_controller.spice`) are SPICE. The controller RTL is
`rtl/trim_controller.sv`, run inside ngspice through d_cosim and Icarus.

## 2. Results

The figures below come from one run of `signoff run signoff/riobulkcomp.toml`
(the command that CI runs) on the xschem netlists of the leaf cells with
estimated wire loads. No layout is drawn or extracted yet, so every figure
is from the schematic. A figure is the worst over the corners, supplies,
common modes and mismatch samples that its row names.

| Row | Figure | Limit | Worst at | Status |
|---|---|---|---|---|
| function_typ | 0 errors | 0 | typ | met |
| function | 0 errors | 0 | every corner | met |
| delay | 20.4 ns | 60 ns (stretch 30 ns) | fast_hot | met, stretch met |
| common_mode | 0 errors | 0 | 1.0 V, 0.3 to 0.8 V, every corner | met |
| supply_current | 47.9 uA | 60 uA | typ, code 32 | met |
| input_current | 2.33 nA | 200 nA | fast_hot, 1.0 V | met |
| ripple | 500 mV margin | at least 0 | slow_hot | met |
| trim_range | 60.6 mV | at least 40 mV | fast_hot | met |
| trim_offset | 3.39 mV | 6 mV (stretch 4 mV) | typ, sample 23 of 30 | met, stretch met |
| controller_reset | 0 unknown outputs | 0 | Icarus | met |
| search_switch | 1 LSB | 1 LSB | typ | met (project row) |
| model_delay, controller_bench, flow, rules | not built | | | pending |

The open items, with their reasons, are listed in `signoff/pending`. The
datasheet is `doc/datasheet.rst`, the review findings and their coverage
are in `doc/design_review.rst`, and the design failures met on the way are
in `doc/design_notes.rst`.

## 3. Use

The tools are the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice with
its XSPICE d_cosim and Icarus shim, Icarus Verilog, Python 3, GNU make and
`signoff`. `signoff` is the project's sign-off and is needed to run the
benches and the tests. The last line that it prints is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the pending list.

Build the netlists and the controller, then run the main bench at typical:

    make all function

Run the tests (the netlist checks and the whole sign-off):

    make test

Each bench has its own target at the typical corner (`make delay`,
`make trim` and so on).

The project's own measurement of LU.b and of the wide-metal spacing rules
runs on the drawn blocks with `make rules`. It needs the KLayout Python
module, so it runs under `$PYTHON_EXE`, and it prints
`lu_b_violations` and `wide_space_violations`. It is separate from the
kit's DRC deck, which sign-off runs on its own.
