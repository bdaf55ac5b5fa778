* --------------------------------------------------------------------------
* trim_hot_high.spice    trimmed comparator, worst trip at 1.32 V and 105 C
* --------------------------------------------------------------------------
* OUT is high when INP - INN is above the trip point, which is
* 0.2 mV * (37.5 - code) + 5 mV/V * (VDD - 1.2 V) + 50 uV/C * (T - 27 C).
* At 1.2 V and 27 C the trip is positive below code 38, so the search ends
* at 37. The inputs draw no current, and TEST is not used because the trim
* deck holds the inputs at REF for the search.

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
btrip    trip     VSS      v = 0.2m * (37.5 - v(code, VSS)) + 5m * (v(VDD, VSS) - 1.2)
+                            + 50u * (temper - 27)

* decision
bout     OUT      VSS      v = 0.5 * v(VDD, VSS) * (1 + tanh((v(INP, INN) - v(trip, VSS)) / 0.5m))
.ends
