* --------------------------------------------------------------------------
* trim_coarse_dac.spice    trimmed comparator, trips outside the windows
* --------------------------------------------------------------------------
* OUT is high when INP - INN is above the trip point, which is
* 10 mV * (37.5 - code) + 300 uV/C * (T - 27 C). The search ends at 37, as
* on the other trim stand-ins. The untrimmed trip at code 32 is +55 mV, and
* the trimmed trips at -40 C and 105 C are -15.1 mV and +28.4 mV, so each of
* them lies outside the deck's first window and needs the wide sweep.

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
btrip    trip     VSS      v = 10m * (37.5 - v(code, VSS)) + 300u * (temper - 27)

* decision
bout     OUT      VSS      v = 0.5 * v(VDD, VSS) * (1 + tanh((v(INP, INN) - v(trip, VSS)) / 0.5m))
.ends
