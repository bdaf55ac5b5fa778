=====================================
riobulkcomp design notes
=====================================

Each design failure met while building the macro is kept here with its
cause and fix. Every figure is from the schematic netlist (xschem), run by
``signoff sim signoff/riobulkcomp.toml BENCH --corner CORNER`` unless it
says otherwise.

1. Preamplifier output node
===========================

1.1 Clamp too wide
------------------

The first outa clamp used two PMOS diodes (4u/0.5u) between outa and g78.
They clamp at about 0.38 V below and 0.43 V above g78, not near 0.2 V,
because the PMOS threshold at 0.5 um is about 0.4 V at a few microamperes.
outa then had to slew 0.37 V to 0.43 V at 0.6 uA before stage 2 tripped,
and the delay bench gave 60.7 ns at typ. The clamp is now a pair of NMOS
diodes (8u/0.5u) with their body at VSS. They conduct 2.5 uA at 0.3 V, so
outa rests about 0.28 V from g78, and their gate load is 4 fF each. The
typical delay fell to 52.6 ns with this change alone (plain ngspice run of
the delay deck).

1.2 Gate load on outa and g78
-----------------------------

M9 (3.5u/2u) put 56 fF of gate on outa, and M7 and M8 (16u/2u) put
0.5 pF on g78. M7, M8 and M9 are now 1 um long at the same W/L, so M9
still runs at M7's current density. The typical delay fell from 52.6 ns to
37.4 ns (plain ngspice run). This is the gate capacitance that the second
review found missing from the delay budget.

1.3 Delay at slow_hot
---------------------

After 1.1 and 1.2 the delay at slow_hot was 60.7 ns against the limit of
60 ns. Two changes were tried.

* Stage 2 at 6 uA (M9 3.5u/1u, M10 12u/2u): 76.0 ns at slow_hot, and the
  trip point moved from -7.4 mV to -14.5 mV. Rejected.
* M3 to M6 at 1 um (M3 4u/1u, M5 8u/1u): 47.0 ns at slow_hot and 29.2 ns
  at typ, with the supply current at 54.6 uA. Kept. The price is a larger
  untrimmed offset (section 3.2).

Once the reference pin (section 2.1) and the DAC (section 3.2) were
changed, the worst delay over the four corners was 20.3 ns (fast_hot).

2. Bias
=======

2.1 Reference pin cascode at 1.0 V and -40 C
--------------------------------------------

The reference entered through a PMOS cascode (MB2) whose gate sat two PMOS
diodes below VDD. At slow_cold the reference diode and the cascode need
about 1.1 V together, so MB2 could not carry 2 uA. The ideal bench source
pulled IBIAS to -4 V, the tail starved, the supply current fell to
13.6 uA, and the delay grew to 65.5 ns. MB2 with its gate at VSS, a wider
MB2, and MB2 with its body tied to its source all failed the same way.
The cascode was replaced by a 100 kOhm rppd resistor from pbias to the
pin. It keeps the 1 pF pin capacitance off pbias above about 1.6 MHz and
drops 0.2 V, so the pin sits at 0.24 V at slow_cold. The supply current
at slow_cold is 47.1 uA, the delay 27.6 ns, and the ripple margin
499.7 mV.

3. Trim
=======

3.1 Search centring
-------------------

The test-mode unit into d1 was drawn as half a unit (0.5u/40u). One LSB
moves two units from one side to the other, so half a unit shifted the
trip by a quarter of an LSB (0.6 mV against 2.4 mV), and the residual
after the search was one-sided. It is now one whole unit. The residual at
27 C and 1.2 V over 30 samples at typ is -1.19 mV to 1.08 mV. Since
section 3.2 the unit is steered into g2 instead of d1.

3.2 Offset after trim
---------------------

The offset after trim missed its limit on the first cuts. The attempts are
listed below with the worst of 30 samples at typ.

