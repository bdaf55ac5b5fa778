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

The same fault moves the model's figures, because the model bench
measures each bit's weight on the transistors. The table below is from
``signoff sim signoff/riobulkcomp.toml model --corner typ`` on a clean
copy and on a patched copy.

.. table:: Model figures at typ with and without the swapped bits.

   =========================  ==========  ==========
   Figure                     Clean       Swapped
   =========================  ==========  ==========
   weight of bit 4 (mV)       -35.2       -69.8
   weight of bit 5 (mV)       -69.8       -35.2
   trip at code 32 (mV)       -2.43       +32.2
   trim_yield_pct             100         69
   worst trimmed offset (mV)  3.84        32.4
   =========================  ==========  ==========

4.8 Operating point of one slow sample
--------------------------------------

In the run of ``signoff run signoff/riobulkcomp.toml`` after the
schematics were redrawn, sample 14 of trim_offset_process at slow_cold
stopped with "timestep too small" at 1.32 V and -40 C. The DC operating
point of the first sweep failed there after gmin and source stepping, and
it failed the same way with more iterations (itl1, itl6), more gmin and
source steps, a larger gmin, shunt resistors, KLU, the trapezoidal method
and a sweep started from either end. The redrawn schematics netlist the
same devices in another order, which changes the matrix, and the same
sample had converged before. A sweep nested in a supply step from 1.2 V
converged. The trim bench now runs every sweep away from 1.2 V nested in
that step and keeps only the pass at the corner's supply. The sample then
gives 1.91 mV at worst (``signoff sim signoff/riobulkcomp.toml trim
--corner slow_cold --samples 14``).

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

The crossings were run a third time after the repairs of section 7,
with the regenerative buffer (MAN at 0.15u/2u) and the series test switch
in place and the supply bench sweeping through the trip (``signoff sim
crossings/crossings.toml`` with the same benches and corners at -j 7,
extracted preamp and trim DAC). Every decision of the function and
commonmode benches was right at every crossing, OUT never rested between
10 % and 90 % of VDD in the supply sweeps, and the buffer's width at the
input was 0.2 mV to 0.4 mV.

.. table:: Crossings on the extracted core with the series switch.

   ============  ==========  ===========  ===========  ============  ===========
   Corner        Delay (ns)  Range (mV)   Ripple (mV)  Supply (uA)   Input (nA)
   ============  ==========  ===========  ===========  ============  ===========
   ff_hot_low    27.5        60.3         500          57.2          2.38
   sf_cold_low   26.3        73.0         500          55.7          0.037
   fs_cold_low   25.6        68.1         500          53.6          0.133
   ss_bcs_cold   36.5        58.2         500          54.2          0.015
   ss_bcs_hot    37.8        51.2         500          54.9          2.14
   ff_wcs_hot    23.8        72.5         635          62.7          2.34
   ============  ==========  ===========  ===========  ============  ===========

The delay grew by 5 ns to 14 ns, most at ss with best-case passives,
where the series switch is weakest and the wells carry the most charge.
The supply figures are now the peak through the trip at each crossing's
own supply. At ff_wcs_hot (1.32 V) it is 62.7 uA. The supply row is
specified at typ alone, where it is 58.5 uA.

6. Comparator model
===================

6.1 Equations
-------------

The real-number model (``model/riobulkcomp_model.sv``) follows the signal
path of the core. The source difference v_s (INP minus INN, or zero while
TEST is high) reaches the wells through the source resistance R_s and the
well capacitance C_w. The trip V_t is subtracted there, together with the
input-referred disturbance e of a supply edge::

   dv_w/dt = (v_s - v_w) / (R_s C_w)
   V_t     = V_os + V_mid + S(VDD, T) + K(VDD, T) (sum b_k w_k + TEST w_test - w_5)
   e       = k_r (VDD - VDD_lp),   dVDD_lp/dt = (VDD - VDD_lp) / tau_r

The preamp turns x = v_w - V_t - e into a current into outa. Its response
has a lead-lag (tau_z over tau_p) and a lag (tau_d), and the current is
limited to the fully steered currents of the pair::

   z = LL(x; tau_z, tau_p),   dy/dt = (z - y) / tau_d
   i_p = min(max(G y, -I_sink), I_source)

outa (u, taken as outa - g78) and out2 (v_2) are coupled through the
gate-drain capacitance C_m of M9. i_a(u) is the current that the preamp
and its clamps return into outa with the input at the trip, and i_2(u, v_2)
is the current that stage 2 drives into out2. Both are tables::

   (C_a + C_m) du/dt - C_m dv_2/dt = i_p + i_a(u)
   (C_2 + C_m) dv_2/dt - C_m du/dt = i_2(u, v_2)
   OUT = (v_2 < VDD / 2), after t_b

The output follows the buffer input after t_b, and an edge that reverses
within t_b is dropped. A pulse at the input shorter than the delay does
not toggle OUT, because outa never reaches the trip. The model is
integrated by forward Euler at 50 ps while any node moves faster than
1 mV/ns, and is then set to its operating point, found by bisection on
each node. The trip shift S and the weight scale K are interpolated
bilinearly on a grid of 1.0 V, 1.2 V and 1.32 V by -40 C, 27 C and
105 C, and are zero and one at 1.2 V and 27 C.

