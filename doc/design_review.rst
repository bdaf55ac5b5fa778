=====================================
riobulkcomp design review
=====================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and again later by a second reading of the
plan. A third reading of the landed design added T1 and T2, each worked
through by simulation. Each finding below is a failing case. The
table gives its severity, the fix in the design or the reason for none,
and the bench that covers it. Figures are from the schematic unless a row
says otherwise.

.. table:: Review findings and their coverage.

   ====  ========  ===========================================  ==============================================  ===============================
   Id    Severity  Failing case                                 Fix                                             Covered by
   ====  ========  ===========================================  ==============================================  ===============================
   R1    high      gmb/gm of the long PMOS is about 0.13, not   Budgets use the low ratio. Tail 12 uA, pair     rows delay, trim_range and
                   0.36, so delay, LSB and offset were all      80 um2 per device. Measured gmb/gm is 0.184     trim_offset; gmb/gm came from a
                   optimistic                                   at typ and 0.178 to 0.201 over the corners      device probe in the delay bench
                                                                                                                on the schematic, since removed
   R2    high      outa rests at a rail, so the falling edge    NMOS diode clamp between outa and g78, about    row delay, both edges, every
                   swings 1.1 V at fast_hot                     0.28 V either side of the trip level            corner
   R3    high      Only M6 and M8 see VDD at the trip, so the   PMOS common-source stage 2 at M7's current      row trim_offset (trips at 1.0,
                   trip moves with VDD                          density. M10 was first sized for 3 uA but       1.2 and 1.32 V after trim);
                                                                carried 4.8 uA, and the trip moved 3 mV over    delay bench prints outa - g78
                                                                the supply range. Now 0.75 mV                   at the trip
   R4    high      An NMOS stage 2 trips with outa near VSS,    The PMOS stage 2 holds outa's trip near         delay bench prints M5's VDS at
                   so M5 nears triode at 105 C                  VDD - VSG(M7). M5's VDS at the trip is 0.41 V   the trip; row trim_offset
                                                                to 0.87 V over the corners
   R5    high      Weak-inversion M5 and M8 load outa, and the  Mirrors at 1 um in moderate inversion           row delay; the delay bench
                   source into the well adds 7 ns                                                               drives the well through 10 kOhm
   R6    medium    The search residual is one-sided and up to   One DAC unit into g2 while TEST is high. It     trim bench prints the trips at
                   one LSB                                      was first drawn as half a unit, which shifted   27 C and 1.2 V after the search
                                                                the trip by only a quarter of an LSB            (-0.94 mV to 0.94 mV, 30 samples)
   R7    medium    The 1 pF reference pin on pbias moves the    A 100 kOhm rppd between pbias and the pin. The  row ripple, with 1 pF on IBIAS
                   tail current on every supply edge            planned PMOS cascode does not fit in 1.0 V at
                                                                ss and -40 C
   R8    low       The mirrors copy the DAC current, so the     Budget carries the DAC share                    row supply_current
                   supply current is higher than planned
   R9    low       rhigh spreads the gate bias too far over     Gate-bias resistor is rppd                      row common_mode at every
                   temperature and corner                                                                       corner
   S1    high      The delay budget omits the gates of M3 to    M3 to M9 shortened to 1 um and the DAC moved    row delay at every corner
                   M9 on outa, d1 and g78                       off d1 and d2. The worst delay is 20.3 ns at
                                                                fast_hot
   S2    high      A search passes with the test switch open,   Project row search_switch: INP and INN 100 mV   search bench, row
                   because the bench holds both inputs at REF   either side of REF through 1 MOhm must give     search_switch
                                                                the code found at REF within 1 LSB
   S3    medium    A clamp returned to VSS would discard M8's   The clamp returns to g78, so M6 absorbs M8's    supply bench, both output
                   excess current and raise the supply current  excess. The supply bench measures both output   states with 0.5 V between the
                   above 60 uA                                  states with 0.5 V between the inputs            inputs
   T1    high      The trim was run at typ alone. At fast_hot   Stage 2's load is biased from a replica of M9   project row trim_offset_process
                   the trimmed trip at 105 C sits 1.4 mV to     at g78, so stage 2 trips at the mirror          (30 samples at slow_cold and
                   4.2 mV above its value at 27 C (4.24 mV      balance. Worst of 10 samples at each corner     fast_hot); delay bench prints
                   worst of 10 samples), because stage 2 trips  1.72 mV (fast_hot)                              outa - g78 at the trip
                   with outa 13 mV to 37 mV off g78 and the
                   gain to outa is only 5 to 9
   T2    medium    The sign-off corners do not cross process,   Crossing corners run off CI. Every block        make crossings
                   passives and supply (ff at 1.0 V, sf and fs  works and every row holds at all six on the     (crossings/crossings.toml),
                   cold, ss with best-case passives, ff with    schematic. The tightest is the trim range at    figures in the design notes
                   worst-case ones at 1.32 V)                   ss_bcs_hot, 51.2 mV
   ====  ========  ===========================================  ==============================================  ===============================