.. table:: Offset after trim, typ, 30 samples.

   ==  ==============================================  ============  ===========
   #   Circuit                                         Worst (mV)    Over 6 mV
   ==  ==============================================  ============  ===========
   0   loads 8u/2u, mirrors 16u/2u, half test unit     6.41          1
   1   loads 4u/1u, mirrors 8u/1u (section 1.3)        9.44          7
   2   as 1, with the whole test unit (section 3.1)    8.41          4
   3   as 2, DAC current into gate resistors           6.35          1
   4   as 3, stage 2 matched to M7 (section 3.3)       3.39          0
   ==  ==============================================  ============  ===========

Rows 0 and 1 come from trim bench runs on earlier netlists. Rows 2 to 4
come from ``signoff sim signoff/riobulkcomp.toml trim --corner typ``.

In rows 0 to 2 the DAC steered its current into the loads (d1 and d2).
The correction was then a fixed current divided by gmb, which falls as
1/T, so a part trimmed at 27 C drifted by about a quarter of its cancelled
offset at 105 C. A low code drifted positive when hot and negative when
cold. Shrinking the loads in section 1.3 doubled the untrimmed sigma, and
the drift grew with it. From row 3 the DAC steers its current into two
rppd resistors (w=1u l=24u, 6.2 kOhm at typ) between vg and the pair's
gates (g1 and g2). The
correction is then a gate voltage, which reaches the input through gm/gmb,
and that ratio holds over temperature. The sigma of the trimmed trip at
105 C fell from 2.5 mV to 0.8 mV. The 2 uA that the DAC feeds into vg is
returned by an nbias copy in the bias cell. With the DAC off d1 and d2,
the loads no longer carry the DAC current, so the supply current fell by
about 6 uA and the delay at typ fell from 29 ns to 17 ns.

3.3 Stage 2 density
-------------------

After row 3 the trimmed trip still moved by about 3 mV from 1.0 V to
1.32 V. At the trip, outa sat 57 mV below g78 at 1.0 V and 48 mV below at
1.32 V, because M10 carried 4.8 uA instead of 3 uA and M9 therefore ran
denser than M7. The preamp gain at outa is only about 8 with 1 um NMOS
mirrors, so that step reached the input. M10 is now 4u/2u and M9
1.85u/1u. outa sits 13 mV to 23 mV above g78 at the trip, and the
untrimmed trip moves 0.75 mV from 1.0 V to 1.32 V (delay bench at typ with
``--at vdd=1.0`` and ``--at vdd=1.32``).

3.4 Test switch
---------------

With 1 MOhm sources 100 mV either side of REF, the first transmission
gates (NMOS 1u, PMOS 2u) left 0.93 mV between the pins during the search.
They are now twice as wide, which leaves 0.42 mV. The search bench still
reports a 1 LSB shift (code 33 at REF, 32 apart), because the nominal part
trims close to a code boundary. This meets the project's row, which
allows 1 LSB.

3.5 Offset after trim over process
----------------------------------

The trim bench first ran at typ alone. Run at slow_cold and fast_hot with
10 mismatch samples each, the worst trimmed offset was 4.24 mV at
fast_hot, where the trimmed trip at 105 C sat 1.4 mV to 4.2 mV above its
value at 27 C. A DC sweep deck on the nominal fast models (plain ngspice,
not kept) separated the two parts of the trip. The input at which outa
equals g78, where both mirrors see equal drain voltages, stayed within
-1.17 mV to -0.89 mV over -40 C to 105 C and 1.0 V to 1.32 V. The trip
of stage 2 did not, because stage 2 tripped with outa 13 mV to 37 mV
above g78, and that step grew with temperature. The gain from the input
to outa is only 5 to 9, so the step reached the input as 0.7 mV to
4.7 mV. The current of M10, set by nbias, did not track M9 at the mirror
balance.

Stage 2 now biases its load from a replica of M9 whose gate is g78 (M9R
into the diode M10R), so M10 carries the current that M9 carries at
outa = g78 and the stage trips at the mirror balance. M10 and M10R are
4u/4u, so the VDS step from the replica's diode voltage to the buffer's
trip moves little current. In the same sweep deck, the trip at code 32
then moved 0.65 mV (ff), 0.58 mV (ss) and 0.53 mV (tt) over the whole
supply and temperature range, against 4.0 mV, 3.3 mV and 3.3 mV before.
The replica adds about 3 uA to the supply current.