The untrimmed offset V_os of a part is drawn by the testbench from the
spread that the model computes from the device areas and the kit's
threshold coefficients (2.2 mV um for PMOS and 3.9 mV um for NMOS). The
pair's threshold difference reaches the input through gm/gmb. The loads
(M3, M4) and both mirrors (M5, M6 and M7, M8) change the current into
outa by the mirror device's gm times their threshold difference, which
reaches the input divided by G::

   sigma^2 = 2 (gm/gmb)^2 s_p(80)^2
           + [2 g_n^2 (s_n(4)^2 + s_n(8)^2) + 2 g_p^2 s_p(8)^2] / G^2

Here s(A) is the coefficient over the square root of the device area A
in um2, and g_n and g_p are the gm of the x2 mirror devices at the tail
current. Stage 2 is left out, because its mismatch reaches the input
divided by the preamp gain of about 7.

6.2 Parameters
--------------

The model bench (``benches/model.sh``) measures every parameter at the
corner that it runs, from block decks on the extracted preamp and trim DAC
with the other blocks from their schematics. The decks use a copy of
riobulkcomp_core whose inner nets (outa, g78, out2, g1, g2) are ports,
and whose DAC test unit has a pin of its own. No parameter is taken from
the delay runs that the model is compared with. The parameters are listed
below.

.. table:: Model parameters and their measurement.

   =========================  ============  ==================================================
   Parameter                  typ           Measurement
   =========================  ============  ==================================================
   G                          56.6 uS       slope of the outa current against INP - INN,
                                            outa held at g78 (model_preamp.sp)
   I_source, I_sink           25.5, 29.4    outa current with the pair steered by +-0.5 V
                              uA            between the gates (model_preamp.sp)
   gm/gmb                     5.34          slope against the gate difference over G
   C_w                        268 fF        phase of INP - INN at 10 MHz through 10 kOhm
   tau_z, tau_p, tau_d        7.68, 3.28,   least-squares fit of the outa current after 100 mV
                              3.28 ns       steps of the well into the trip, outa held
   i_a(u)                     table         outa current with outa forced from -0.5 V to
                                            0.5 V about g78, input at the trip
   C_a                        75.3 fF       outa admittance at 10 MHz, out2 held
   C_m                        5.43 fF       out2 current against outa at 10 MHz
   i_2(u, v_2)                table         out2 current, outa and out2 forced on a 41 by
                                            25 grid (model_stage2.sp)
   C_2                        13.0 fF       charge of i_2 over the swing from 0.75 to
                                            0.5 VDD and 0.25 to 0.5 VDD, outa stepped
   t_b                        0.23 ns       out2 mid-rail to OUT mid-rail in the same run
   V_mid, w_k, w_test         below         trip by DC sweep at each bit alone, code 0,
                                            code 32 and the test unit (model_trips.sp)
   S, K                       grid          trip at codes 32 and 0 on the grid
   k_r, tau_r                 41 mV/V,      outa after a 50 mV, 0.5 ns supply edge at the
                              2.75 ns       trip, referred by G R_a
   g_n, g_p                   214, 124      diode-connected 8u/1u devices swept in
                              uS            current, read at a quarter of I_source +
                                            I_sink (model_devices.sp)
   =========================  ============  ==================================================

The trip of each case is taken as INP - INN at the pins, from a 2 mV
sweep over +-150 mV and a 10 uV sweep over its bracket, interpolated at
mid-rail. The weights at typ are given below.

.. table:: Trim weights at typ (trip shift with the bit alone, against code 0).

   ========  ========  ========  ========  ========  ========  ========
   bit 0     bit 1     bit 2     bit 3     bit 4     bit 5     test
   ========  ========  ========  ========  ========  ========  ========
   -2.21 mV  -4.42 mV  -8.84 mV  -17.6 mV  -35.2 mV  -69.8 mV  +1.08 mV
   ========  ========  ========  ========  ========  ========  ========

Over temperature the weights scale by 1.07 at -40 C and 0.93 at 105 C at
typ, and by less than 0.1 % over supply.

6.3 Delay against the transistors
---------------------------------

The delay deck (``benches/model_delay.sp``) runs riobulkcomp_core as the
delay bench does. The trip is found by DC sweep, and the input then steps
through 10 kOhm with 1 ns edges from 100 mV beyond the trip to 2, 5, 10,
20 and 50 mV of overdrive, rising and falling, with 200 ns for each step.
The testbench ``benches/model_tb.sv`` gives the model the same stimulus at
the transistor trip. Each delay runs from the source crossing the trip to
OUT crossing mid-rail. model.delay_error_pct is the worst difference
between model and transistors over the ten delays, in percent of the
transistor delay.

The attempts are listed below. Attempts 1 and 2 were integrated in Python
on the block data of typ (not kept). Attempts 3 and 4 are
``signoff sim signoff/riobulkcomp.toml model`` runs with 300 ns windows.

.. table:: Attempts at model_delay (limit 20 %).

   ==  ================================================  ==========================
   #   Model                                             Worst error
   ==  ================================================  ==========================
   1   outa as an RC with G y and i_a(u), stage 2 as     +173 % (typ, 2 mV, rising)
       i_2(u) at mid-rail into 42 fF, no lead-lag
   2   as 1, with the lead-lag, i_2(u, v_2), C_m and     +48 % (typ, 2 mV, rising)
       C_2 read by AC
   3   as 2, with C_2 from the large-signal charge and   14.3 % typ, 10.0 % fast_hot,
       the tables over +-0.35 V                          288 % slow_cold
   4   as 3, with the tables over +-0.5 V and linear     14.3 % typ, 8.39 % slow_cold,
       beyond them                                       13.7 % slow_hot, 10.0 %
                                                         fast_hot
   ==  ================================================  ==========================