Review of the drawn core
------------------------

The landed design was read again with the preamp and the trim DAC
extracted (U1 to U5), and the plan for the modes and the whole drawn
macro was read before any of it was built (V1 to V5). The findings that
bear on the design as it stands are below.

.. table:: Findings on the drawn core and their coverage.

   ====  ========  ===========================================  ==============================================  ===============================
   Id    Severity  Failing case                                 Fix                                             Covered by
   ====  ========  ===========================================  ==============================================  ===============================
   U1    high      INP swept through the trip at typ, code 32:  Regenerative buffer: an NMOS input against 1    supply bench, rows
                   the supply current peaked at 77.5 uA with    uA from pbias, a keeper of an eighth of that    supply_current (at its peak),
                   OUT at 0.55 V, and the supply bench saw      and two inverters. The sweep finds no point     output_rails and
                   only the two rail states                     between the rails, the peak is 59.3 uA at       regeneration_width; the load's
                                                                typ, and the width it adds is 0.2 mV to 0.4 mV  current is printed
                                                                at the input
   U2    high      TEST high, 10 kOhm sources 100 mV either     Series transmission gate (2u/4u at 0.3 um)      search bench, row
                   side of REF: 34.5 mV between the wells; a    between each pin and its well, open in test     search_switch over 10 kOhm,
                   source at 0 V: 42 mV; the model took the     mode, with the wells shorted to REF behind it.  100 kOhm, 1 MOhm and a 50 kOhm
                   difference as zero                           Every source case finds the code found at REF.  divider at 0 V; fault
                                                                The model's test mode carries the residual      series_switch_closed; model
                                                                measured by a block run                         bench's switch deck
   U3    medium    model_trim_yield had no bound, and the       The offset is split into the pair's share,      row model_yield (at least
                   model held a part's offset constant over     which follows the trim weight, and the loads'   99 %); fault
                   supply and temperature                       share, scaled by gm/gmb from block runs at      dac_top_bits_swapped_yield
                                                                each supply and temperature                     (67.5 %)
   U4    medium    Mirror rows without end dummies and M3/M4    Common-centroid mirror rows, DAABBBBAAD for     LVS and preamp_gain in the
                   as a plain AB pair, about 7 mV systematic    M3/M4 and M7/M8, a dummy at each end of every   preamp's configuration; every
                   for a 2 percent stress error                 row, and a ring of its own for the clamp        row on the extracted core
   U5    medium    The transient benches are noiseless, but     Input-referred noise from .noise at the trip    search bench: rows input_noise
                   the search decides residuals of a fraction   (1 kHz to 16 MHz), and a search with seeded     (printed) and search_noise
                   of an LSB                                    noise of that rms in series with the INP well
   V1    high      HYST at 11 at -40 C: 0.36 uA more into vg    Hysteresis units always flow, each group split  hysteresis bench, rows
                   against a fixed 2.5 uA sink cuts the vg      evenly between the gates when off, so vg's      vg_follower (every corner,
                   follower off and starves the tail at         current is the same in every HYST and TEST      HYST 11), hyst_centre,
                   slow_cold; vg moves 90 mV between settings   state; a sink of 1.5u/2u on nbias takes their   hyst_off; search bench, row
                                                                current with margin                             search_hyst
   V2    high      EN low during a search: OUT held low, every  EN through the controller's own synchroniser,   controller bench (EN cases),
                   trial bit kept and code 63 burned            idle while low, a new search on EN rising,      row controller_bench; fault
                                                                DONE only after a search with EN high           controller_ignores_en
   V3    high      EN low with the bias sink on drives the pin  NMOS from the pin to VSS and a gate opened on   standby bench, rows idd_off
                   below VSS or leaks 2 uA; on EN rising a      the pbias side; OUT held low until a replica    and idd_off_corners; glitch
                   trimmed part's trip sweeps by its offset     unit's charge crosses an inverter threshold     bench, rows enable_glitch (30
                                                                                                                samples) and
                                                                                                                enable_glitch_corners; fault
                                                                                                                wake_hold_from_enable
   V4    high      A wide shunt switch cannot serve, and a      Series gate at 0.3 um, where the thresholds     rows delay, common_mode and
                   series gate at 0.13 um measured 62 kOhm at   are lower: 17.3 kOhm at 0.55 V at ss, 1.0 V     input_current with the switch
                   0.5 V at ss, 1.0 V and -40 C                 and -40 C. Its resistance and capacitance are   in place; crossings rerun
                                                                in every bench, since it is in the schematic
   V5    medium    CI took 35 min 44 s against an aim of 30     The longest benches are faster with every row,  README's CPU table; .ci/run
                   minutes                                      corner and sample kept                          on a clean clone
   W1    high      HYST 01, input stepped just past the rising  Switches of minimum width between each unit     hysteresis bench (kick_mv at
                   trip: g1 - g2 first falls by 9.3 mV at the   and two cascodes of its own, so the cascodes'   every corner); edges bench,
                   OUT edge, the hysteresis step reversed for   sources take their charge                       rows ramp_edges and
                   about 9 ns; 2 extra edges at typ and 4 at                                                    ramp_edges_11; fault
                   slow_cold under ripple and noise                                                             hysteresis_switch_kick
   W2    high      model_delay 22.9 % at slow_cold against 20   M9's coupling as an unequal capacitance         row model_delay at every
                   %, falling edge at 2 mV                      matrix, the buffer's input node from tables,    corner
                                                                the well's time constant against the input
   W3    high      CI took 51 min 3 s; the trim bench 10941 of  One DC sweep a temperature visits every         README's CPU table; .ci/run
                   22067 CPU s                                  window, and cold operating points take gmin     on a clean clone
                                                                steps of 3, with the same trips within 1e-5
                                                                mV; every sample, corner, supply and
                                                                temperature kept
   W5    high      Hysteresis bench stops at slow_cold, vcm     The diode's name is stale (instances            hysteresis bench at every
                   0.8 V, with 'timestep too small' naming the  reordered, another is named at the same step).  corner and at vcm 0.8 V;
                   well diode; operating point above the trip   The listed stops came with the W1 kick and run  crossings sf_cold_low and
                   only by the transient fallback               through without it. The follower is read from   fs_cold_low (hysteresis bench
                                                                a transient. Rare stops at falling edges at     of the crossings); design
                                                                HYST 11 remain in perturbed decks, cause not    notes, section 9.3
                                                                found
   X1    low       Unnamed bench conditions: more than 1 pF on  Datasheet and README name both                  datasheet sections 3, 4, 6;
                   IBIAS can pulse OUT after EN rises; a                                                        README; not simulated here
                   running CLK adds the controller's current
   ====  ========  ===========================================  ==============================================  ===============================

