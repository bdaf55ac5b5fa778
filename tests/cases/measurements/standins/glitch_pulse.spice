* --------------------------------------------------------------------------
* glitch_pulse.spice    trimmed comparator with a pulse on EN rising
* --------------------------------------------------------------------------
* OUT is high when INP - INN is above the trip point, which is
* 0.2 mV * (37.5 - code) + 10 mV/V * (VDD - 1.2 V) + 40 uV/C * (T - 27 C).
* At 1.2 V and 27 C the trip is positive below code 38, so the search ends
* at 37. The inputs draw no current, and TEST is not used because the trim
* deck holds the inputs at REF for the search. EN, through 1 MOhm into
* 1 pF, drives OUT high while it passes from 30 to 60 percent of VDD,
* 0.357 us to 0.916 us after an EN step.

.subckt riobulkcomp_core VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 EN
rbias    IBIAS    VSS      100k

* trim code
bcode    code     VSS      v = u(v(TRIM0, VSS) - 0.5 * v(VDD, VSS))
+                            + 2 * u(v(TRIM1, VSS) - 0.5 * v(VDD, VSS))
+                            + 4 * u(v(TRIM2, VSS) - 0.5 * v(VDD, VSS))
+                            + 8 * u(v(TRIM3, VSS) - 0.5 * v(VDD, VSS))
+                            + 16 * u(v(TRIM4, VSS) - 0.5 * v(VDD, VSS))
+                            + 32 * u(v(TRIM5, VSS) - 0.5 * v(VDD, VSS))

* trip point
btrip    trip     VSS      v = 0.2m * (37.5 - v(code, VSS)) + 10m * (v(VDD, VSS) - 1.2)
+                            + 40u * (temper - 27)

* pulse on EN rising
ren      EN       enrc     1meg
cen      enrc     VSS      1p
bwindow  window   VSS      v = 0.25 * (1 + tanh((v(enrc, VSS) - 0.3 * v(VDD, VSS)) / 1m))
+                            * (1 - tanh((v(enrc, VSS) - 0.6 * v(VDD, VSS)) / 1m))

* decision
bdecide  decision VSS      v = 0.5 * (1 + tanh((v(INP, INN) - v(trip, VSS)) / 0.5m))
bout     OUT      VSS      v = v(VDD, VSS) * max(v(decision, VSS), v(window, VSS))
.ends
