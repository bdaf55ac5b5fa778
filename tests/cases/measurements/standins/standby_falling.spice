* --------------------------------------------------------------------------
* standby_falling.spice    macro whose standby current falls with the inputs
* --------------------------------------------------------------------------
* With EN low the supply draws 20 nA + 100 nA/V * (0.8 V - INP)
* + 40 nA/V * (0.8 V - INN), 90 nA at 0.3 V on both inputs, and 50 uA
* more with EN high. OUT sits at 10 mV.

.subckt riobulkcomp_core VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 EN
rbias    IBIAS    VSS      100k
bout     OUT      VSS      v = 10m
bsupply  VDD      VSS      i = 20n + 100n * (0.8 - v(INP, VSS)) + 40n * (0.8 - v(INN, VSS))
+                            + 50u * v(EN, VSS) / v(VDD, VSS)
.ends