In attempt 1 the model was too slow at every overdrive. C_2 had been read
by AC with outa free, where the gain of stage 2 multiplies the M9
gate-drain capacitance, and with out2 at mid-rail, where the buffer's own
gain does the same. The preamp's current also overshoots its DC value by
about 15 % for 10 ns after a step. The common mode of the step moves d1
and d2 alike, and outa sees d1 through M5 at once but d2 only through the
g78 mirror. The lead-lag, fitted to the current step response of the
preamp alone, carries this. In attempt 2 the model was still slow at
small overdrive, because the out2 charge was read from AC and the stage 2
table at mid-rail ignored the output conductance of M9 and M10. At
slow_cold in attempt 3 the clamps returned only 5.1 uA at 0.35 V, less
than the preamp's 6 uA at 100 mV, so outa ran past the end of the table
in the model and the falling delays grew to 100 ns.

The final figures are in section 6.4.

6.4 Figures
-----------

The figures below are from ``signoff sim signoff/riobulkcomp.toml model
--corner typ,slow_cold -j 2`` and the same command at slow_hot and
fast_hot, with the extracted preamp and trim DAC. Each pair of delays
gives the transistors first and the model second, in ns.

.. table:: Delay of the transistors and the model.

   ============  ===========  ===========  ===========  ===========
   Edge          typ          slow_cold    slow_hot     fast_hot
   ============  ===========  ===========  ===========  ===========
   rise 2 mV     36.1, 39.7   33.4, 34.1   36.2, 34.3   32.9, 31.3
   fall 2 mV     40.2, 45.3   34.5, 34.5   45.7, 39.4   43.7, 42.9
   rise 5 mV     24.8, 26.8   24.3, 24.3   25.9, 26.1   23.2, 23.7
   fall 5 mV     27.9, 29.8   25.1, 25.3   31.9, 28.7   30.0, 28.1
   rise 10 mV    19.2, 21.1   19.3, 19.8   20.5, 21.5   18.3, 19.5
   fall 10 mV    21.3, 22.5   19.8, 20.3   24.4, 22.9   22.6, 21.6
   rise 20 mV    15.1, 17.0   15.5, 16.3   16.4, 17.7   14.6, 16.0
   fall 20 mV    16.3, 17.4   15.5, 16.3   18.7, 18.4   17.3, 17.0
   rise 50 mV    11.2, 12.8   11.7, 12.6   12.4, 13.5   11.0, 12.1
   fall 50 mV    11.6, 12.5   11.2, 12.1   13.4, 13.5   12.3, 12.4
   Worst error   14.3 %       8.38 %       13.7 %       10.0 %
   Worst at      rise 50 mV   rise 50 mV   fall 2 mV    rise 50 mV
   ============  ===========  ===========  ===========  ===========

At typ the model is slow by 5 % to 14 % at every overdrive, so the
model_delay row is met with 6 % to spare. At slow_hot the model is fast
on the falling edges at small overdrive.

The trim yield is run at typ only. The model gives an offset sigma of
13.1 mV. The NMOS loads give 10.4 mV of it and the NMOS mirrors 7.4 mV,
because the gm of a load (107 uS) is 3.8 times the gmb of a pair device.
The pair gives 1.9 mV and the PMOS mirror 2.4 mV.
Each of 200 offsets drawn with seed 20261 is trimmed by the controller
RTL with a 2 MHz clock at 27 C and 1.2 V, and the trimmed trip is then
read from the model over the supply and temperature grid. Every part
stays within 6 mV (trim_yield_pct = 100), and the worst trimmed offset is
3.84 mV. The codes found run from 13 to 48, inside the range of the DAC.

The bench takes 3.0 to 3.8 minutes of one core for each corner, with two
corners running at once. The trip sweeps take about 65 s and the
transistor delay run about 70 s, and at typ the yield run adds 40 s.

7. Repairs after the review of the drawn core
=============================================

Figures in this section are from ``signoff sim signoff/riobulkcomp.toml
BENCH`` on the extracted preamp and trim DAC with the other blocks from
their schematics, as in the rest of the project.

7.1 Supply current through the trip
-----------------------------------

The supply bench was first swept through the trip in 0.05 mV steps on the
design as it stood. At typ the macro's own current peaked at 77.5 uA with
OUT at 0.55 V, and 14 of the sweep points left OUT between 10 % and 90 %
of VDD. Out of the trip it is about 55 uA. The output inverter carried
the difference, since stage 2 has a gain of only about 25 and holds out2
near mid-rail over about 2 mV of input.

Three buffers were tried.

* An eighth of stage 2's load, switched on by OUT, gave 1.3 mV of
  hysteresis at the input, but out2 still rested between 0.3 V and 0.6 V
  on the high branch, and the peak was 76.3 uA.
* An inverter starved at both ends by 0.5 uA from pbias and nbias, with a
  keeper on its output, left 1.1 mV of width and 59.2 uA. Both halves
  are limited over most of out2's range, so the keeper decides.
* An NMOS input (MAN) against a 1 uA source from pbias (MAL), with a
  keeper of an eighth of that current on its output and two inverters
  after it. The keeper holds the first node at a rail, so out2 must move
  some tens of millivolts to flip it. This is the design. At 0.3u/0.5u
  it gave 0.1 mV of width at the input, no point between the rails, and
  57.1 uA at the worst point of the sweep at typ. MAL was first 0.5 uA,
  which slowed the rising edge to 27.1 ns at typ. At 1 uA it is 24.7 ns.
  MAN was later lengthened to 0.15u/2u (section 7.4).