.. table:: Offset after trim at the process corners, 10 samples each.

   ==  ==========================================  ==========  ==========
   #   Circuit                                     slow_cold   fast_hot
   ==  ==========================================  ==========  ==========
   0   stage 2 load from nbias                     not kept    4.24 mV
   1   stage 2 load from the M9 replica            1.51 mV     1.72 mV
   ==  ==========================================  ==========  ==========

Row 1 is from ``signoff sim signoff/riobulkcomp.toml trim --corner
fast_hot,slow_cold --samples 10``. Row 0 is from a run of 10 samples at
each corner before the change, whose worst was at fast_hot and whose
slow_cold figure was not kept. The same command with 2 samples at
fast_hot, rerun before the change, gave 4.24 mV again. The delay bench at the four corners gave a
worst delay of 21.7 ns (slow_hot) after the change, against 20.4 ns
(fast_hot) before, with outa - g78 at the trip between -4.9 mV
(slow_cold) and -14.4 mV (fast_hot). The project row trim_offset_process
holds this case with 30 samples at slow_cold and fast_hot.

4. Simulation
=============

4.1 Icarus shim and a second search
-----------------------------------

A deck with two searches stopped with "time reversal in Icarus Shim VPI"
at the TEST edge where four TRIM bits changed at once. ngspice took back a
time step that the Icarus shim had already passed, and a shim cannot step
back. Moving the reset and TEST edges off the clock edges, a 1 ns time-step
limit and 1 ns output edges did not cure it. Each search now runs in its
own ngspice run (the search bench), where TRIM changes one or two bits at
a time.

4.2 Junction areas
------------------

The kit's MOS subcircuits compute as, ad, ps and pd from w and ng when they
are left at 0, which every device here does. The model library was read
for this, and no netlist sets them.

4.3 Well junction subcircuit
----------------------------

The input-well junction is the kit's ddnwpsub subcircuit, which sign-off
does not know as a device. The configuration lists it as a cell whose
schematic is the kit's diode library. Sign-off copies that subcircuit into
each run with its conditional blocks emptied, and ngspice ignores the copy
because the corner header has already defined it (a "redefinition ...
ignored" warning). Every run therefore uses the kit's own model.

Magic's extraction rules for the kit have no n-well to substrate device
and no well capacitance. With the diodes in the preamp schematic, LVS of
the drawn preamp failed, and the extracted netlist would have lost the
junctions. The diodes now sit in the top level (spice/riobulkcomp.spice),
one for each drawn input well (6.44 um by 11.61 um), so each input
carries 149.5 um2 of well and 72.2 um of perimeter, against 144 um2 and
48 um in the first schematic.

4.4 Figure pattern of the trim bench
------------------------------------

The measurement tests (tests/test_measurements.py) found two faults in
the trim bench's reading of its log. Its number pattern took only a
lower-case exponent, but ngspice prints a value below 1e-4 as 5E-05, so a
well-trimmed sample would have failed with eight trips. The same pattern
accepted 4.57.987 as a number. The pattern now takes a single decimal
point and either case of exponent, and both cases are kept as tests.

4.5 Delay bench on a part that never decides
--------------------------------------------

With the INP well tied to VDD (the planted fault input_well_to_vdd), OUT
stays high, the delay bench's first DC sweep found no trip, and the
failed measure voided the run, so the row was left unmeasured rather
than missed. The bench now counts the output edges of the sweep first.
Without a single rising edge it prints trip_found = 0, keeps the trip at
the common mode and still runs the steps. An edge whose output was on the
wrong side before its step, or never crossed mid-rail after it, is given
the whole window after the step (3000 ns rising, 2000 ns falling) as a
lower bound. The fault now gives 3000 ns at typ.

4.6 Device probes and the extracted core
----------------------------------------

The delay bench also printed gm and gmb of M1 through a device probe.
An extracted netlist renumbers its devices, so that probe would void every
delay run once the preamp is drawn. It was removed. The figures that it
gave on the schematic (gmb/gm of 0.184 at typ and 0.178 to 0.201 over the
corners) are kept in the review table.

4.7 Function bench and the DAC's bit weights
--------------------------------------------

With the DAC's two top bits swapped at its inputs (the planted fault
dac_top_bits_swapped), the function bench still gave 0 errors at typ.
The search and the burned code pass through the same swapped wiring, and
the nominal part needs a code near 31, which the swapped order still
reaches (code 47 selects 31 units of correction). The bench now burns
code 16 after the search decisions, which puts the trip near +32 mV, and
checks that +15 mV reads low and +50 mV reads high. With the swap, code
16 selects 32 units, the trip falls to about -2 mV, and the bench counts
one error at typ (``signoff sim signoff/riobulkcomp.toml function
--corner typ`` on a patched copy).