2. Status
=========

Each finding above is carried in the schematic, and every row that the
findings name is met on the schematic in the run of ``signoff run
signoff/riobulkcomp.toml`` that the README reports. No layout is extracted
yet. The second reading (S1 to S3) was checked by simulation as follows.

* S1 held. With M7, M8 and M9 at 2 um, their gates put about 60 fF on
  outa and 0.5 pF on g78, and the typical delay was 60.7 ns. It is fixed
  by the shorter devices. The larger untrimmed offset that they bring is
  held by the temperature-stable trim at the pair's gates.
* S2 held as a gap in the benches. The search bench finds code 33 with
  the inputs at REF and 32 with them 100 mV either side of REF through
  1 MOhm, where the switch leaves 0.42 mV between the pins.
* S3 is handled by the clamp's return to g78. The supply bench gives
  47.9 uA with OUT high and 47.7 uA with OUT low at typ, with 0.5 V
  between the inputs.

U1 to U5, V4 and V5 were checked in the run of ``.ci/run`` on a clean
clone of commit e99d80c, before the modes were built. U1 was checked
again when the modes were in: the supply current through the trip then
reached 60.32 uA at typ, because the buffer's second inverter drew up to
4 uA where x rested near its trip. That inverter now takes its current
through 1 uA limiters, and the peak is 59.3 uA (design notes, section
8.6).

V1 to V3 were checked in the run of ``.ci/run`` on a clean clone of
commit b141c9b. V1: the vg follower carries 0.81 uA to 0.91 uA with
every group on at the four corners, the middle of the two trips moves by
at most 0.035 mV with the setting, and the search with HYST at 11 finds
the code found at 00, from OUT high and from OUT low. V2: the controller
bench passes its EN cases (EN low before TEST, EN dropped after clock 20
and after clock 41, EN low with TEST low and FUSE walked), and a
controller blind to EN fails it with 1339 failures. V3: the supply
current with EN low and the sink on is 12.0 nA at typ and 875 nA at
fast_hot, no sample of 30 at typ and no corner's nominal part makes an
edge on EN rising 10 mV below its trip, and with the hold let go with EN
2 of the 30 samples do. V5 is open again: that CI took 51 min 3 s on 8
cores, against 30 minutes.

W1, W2, W3 and W5 were checked in the run of ``.ci/run`` on a clean clone
of commit ff09e58. W1: the kick is 0.80 mV to 1.60 mV over the corners
(28.6 mV at typ with the old switches), ramp_edges and ramp_edges_11 are
0 at every corner, and the old switches, planted as a fault, give 4
extra edges at slow_cold. W2: model_delay is at most 11.2 % (slow_hot).
W3 is open: the trim bench fell from 10941 s to 3790 s, but the run took
47 min 25 s, against 30 minutes, because the rows take 26 minutes and the
fault of W1 reruns the edges bench at four corners one after another
(1207 s). W5: the hysteresis bench runs through at every corner, at vcm
0.8 V at slow_cold, and at the sf_cold_low and fs_cold_low crossings
(hysteresis bench of the crossings, run separately). Its cause is only
partly found (design notes, section 9.3).

