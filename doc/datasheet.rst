=====================================
riobulkcomp datasheet
=====================================

1. Description
==============

riobulkcomp is a continuous-time comparator for the pulse-frequency-mode
loop of a buck converter, on IHP SG13G2 with sg13_lv devices. The inputs
drive the n-wells of a PMOS pair whose gates sit at a fixed bias, so the
input range does not depend on the threshold at 1.0 V. NMOS mirror loads
fold the pair into one clamped node (outa), which drives a PMOS
common-source stage and a latching buffer. A 6-bit current DAC steers
current into two resistors at the pair's gates to cancel the offset, and
units of the same kind, steered by OUT, set a programmable hysteresis.
Each input reaches its well through a series transmission gate. In test
mode the gates open and the wells are shorted to REF behind them, and the
trim controller finds the code by successive approximation. EN low stops
every bias current and holds OUT low.

2. Block diagram
================

The blocks and the nets between them are shown below. The preamplifier
and the trim DAC are drawn in Magic, and the other blocks are xschem
schematics.

.. code-block:: text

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

3. Ports
========

The macro has the ports listed below.

.. table:: Ports.

   ===========  =========  ==================================================================
   Port         Direction  Function
   ===========  =========  ==================================================================
   VDD, VSS     supply     1.0 V to 1.32 V, ground
   INP, INN     in         n-wells of the input pair through series gates, 0.3 V to 0.8 V
   REF          in         reference for the search, 0.3 V to 0.8 V
   IBIAS        in         2 uA sunk from the pin by an external source, with at most 1 pF on the pin
   OUT          out        high when INP is above INN plus the trimmed offset
   CLK          in         controller clock, 2 MHz
   RST_N        in         asynchronous reset of the controller, active low
   TEST         in         isolates the inputs, shorts the wells to REF and starts a search
   HYST[1:0]    in         width between the trips (00 none, 01 5 mV, 10 10 mV, 11 20 mV), none while TEST is high
   EN           in         high runs the comparator; low stops every bias current and holds OUT low
   FUSE[5:0]    in         burned trim code, used while TEST is low
   CODE[5:0]    out        code found by the last search
   DONE         out        CODE is valid
   ===========  =========  ==================================================================

4. Characteristics
==================

The figures below are from one run of ``signoff run
signoff/riobulkcomp.toml`` (the CI run of ``.ci/run`` on a clean clone of
commit ff09e58), with the preamplifier and the trim DAC extracted from
their drawn layouts and the other blocks from their schematics, with
estimated loads on the routes that join the blocks. The corners are typ
(tt, 1.2 V, 27 C), slow_cold (ss, 1.0 V, -40 C), slow_hot (ss, 1.0 V,
105 C) and fast_hot (ff, 1.32 V, 105 C). The inputs are driven through
10 kOhm, IBIAS carries 1 pF to VSS, and OUT drives an sg13g2_inv_1
input.

.. table:: Characteristics by corner, extracted core.

   ===================================  ========  ==========  =========  =========  ==========
   Parameter                            typ       slow_cold   slow_hot   fast_hot   Limit
   ===================================  ========  ==========  =========  =========  ==========
   Delay at 10 mV overdrive (ns)        33.7      32.9        37.0       35.0       60
   Delay, 100 kOhm sources (ns)         55.0      53.0        58.6       57.9       60
   Trip at code 32 (mV)                 -1.85     -2.35       -2.55      -1.45
   Trip at code 0 (mV)                  69.1      73.6        65.0       64.6
   Trip at code 63 (mV)                 -68.4     -73.7       -65.9      -63.4
   Trim range, each sign (mV)           66.6      71.3        63.4       62.0       40 min
   Ripple margin at 5 mV (mV)           575       500         500        635        0 min
   Least overdrive under ripple (mV)    1         1           1          0.5
   Code found by the search             31
   Buffer width at the input (mV)       0.25      0.2         0.4        0.3        1
   Supply current, peak (uA)            59.3      54.4        55.2       62.6
   Input capacitance (fF)               101       96          104        103        120 typ
   ===================================  ========  ==========  =========  =========  ==========

The supply current is the peak of a sweep of INP through the trip in
0.05 mV steps, both ways, at code 32 with CLK stopped, checked by a
transient held at the worst point. The controller's current while CLK
runs is not in the figure. It is specified at typ, where the limit is
60 uA. OUT never rests between 10 % and 90 % of VDD in that sweep,
because the buffer latches, and the load inverter draws under 0.01 uA at
the worst point.
The input current at fast_hot is at most 1.02 nA (limit 200 nA). Every
decision at 10 mV overdrive was right at 1.0 V and a common mode of
0.3 V, 0.55 V and 0.8 V at every corner. Over 30 mismatch samples at
typ, the offset after trim stays within 2.05 mV from 1.0 V to 1.32 V and
from -40 C to 105 C (limit 6 mV). Over 30 samples at each of the slow
and fast process corners it stays within 2.75 mV. The input capacitance
of each input is 101 fF at 1 MHz, typ, with the series gate.