7.2 Series test switch
----------------------

In test mode the source current reached the well short through the
shunt switches, so the wells ended up apart by the source's share of
their 2.1 kOhm. The inputs now pass through a transmission gate each,
open in test mode, and the wells are shorted to REF behind them. The
gates carry the signal at 1.0 V, where both halves are weak near mid-range
at ss and -40 C. At 0.13 um a 2u/4u gate measured 62 kOhm at 0.5 V
there, because the short-channel thresholds are high. At 0.3 um the
thresholds are lower, and the same widths give 1.6, 12.8, 17.3 and
2.4 kOhm at 0.3, 0.5, 0.55 and 0.8 V (plain ngspice runs of the two
devices at ss, 1.0 V and -40 C), and 0.9 to 2.4 kOhm at typ. The shunt
switches carry only well leakage and are small.

The series resistance adds to the source's in charging the wells, so the
delay at slow_cold grew to 34.1 ns. The delay row holds, and the 30 ns
stretch is missed at slow_cold. The well capacitance is the larger part
of that product, and the lighter input pair cuts it.

With the switch in place the search gives the same code from 10 kOhm,
100 kOhm and 1 MOhm sources 100 mV either side of REF, and from INP on
a 50 kOhm divider pulled to 0 V, as with both inputs at REF (code 31 at
typ). With the INP switch left closed in test mode the 10 kOhm case moves
8 codes and the divider 12.

7.3 Noise source in the search
------------------------------

The seeded noise source first sat in series with the INP well in every
search, at zero amplitude where no noise was wanted. The divider case
then stopped at 3.75 us with 'timestep too small' at that source's
branch. The source is now placed only in the noisy search.

7.4 Buffer threshold
--------------------

The buffer's first stage trips where MAN carries MAL's 1 uA. At
0.3u/0.5u that was 0.36 V to 0.48 V on out2 over the corners, against the
mid-rail of the inverter before it. The first model run after the change
missed model_delay by far (67.8 % at typ), because the model still
decided at mid-rail. The model now takes the two levels at which the
buffer flips from a block run (out2 forced and swept both ways), and
offsets its preamp drive so that its own tables put out2 on the falling
level at zero input error, since the static trip is defined there. The
worst error was then 20.6 % at slow_hot.

Two further changes were tried on the model side against the same
transistor runs (the model rerun from the saved parameters). A delay
term that grows as out2's rate falls, fitted to a slow ramp of out2,
made the model slower than the transistors at every corner (24.5 % at
typ), so it was dropped. The well's time constant was first read at the
pins, where the series switch hides behind the pin capacitance, and the
model was 21 % fast at slow_cold. It is now read at the wells.

MAN was then made 0.15u/2u, which puts the levels at 0.39 V to 0.61 V,
near mid-rail as before. The worst error of the model against the
transistors is then 18.1 % at slow_cold, on the falling edges, with the
rising edges within 1 %. The wider, slower first stage widens the
buffer's hysteresis at the input from 0.1 mV to 0.2 mV to 0.4 mV.

7.5 Delay bench step
--------------------

With the delay bench's transient step at 0.5 ns, the fast_hot run
stopped with 'timestep too small' at the INP well junction 28 ns after
the first input step. It ran at 0.4 ns and at 0.2 ns, with 27.40 ns and
27.48 ns. The step is back at 0.2 ns, where the bench has always run.

7.6 Preamp mirror layout
------------------------

The M5/M6 and M7/M8 rows had no end dummies, so the M5 and M7 fingers
sat at diffusion edges, and M3/M4 were a plain AB pair. Magic writes no
stress parameters, so no extracted run could see the systematic offset
that follows, about 7 mV for a 2 % error. Every mirror row is now common
centroid and ends in a dummy on its rail, so no active finger meets a
diffusion edge and the dummies drop out of LVS.

.. table:: Mirror rows of the preamp.

   ======  ========================================  ===================
   Row     Pattern                                   Fingers
   ======  ========================================  ===================
   M3/M4   D A A B B B B A A D                       1 um, VSS dummies
   M5/M6   same fingers and places as M3/M4          2 um, VSS dummies
   M7/M8   D A A B B B B A A D                       2 um, VDD dummies
   ======  ========================================  ===================

The clamp has a guard ring of its own beside the NMOS rows, so both NMOS
rows see the same ring on each side. A first cut drew M5/M6 from the
same 1 um finger as M3/M4, in a 25 um row. It slowed the decision from
21.3 ns to 26.0 ns at typ, because the coupling from d1 to d2 rose from
2.9 fF to 8.9 fF and outa gained 4 fF. A wider gate-bus pitch brought it
to 25.6 ns at typ and 29.1 ns at slow_hot. Drawing M5/M6 at 2 um in a
14 um row gave 22.3 ns at typ and 25.5 ns at slow_hot (before the repairs
of sections 7.1 and 7.2), and the preamp's area fell from 1727.5 um2 to
1607.5 um2. The x2 ratio of M5/M6 comes from finger width, so a
narrow-width error falls on both halves alike and changes gain, not
offset.

7.7 Model offset over supply and temperature
--------------------------------------------