5. Crossings
============

The crossings combine ends of the specification's ranges that the
sign-off corners do not: fast and hot at the low supply, the skewed
processes cold at the low supply, and the passives against the
transistors. They are the corners of crossings/crossings.toml, which
``make crossings`` runs with the delay, commonmode, trimrange, inputs,
ripple, supply and function benches. The supply row is specified at typ
alone, so its figures here are for information.

.. table:: Crossing corners.

   ============  =======  ======  =======  ===================
   Corner        Process  VDD     Temp     Resistors and MIMs
   ============  =======  ======  =======  ===================
   ff_hot_low    ff       1.0 V   105 C    best case
   sf_cold_low   sf       1.0 V   -40 C    typical
   fs_cold_low   fs       1.0 V   -40 C    typical
   ss_bcs_cold   ss       1.0 V   -40 C    best case
   ss_bcs_hot    ss       1.0 V   105 C    best case
   ff_wcs_hot    ff       1.32 V  105 C    worst case
   ============  =======  ======  =======  ===================

The first run was on the schematic with estimated wire loads, with
the stage 2 replica of section 3.5 in place. Every decision of the
function and commonmode benches was right at every crossing, and no block
stopped working. The figures are given below.

.. table:: Crossings on the schematic.

   ============  ==========  ===========  ===========  ============  ===========
   Corner        Delay (ns)  Range (mV)   Ripple (mV)  Supply (uA)   Input (nA)
   ============  ==========  ===========  ===========  ============  ===========
   ff_hot_low    19.1        60.3         498          52.5          2.33
   sf_cold_low   17.3        73.0         500          47.8          0.003
   fs_cold_low   16.3        68.0         500          47.4          0.004
   ss_bcs_cold   21.0        58.3         500          45.9          0.003
   ss_bcs_hot    25.4        51.2         500          48.6          1.82
   ff_wcs_hot    16.9        72.5         634          56.8          2.29
   ============  ==========  ===========  ===========  ============  ===========

These figures are from ``signoff sim crossings/crossings.toml`` with the
benches above at the six corners (the same command as ``make
crossings``), run in two parts. The tightest case is ss_bcs_hot, with a
trim range of 51.2 mV against the limit of 40 mV. The correction is the
DAC current through the 6.2 kOhm gate resistors, so the low best-case
resistance gives less correction for each unit.

The run was repeated with the preamp and the trim DAC extracted from
their drawn layouts (``make crossings`` after the layout keys were added).
Every decision was right again, and every row held. The delay grew by
about 2 ns at each corner, from the layout's capacitance on the inputs,
outa and g78.

.. table:: Crossings on the extracted core.

   ============  ==========  ===========  ===========  ============  ===========
   Corner        Delay (ns)  Range (mV)   Ripple (mV)  Supply (uA)   Input (nA)
   ============  ==========  ===========  ===========  ============  ===========
   ff_hot_low    21.3        60.3         499          52.5          2.34
   sf_cold_low   19.2        73.0         500          47.8          0.006
   fs_cold_low   18.2        68.0         500          47.4          0.007
   ss_bcs_cold   23.2        58.3         500          45.9          0.006
   ss_bcs_hot    28.2        51.2         500          48.6          1.81
   ff_wcs_hot    19.1        72.5         634          56.8          2.30
   ============  ==========  ===========  ===========  ============  ===========
