* --------------------------------------------------------------------------
* standby_rising.spice    macro whose standby current rises with the inputs
* --------------------------------------------------------------------------
* With EN low the supply draws 20 nA + 100 nA/V * (INP - 0.3 V)
* + 40 nA/V * (INN - 0.3 V), 90 nA at 0.8 V on both inputs, and 50 uA
* more with EN high. The pin sits on 100 kOhm, so the 2 uA sink pulls it
* to -200 mV.

.subckt riobulkcomp_core VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 EN
rbias    IBIAS    VSS      100k
bout     OUT      VSS      v = 0
bsupply  VDD      VSS      i = 20n + 100n * (v(INP, VSS) - 0.3) + 40n * (v(INN, VSS) - 0.3)
+                            + 50u * v(EN, VSS) / v(VDD, VSS)
.ends