The model held a part's offset constant over supply and temperature,
while the trim correction drifted with the DAC weight. About 98 % of the
offset variance comes from the NMOS loads and mirrors, whose
input-referred share follows their gm over the well transconductance.
The offset is now split into the pair's share, which drifts with the
trim weight, and the loads' share, scaled by gm/gmb from block runs at
each supply and temperature. At typ the load scale runs from 0.917
(1.32 V, 105 C) to 1.074 (1.0 V, -40 C), against a weight scale of 0.926
to 1.069. The project row model_yield (at least 99 % within 6 mV) bounds
the yield, and the swapped top DAC bits drop it to 67.5 % (fault run
of the CI run of commit e99d80c).

7.8 Bench CPU time
------------------

CI took 35 min 44 s on 8 cores, most of it in the trim and commonmode
benches. The commonmode bench held each input level 2 us to 3 us, where
OUT settles within 27 ns of a 10 mV step at every corner and common
mode. It now holds each level 500 ns. The trim bench spent its time on a
sweep of 150 mV either side for every trip, a reset for every trip and
six resets in the search. It now brackets each trip in a 25 mV window on
the same 1 mV grid, with the wide sweep kept as a fallback, sets the code
and TEST with alter, and resets once per temperature. Each trip and code
was unchanged to 1e-4 mV at typ and slow_cold over 4 samples. The ripple,
ripple-overdrive, delay and source benches hold less before the ripple or
the first step, and the ripple and ripple-overdrive benches step at
0.5 ns. The model bench takes two sweeps a trip instead of three, solves
with KLU, and runs shorter drive and supply windows, which cut it by
about 30 % at every corner.

8. Hysteresis, power-down and a lighter input
=============================================

Figures in this section are from ``signoff sim signoff/riobulkcomp.toml
BENCH`` on the extracted preamp and trim DAC with the other blocks from
their schematics, unless a line names another run.

8.1 Hysteresis trips by DC sweep
--------------------------------

The hysteresis bench first found every trip by DC sweeps up and down in
0.05 mV steps, as the supply bench does. At setting 11 the operating
point at slow_cold did not converge from scratch, and the sweep points at
the jumps needed far more than the default 50 iterations. A shunt of
1 TOhm on each node and 500, then 3000, iterations a point let some
corners through, but the falling jump at typ still failed, after which
ngspice could solve no later operating point, and a run with 3000
iterations took over ten minutes a corner. The jump is a fold of the loop
through OUT and the steering logic, where Newton's steps swing between the
two states. The trips of settings 01, 10 and 11 now come from one
transient of ramps at 2 mV/us through 4 mV either side of each nominal
trip, stepped at 5 ns, and only setting 00, which has no steered group,
is swept. A ramp trip is late by the ramp times the decision lag, about
0.1 mV at each trip, so the widths read about 0.2 mV wide. The full ramp
at 1 mV/us under ripple and noise is ``make ramp``.

8.2 Unit size
-------------

The first groups were 2.5 and 5 units of 0.625 um width, and the widths
came out 11 % (typ), 18 % (slow_cold), 9 % (slow_hot) and 3 % (fast_hot)
above 5 mV at setting 01. The trim step is larger than 2 mV a unit at
every corner, and the buffer adds its own 0.2 mV to 0.4 mV. The units are
now 0.57 um wide, about 9 % less current, and the worst error over the
three settings is 6 % to 14 % at the four corners.

8.3 Noise source of the edges bench
-----------------------------------

The edges bench first carried the input noise as a trrandom source in
series with INP, as the noisy search does. At setting 01 the transient
stopped with 'timestep too small' at 2.2 us, on an input step, because
trrandom steps at every sample. The noise is now a PWL source of seeded
Gaussian samples every 31 ns (ngspice's setseed and sgauss in the
deck), joined by straight lines, with the rms of the bench's own .noise
run.

8.4 Hysteresis left on in test mode
-----------------------------------

With the decode of the hysteresis fed VSS in place of TEST (the planted
fault), the search at HYST 11 finds code 32 where the bare part finds 31,
from OUT high and from OUT low before TEST rises. During the settle
clocks the code is 0, so OUT is low at the first trial whatever it was
before, and the first residual (-1.8 mV at code 32) lies inside the
20 mV window, so bit 5 is kept. Every later trial drops its bit, either
because it lies far enough outside the window to decide right or because
OUT stays high inside it, so the code ends at 32. The move is 1 LSB, which search_switch allows, so that row
does not catch the fault on the nominal part. It stays as a listed miss.
Test mode leaves every hysteresis unit on the same net at any setting,
so the search at HYST 11 must find exactly the code at 00, and the row
search_hyst, which allows no move, catches it.

8.5 Input pair size
-------------------

The plan put the pair near 25 um2 a device. The gate-to-well
capacitance is about 2.16 fF/um2, and with about 26 fF of well junction,
15 fF of estimated wire load and 10 fF to 25 fF of series switch, 25 um2
gives 131 fF to 146 fF at typ against the 120 fF row, whatever the switch.
At 20 um2 (40u/0.5u) the input is about 115 fF, but the 100 kOhm delay is
62.7 ns at slow_cold and 64.5 ns at slow_hot, and at 15 um2 it is 58.6 ns
to 60.8 ns at slow_hot (decks of the source bench at 100 kOhm on the old
extracted preamp with the pair scaled). The pair is now 32u/0.4u, 12.8 um2,
at the W/L of 80 that the vg replica assumes. The series gates are 1u
(NMOS) and 4u (PMOS) at 0.25 um. At 0.2 um the ripple-overdrive run at
fast_hot stopped with 'timestep too small' at the INP well junction in
its 200 uV case, and at 0.25 um it runs. The input is 101 fF at typ.