The input-referred noise at the trip, estimated by an ngspice .noise
analysis at typ, is 687 uV rms over 1 kHz to 16 MHz (outa's band),
with a density of 174 nV per root hertz at 1 MHz (the search
bench's noise deck of the same run). The transient runs are noiseless,
so this figure is an estimate, and the edges and search benches carry
seeded noise of this rms.

The curves below are drawn by ``doc/plots.py`` from the logs of the same
run. The delay against overdrive is from the model bench, which runs the
transistors and the model side by side at each corner.

.. figure:: overdrive_delay.png

   Delay against overdrive, transistors (solid) and model (dashed), at
   the four corners.

.. figure:: trim_transfer.png

   Trip point against trim code at the four corners.

.. figure:: source_delay.png

   Delay at 10 mV overdrive against the source resistance in each input,
   typ. Above about 30 kOhm the delay is set by the source resistance
   charging the input capacitance, about ln(11) times their product for
   the 110 mV step.

.. figure:: ripple_overdrive.png

   Distance of OUT from mid-rail under 100 mV, 25 MHz supply ripple,
   against the overdrive beyond the trip measured without ripple.

5. Hysteresis
=============

HYST[1:0] sets the width between the rising and the falling trip. OUT
steers groups of current units of the trim DAC's kind between the pair's
gates, so that OUT low raises the rising trip and OUT high lowers the
falling trip by half the width. The width therefore follows the trim step
over process, supply and temperature, and the middle of the two trips is
the trimmed trip. A group that is off sends half its current to each gate,
so the current into vg and the trip at HYST 00 do not change with the
setting. TEST high turns every group off, so the search sees the bare
trip. The widths below are at code 32 (hysteresis bench, typ and the
three other corners, extracted core).

.. table:: Width between the trips (mV).

   =======  ========  ==========  =========  =========  ==========
   HYST     typ       slow_cold   slow_hot   fast_hot   Nominal
   =======  ========  ==========  =========  =========  ==========
   00       0.25      0.2         0.4        0.3        0 (1 max)
   01       5.35      5.70        5.31       5.06       5
   10       10.25     10.98       10.02      9.58       10
   11       20.04     21.54       19.43      18.63      20
   =======  ========  ==========  =========  =========  ==========

The widths at 01, 10 and 11 come from ramps at 2 mV/us, which read each
trip about 0.1 mV late, and the width at 00 is the buffer's own
regeneration from DC sweeps. The worst error against the nominal widths
is 14.0 % (limit 25 %), and the middle of the two trips stays within
0.04 mV of the trip at 00 (limit 2 mV). The delay at 10 mV beyond each
trip at HYST 11 is at most 36.5 ns.

The steering switches sit behind cascodes, so an OUT edge disturbs the
pair's gates little. The largest excursion of g1 - g2 against the
hysteresis step in the 20 ns after an OUT edge at HYST 11 is 1.3 mV at
typ, 0.9 mV at slow_cold, 0.8 mV at slow_hot and 1.6 mV at fast_hot,
against a step of about 0.9 mV at HYST 01 and 3.6 mV at HYST 11.

Under 100 mV of 25 MHz supply ripple and seeded input noise of the
.noise rms, the input was stepped 2 mV beyond each trip and then held
0.5, 1 and 2 mV back inside the window. At HYST 01 and at HYST 11 OUT
made exactly one edge at each step and none in a hold, at every corner.
At HYST 00 the same steps and holds gave 29 (fast_hot) to 53
(slow_cold) extra edges, as expected without hysteresis.

On slow ramps of 1 mV/us at typ, under the same ripple and 620 uV rms of
noise, HYST 01 and 10 still give two extra edges on some ramps. At 01
they are one pulse of 23 ns that starts 3.3 ns after the falling edge. The ramp at HYST 11
could not be simulated to its end (design notes, section 9.5).

.. figure:: hysteresis_trips.png

   Rising and falling trips against the HYST setting at the four corners,
   code 32.

6. Power-down
=============

EN low stops every bias current. The IBIAS pin is tied to VSS through an
NMOS on the pin side and the path to the bias diode is opened on the
pbias side, so the external 2 uA sink stays on and draws its current from
VSS, and the pin sits a few millivolts below VSS. pbias and pcasc go to
VDD, nbias to VSS, and out2 is held high, so OUT is low. On EN rising, a
replica unit of the DAC's kind charges a 75 fF capacitor, and OUT is held
low until its charge crosses an inverter threshold. With 1 pF on IBIAS,
the release therefore waits for the charge that the rising bias delivers,
so that the trim correction, which grows with the bias, has settled before
the comparator decides. A larger capacitance on IBIAS makes the bias
overshoot after EN rises and the hold release early, and a trimmed part
far from code 32 was then seen to pulse OUT high after the release.

.. table:: Power-down figures, extracted core.

   ===================================  ========  ==========  =========  =========  ==========
   Parameter                            typ       slow_cold   slow_hot   fast_hot   Limit
   ===================================  ========  ==========  =========  =========  ==========
   Supply current, EN low (nA)          12.0      0.18        72.6       875        100 typ, 2000
   EN rising to a decision (us)         2.09      2.37        2.26       2.02       5
   OUT edges on EN rising               0         0           0          0          0
   ===================================  ========  ==========  =========  =========  ==========

The supply current with EN low is the worst over INP and INN from 0.3 V
to 0.8 V with the sink on. The decision is at 10 mV overdrive at code 32.
The edge count is taken with the input 10 mV below the trip, on the
nominal part at each corner and on 30 mismatch samples at typ, each woken
at its own trimmed code.

The controller sees EN through its own synchroniser. EN low holds the
search idle, a search starts again on EN rising while TEST is high, and
DONE rises only after a search during which EN stayed high. The sequence
for a trim is:

1. Raise EN and release RST_N, with TEST low.
2. Wait 5 us for the bias to settle.
3. Raise TEST, and read CODE when DONE is high.

Lowering EN during a search abandons it, and the search restarts when EN
rises again.

7. Input capacitance and source resistance
==========================================

Each input carries the series gate, the well of its pair device and the
well's junction, 101 fF at 1 MHz at typ (limit 120 fF). The delay at
10 mV overdrive with 100 kOhm in each input is at most 58.6 ns over the
four corners (limit 60 ns), and the curve in section 4 gives the delay
from 10 kOhm to 1 MOhm at typ. The pair is 32 um by 0.4 um a device, a
sixth of the gate area of its first sizing. Its own share of the offset
before trim rises, but the spread before trim stays far inside the trim
range.

8. Trim procedure
=================

The search is run at 27 C and 1.2 V with the 2 MHz clock running.

1. Hold EN high for 5 us and release RST_N.
2. Raise TEST. The series gates isolate INP and INN, and the wells are
   shorted to REF behind them.
3. Wait 44 clock periods (22 us) and read CODE when DONE is high.
4. Lower TEST and burn CODE into the fuses that drive FUSE[5:0].

With TEST low the trim follows FUSE without a clock. One unit of the DAC
is added to one side while TEST is high, so the search residual is
centred within half an LSB (about 1 mV) once TEST falls.

The converter's feedback divider may stay connected within the source
conditions below. The search finds the code that it finds with both
inputs at REF, within 1 LSB, from sources of 10 kOhm, 100 kOhm and
1 MOhm at REF plus and minus 100 mV, and with INP pulled to 0 V through
50 kOhm and INN at REF through 50 kOhm (search bench, typ, extracted
core). Other sources were not run.

The search decides residuals of a fraction of an LSB, so its last bit
is partly set by noise. The input-referred noise at the trip is
estimated by an ngspice .noise analysis, since the transient runs are
noiseless. A search with seeded Gaussian noise of that rms in series
with the INP well finds the same code within 1 LSB.

9. Chip-level model
===================

``model/riobulkcomp_model.sv`` is a real-number SystemVerilog model of the
macro for chip-level simulation. INP, INN, REF, VDD and the temperature
are real inputs, and TRIM, TEST and OUT are logic. Its parameters are
written by the model bench from block simulations at the same corner:
the preamplifier's transconductance and current limits, the capacitance
matrix of outa and out2 (stage 2's coupling is not the same in both
directions), the clamp and stage 2 tables, the buffer's input node as a
current and a capacitance table with a delay for each edge, the input
capacitance and the well's time constant against the input, each DAC
bit's weight, the trip's shift with supply and temperature, and the step
that a supply edge causes. The model bench then compares its delay with
the transistors over 2 mV to 50 mV of overdrive, both edges. The figures
below are from the CI run of section 4.

.. table:: Model figures by corner.

   ==============================  ========  ==========  =========  =========  ==========
   Figure                          typ       slow_cold   slow_hot   fast_hot   Limit
   ==============================  ========  ==========  =========  =========  ==========
   Worst delay error (%)           5.5       4.9         11.2       5.3        20
   ==============================  ========  ==========  =========  =========  ==========

The model takes a part's offset as two shares. The pair's share follows
the trim weight over supply and temperature, and the loads' and mirrors'
share follows their gm over the well transconductance, both from block
runs at each point of the supply and temperature grid. The spread of each
share comes from the device areas and the kit's threshold mismatch
coefficients (2.2 mV um for PMOS and 3.9 mV um for NMOS). The trim yield
is found at typ: 200 offsets drawn with a fixed seed are each trimmed by
the controller RTL against the model at 27 C and 1.2 V, and each trimmed
part is judged by its worst trip over 1.0 V to 1.32 V and -40 C to
105 C.

The model takes HYST and EN as the macro does. Its hysteresis widths at
each corner come from the hysteresis bench, less the buffer's own width,
and follow the trim weight over supply and temperature. EN low holds OUT
low, and after EN rises OUT stays low for the time that the enable bench
measures at that corner (2.0 us to 2.4 us). The controller bench runs the
RTL against the model with EN held low, dropped during a search and
raised again.

In test mode the model's wells see the pins' difference times the
feedthrough that a block run measures with TEST high, and the buffer
flips at the two out2 levels that another block run measures.

.. table:: Model offset and yield at typ.

   ==============================================  ==========  ==================
   Figure                                          Value       Source
   ==============================================  ==========  ==================
   Untrimmed sigma of 200 drawn offsets            15.4 mV     model
   Untrimmed trips at code 32, sigma of 30 parts   14.1 mV     extracted core
   Parts within 6 mV after trim                    100 %       model, 200 parts
   Same, with the DAC's top bits swapped           68 %        model
   ==============================================  ==========  ==================

The model's sigma comes from the kit's coefficients and the device areas,
and the 30 transistor samples from the kit's own mismatch draw (the trim
bench's untrimmed trips). The two agree within 9 %, which is inside the
spread that 30 samples leave on a sigma (about 13 %).

10. Area
========

The drawn blocks and the controller have the areas below. The block
areas are from ``signoff run signoff/preamp.toml`` and ``signoff run
signoff/trimdac.toml``, where both pass the kit's DRC and LVS. The
controller's is the standard-cell area of its run through the OpenROAD
flow (the flow bench). The bias, stage 2, buffer, test switch, hysteresis
units and wake hold are not drawn yet.

.. table:: Area.

   ===============  ==========  ==================================================
   Block            Area        Contents
   ===============  ==========  ==================================================
   preamp           1269 um2    pair in four wells (ABBA), mirrors in ABBA rows with end dummies, clamp
   trimdac          7966 um2    64 units in common centroid, 44 dummies, switches
   trim_controller  2796 um2    163 cells, in a 111 um by 111 um die of its own
   ===============  ==========  ==================================================

.. figure:: preamp_layout.png

   Preamplifier layout.

.. figure:: trimdac_layout.png

   Trim DAC layout.

11. Simulation settings
=======================

Every figure in this datasheet comes from ngspice 45 with the PDK's
models, under method=gear and reltol=1e-4 in every run. The benches that
pass through the buffer's regeneration many times add the options in the
table below, and under them each bench runs through at the four sign-off
corners. The largest time step is the last figure of each transient.

.. table:: Solver options of the benches that add any.

   ==========  ==============================  ============================
   Bench       Options                         Largest step
   ==========  ==============================  ============================
   hysteresis  KLU, 1 TOhm on every node       5 ns (ramps), 0.2 ns (steps)
   edges       KLU                             5 ns (ramps), 0.5 ns (holds)
   trim        KLU, 1 TOhm, 500 iterations a   DC sweeps
               point, gmin steps of 3
   search      1 TOhm on every node            2 ns
   function    gmin steps of 3                 5 ns
   source      gmin steps of 3                 0.5 ns
   ramp        KLU, 1 TOhm on every node       0.5 ns
   ==========  ==============================  ============================

Note that a long transient at HYST 11 can still stop with 'timestep too
small' at an OUT edge. A cut-down edges deck stopped in 3 of 25 runs
with other noise seeds and solver options, and the full ramp at HYST 11
(make ramp) did. ngspice then names one of the input-well diodes, but
that name is stale and the diode is not the cause (design notes, section
9.3). A run that stops gives no figure, and the bench fails.