The smaller pair has less gate-to-well capacitance, which let g1 follow
the well during a step, so the 10 kOhm delay at typ rose from 26.0 ns to
32.0 ns, and the worst corner from 34.4 ns to 36.2 ns.

8.6 Supply current at the trip
------------------------------

With the smaller pair, the hysteresis units and the power-down switches,
the supply bench gave 60.32 uA at typ against the 60 uA limit, with
58.66 uA at the rails. The extra 1.7 uA held for the 2 us transient at
the worst point, with x in the buffer at 0.68 V and y low. x is fed by
current sources (MAL, MAN and the keeper's limited legs), so it can rest
anywhere over about 0.13 mV of input before the keeper flips, and where it
rests near the trip of the y inverter (0.3u and 0.15u at 0.13 um) that
inverter draws up to 4 uA (DC sweep of the inverter alone at typ). Moving
the bench's 0.05 mV grid by 10 uV to 40 uV moved the figure by up to
3.3 uA on the design before this issue as well, so the earlier margin was
luck of the grid.

A y inverter at 0.15u/2u drew at most 0.54 uA, but its gates put about
5 fF on x and the delay at slow_hot rose from 36.2 ns to 44.5 ns, which
took the 100 kOhm delay over 60 ns. Limiters at 0.15u/2u with their gates
on the rails held the crowbar to 0.96 uA, but at ss and 1.0 V they are
weak, and with the stage 2 replica halved to save supply the code-32 trip
moved by 2.7 mV and the 100 kOhm delay was 63.5 ns at slow_hot. The y
inverter now keeps its short input devices and takes its current through
2u/2u limiters on pbias and nbias, about 1 uA at every corner, and the
output inverter is halved to 1u and 0.5u to lighten y. A 0.15u/4u PMOS
with its gate on VSS holds y high when EN stops the bias. In the CI run
the supply current is 59.3 uA at typ, the delay at slow_hot 37.0 ns and
the 100 kOhm delay there 58.5 ns.

8.7 Power-down and wake hold
----------------------------

The wake hold's capacitor was first 6 um by 6 um. Its timing was judged
with a probe of 32 units of gate on pbias, which slowed the bias ramp and
showed only 92.7 % of the bias current at release at ss_bcs_hot, so the
capacitor was grown to 7 um by 7 um (about 75 fF). Measured again with a
probe of one unit, the bias is at 98.5 % to 100 % of its final current at
release at the four corners and the ss_bcs crossings. The 6 um capacitor
was not measured again with the small probe. The glitch deck first
stopped with 'vector half is not available', because vectors made with
let are lost when destroy all removes their plot, so its levels are now
kept as control variables. The preamp and trim DAC fixture benches and
two test stand-ins still used the bias block's old pins and now tie EN
high.

With the output hold let go as EN rises (the planted fault), 2 of the 30
samples at typ glitch, at codes 18 and 20, and the nominal parts do not.
The catch is deterministic with the fixed seeds, but it rests on those
two samples.

8.8 Extra edges at a crossing
-----------------------------

The edges bench gives 2 extra OUT edges at typ and 4 at slow_cold with
HYST at 01, against a bound of 0, and none at slow_hot and fast_hot (CI
run). At typ both extra edges are at one crossing step, 2 mV beyond the
rising trip, where OUT went high, low and high again (deck of the CI run
rerun with every segment and phase printed). No hold inside the window
gave an edge at typ. With the buffer of before this issue the counts are
the same, 2 at typ and 4 at slow_cold (signoff sim edges on a copy with
that buffer), so the limited second inverter is not the cause. The first
run of the bench, with the larger pair, 631 uV of noise and a 0.2 ns
step, gave none at typ. At 2 mV beyond the trip the decision takes about
50 ns. The explanation first given here, that ripple and noise take the
input back across the trip while the units' current is still on its way
through the pair and stage 2, was wrong. The cause is the kick of the
steering switches at each OUT edge, which reverses the hysteresis for
about 9 ns (section 9.1). With the switches moved behind the cascodes the
count is 0 at every corner.

8.9 Model delay at slow_cold
----------------------------

model_delay is 22.9 % at slow_cold against 20 % (CI run), 18.2 % at typ,
9.7 % at slow_hot and 10.6 % at fast_hot. The worst point is the falling
edge at 2 mV overdrive, where the model takes 67.3 ns against 54.8 ns on
the transistors, while the rising edge agrees within 0.1 ns. With the
buffer of before this issue the same bench gives 22.2 % at slow_cold, so
the error comes with the smaller pair, whose gate no longer follows the
well through 180 fF. The model's preamp dynamics have not been refitted
to it, and the row is on the pending list. Section 9.4 gives the cause
and the fix.

8.10 Convergence in the trim and search decks
---------------------------------------------

In the first CI run with the hysteresis decode on OUT, one trim sample at
slow_cold failed a DC sweep point near the trip ('timestep too small' at
the INP well junction), and the search with the series gate planted
closed stopped its transient at the INN well junction, so that fault
gave an error instead of a code. Both decks now shunt every node by
1 TOhm, and the trim deck allows 500 iterations a sweep point. The six
samples at slow_cold, sample 6 among them, then ran (signoff sim trim
--corner slow_cold --samples 6), and in the next CI run every one of the
90 trim runs gave its figures and the closed-gate fault moved the code by
12 LSB. The trim bench then took 10941 s against 4262 s, so these options
cost 2.6 times its time. Which of the two costs it was not measured. In
that run sign-off also noted that one operating point of the hysteresis
bench converged only by ngspice's transient fallback.

8.11 Bench CPU time
-------------------

The first CI run with this issue built took 38 min 14 s. The trim bench
doubled to 4262 s over its 90 runs, the source bench now runs at four
corners for the 100 kOhm delay (1298 s), and the edges bench takes
1083 s. The delay bench now holds each level 1 us instead of 2 us to
3 us, which halved it. With the convergence options of section 8.10 the
next run took 51 min 3 s, 10941 s of it in the trim bench. The CI time is
on the pending list.

9. Clean edges
==============

Figures in this section are from ``signoff sim signoff/riobulkcomp.toml
BENCH`` on the extracted preamp and trim DAC with the other blocks from
their schematics, unless a line names another run.

9.1 Kick of the steering switches
---------------------------------

Each half unit of the hysteresis first fed one cascode, whose drain went
to g1 and g2 through two 0.5u/0.13u PMOS switches. At every OUT edge the
switches moved about 2 fC of channel and overlap charge onto the gate
nodes, which only the 6.2 kOhm gate resistors hold, against units of
72 nA. The hysteresis bench prints this as kick_mv, the largest
excursion of g1 - g2 against the direction of the hysteresis step in the
20 ns after each OUT edge at HYST 11. With the old switches it is
28.6 mV at typ (hysteresis bench on a copy with the planted fault
hysteresis_switch_kick), against a step of about 3.6 mV. A slow crossing
under ripple and noise then flipped OUT back, and the reversed edge
kicked again, which gave the extra edges of section 8.8.

The switches now sit between each unit and two cascodes of their own,
one to g1 and one to g2, and are of minimum width (0.15u/0.13u). The
cascodes' sources take the switches' charge, and their drains leave g1
and g2 only a small overlap capacitance to the switched nodes. The kick
is 1.31 mV at typ, 0.91 mV at slow_cold, 0.80 mV at slow_hot and
1.60 mV at fast_hot, and 0.92 mV to 1.06 mV at the sf_cold_low and
fs_cold_low crossings. The widths moved by less than 0.01 mV (20.04 mV at
HYST 11, typ). The edges bench gives no extra edge at HYST 01 or 11 at
any corner, and 39, 53, 47 and 29 extra edges at HYST 00 at typ,
slow_cold, slow_hot and fast_hot. The planted fault gives 2 extra edges
at typ at HYST 01 and none at HYST 11, where the window is four times
wider than the kick. The cost is six more 1 um cascodes.

9.2 Operating point of the hysteresis bench
--------------------------------------------

The vg follower's current with every group on was read from two
operating points, 30 mV either side of the trip. Above the trip the
operating point failed gmin and source stepping at every corner and
converged only through ngspice's transient fallback, which can leave the
buffer's latch unsettled. At the sf_cold_low and fs_cold_low crossings
the fallback failed as well. At that input the buffer and the steering
through OUT form a loop with two stable states, so the continuation
methods walk the solution into a fold. The follower is now read in a
2 us transient that starts below the trip, where the operating point
converges directly, and steps the input above it. The figure is
unchanged (0.8094 uA against 0.8097 uA at typ), and both crossings now
run through (0.77 uA and 0.63 uA). The transient of the ramps also took
its operating point at vcm, inside the window, and now takes it 40 mV
below the centre, where its ramps start.

9.3 Transients that stop in the input-well diode
------------------------------------------------

Transients of the macro stopped with 'timestep too small' naming the
kit's n-well diode (xd1a, its inner diode douter). The diode is not the
cause. With the four diode instances listed in the reverse order, the
same deck stops at the same time step and names xd2b instead, so the
name is that of the diode which last flagged non-convergence earlier in
the run, and the device that fails is not named. The last step, 1.25e-21 s,
is one eighth of the smallest step (1e-11 of the maximum step), so
Newton's iteration fails down to the smallest step, and 50 iterations a
step in place of 10 do not help.

The two hysteresis runs that stopped (slow_cold at vcm 0.8 V, and fast_hot
with narrowed switches) stopped at OUT edges while the old switches still
kicked the gates. With the switches of section 9.1 both run through under
the same options and give the widths above. Stalls remain possible
without the kick. The edges deck with a 1 ns maximum step in place of
0.5 ns stops at typ at 3.764 us, at a falling OUT edge at HYST 11. That
deck was cut to the one transient and rerun with the noise drawn from six
other seeds under four solver settings (KLU, KLU with a 1 TOhm shunt on
every node, the sparse solver, the sparse solver with the shunt). It
stopped once with KLU and the shunt and once with the sparse solver and
the shunt, in 24 runs, and every stop was at a falling OUT edge at
HYST 11, where the buffer regenerates while the decode swaps every group.
No setting is free of it, so the solver is not the cause either. With
ngspice's debug output on, the same deck reports Newton solutions that
are not a number (every node, the first checked being ibias) during the
gmin stepping of its operating point. A solution that is not a number
fails the convergence test without naming a node or a device, which fits
the stale name. ngspice prints only the first ten of those reports, and
the operating point used them up, so whether the stall itself is such a
solution was not shown, and the device that produces it was not found.
The project's benches run through at their own settings at every corner,
and the datasheet states those settings.

9.4 Model delay
---------------

The model's falling delay at 2 mV overdrive at slow_cold was 67.3 ns
against 54.8 ns on the transistors. Block runs showed three faults in
the model, none of them in the preamp's input. The gate-drain coupling
of stage 2's M9 was a plain capacitor between outa and out2, but with M9
saturated out2 sees about 5.4 fF from outa while outa sees only about
0.8 fF from out2, and the 5.4 fF was also counted twice in the nodes'
own capacitance. The buffer was one 3.0 ns delay for both edges, where
its input node x charges from its bias pull-up on one edge and its
pull-down on the other (4.5 ns and 1.5 ns at typ). The well's time
constant was one figure, where at slow_cold the series switch makes it
1.3 ns to 3.8 ns over 150 mV either side. The model now solves outa and
out2 with a measured unequal capacitance matrix, models x from a current
table and a capacitance table with a delay from x to OUT for each edge,
and reads the well's time constant from a table against the input.
model_delay is 5.5 % at typ, 4.9 % at slow_cold, 11.2 % at slow_hot and
5.3 % at fast_hot (signoff sim model at each corner, before the
hysteresis switches of section 9.1). The model bench takes about 23 %
more CPU time for the extra block runs.

9.5 Full ramps
--------------

``make ramp`` had never run. Its deck lacked the include of the macro
and drew its noise with trrandom, which stalls at the input steps (the
reason the edges bench joins seeded samples by straight lines), and it
found the centre from a DC sweep at the setting under test, which does
not converge through the jumps (section 8.1). It now includes the macro,
joins Gaussian samples drawn under the header's fixed seed every 31 ns,
takes the centre from the DC trip at HYST 00 and steps at most 0.5 ns.
At typ, with 620 uV rms of input noise and 100 mV of 25 MHz ripple, the
ramps at 1 mV/us gave the results below (``make ramp``, one run of each
setting).

.. table:: OUT edges on each ramp at 1 mV/us, typ.

   =======  ==========  ============  ================
   HYST     Rising      Falling       First width (mV)
   =======  ==========  ============  ================
   00       53          67            -1.17
   01       1           3             4.99
   10       3           3             8.73
   11       1           stopped       none
   =======  ==========  ============  ================

Each ramp should give one edge. The run of HYST 11 stopped at 47.1 us
with 'timestep too small', inside the window on the falling ramp, where
OUT was steady, so section 9.3 applies to it as well. The extra edges at
HYST 01 are one pulse. OUT fell with the input 2.5 mV below the centre,
rose again 3.3 ns later and fell for good 23 ns after that (the same deck
rerun with every edge printed). A return that fast comes from stage 2 and
the buffer, not from the pair, since the pair's response takes tens of
nanoseconds. At 1 mV/us out2 crosses the buffer's threshold slowly while
the ripple moves that threshold, and the ramp's overdrive at the trip is
far below the 2 mV of the edges bench. It belongs with the delay and
buffer repairs of the next issue, and the ramps stay on the pending list.

9.6 Trim bench time
-------------------

The trim bench took 10941 s of the 22067 s of the last CI run. Of its
134 s for one sample at typ, about 100 s went to 41 operating points
started cold, at about 1400 iterations each under the 1 TOhm shunt,
against about 3 iterations for a sweep point that starts from its
neighbour. Every dc command starts cold, as does each outer step of a
nested sweep. gmin steps of 3 in place of 10 bring a cold operating point
to about 300 iterations with the same solution, and one DC sweep of a
path source now visits every window of a temperature (1.2, 1.0 and
1.32 V through B-sources on VDD, the input and the pins), so each stage
starts cold once. The search keeps one operating point a bit, and the
fine sweeps keep 0.1 mV steps from 0.5 mV below the bracket, the grid of
before. On the same samples (typ 1 to 5 and 7, slow_cold 2 and 6,
fast_hot 1, 2 and 9) the code and every trip agree with the old deck
within 1e-5 mV, and the 90 runs take 3358 s.

Three cheaper ways failed. A nodeset on the buffer's low state stopped
one cold operating point past the trip at -40 C. A first step of 1.5 mV
into the buffer's own hysteresis landed Newton on the high state and read
a trip 0.2 mV off, so each fine window now starts below the bracket. A
0.02 mV step left one fast_hot sample with no operating point. The trips
are therefore still found through the buffer's regeneration, and the
saving is in the cold starts.

The function bench now steps at most 5 ns between its edges and the
source bench holds each level for a time that follows the source
resistance (2 us at 1 MOhm as before, never under 0.5 us), both with gmin
steps of 3. Their figures are unchanged, within 0.003 ns. A 2 ns step in
the ripple-overdrive bench stopped at fast_hot, and a 2 ns step in the
source bench read every delay 0.3 ns to 1.0 ns short, so neither was
kept.

9.7 CI time
-----------

With the trim, function and source benches of section 9.6, the run of
``.ci/run`` on a clean clone of commit ff09e58 took 47 min 25 s on 8
cores, against 51 min 3 s before and an aim of 30 minutes. The benches'
time fell from 22067 s to 16556 s (README, CPU table), but the edges
bench now runs HYST 11 as well (1414 s over four corners), the model
bench grew to 1228 s with its new tables, and the faults run after the
rows. The rows took 1564 s of wall time. Within one fault the corners
run one after another, so hysteresis_switch_kick, which reruns the edges
bench at four corners, took 1207 s and set the faults' 1208 s. The CI
time stays on the pending list.

