* --------------------------------------------------------------------------
* model_fixture.sp    probe core, supply and inputs of the model decks
* --------------------------------------------------------------------------
* model.sh places this after the corner header and the cells, and before the
* deck of each measurement. The probe core is riobulkcomp_core with outa,
* g78, out2, g1 and g2 brought out, and with the DAC's test unit on its own
* pin (dac_test) so that the unit can be switched without the test switch.

.param code  = 32
.param unit  = 0
.param trip  = 0
.param vcm   = 0.55
.param kick  = 0
.param edge  = 0
.csparam vdd  = {vdd}
.csparam vcm  = {vcm}
.csparam trip = {trip}

* supply and reference, with a supply edge of edge volts at 20 ns
vdd   VDD   0     dc {vdd} pwl(0 {vdd} 20n {vdd} 20.5n {vdd + edge})
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p

* inputs and reference through 10 kOhm, with steps of kick volts into the
* trip at 100 ns and out of it at 300 ns
vinp  inps  0     dc {vcm + trip} ac 0 pwl(0 {vcm + trip - kick} 100n {vcm + trip - kick}
+                 101n {vcm + trip} 300n {vcm + trip} 301n {vcm + trip - kick})
vinn  inns  0     {vcm}
vref  refs  0     {vcm}
rinp  inps  INP   10k
rinn  inns  INN   10k
rref  refs  REF   10k

* trim code bits, test low
vtest TEST  0     0
vunit dac_test 0  {vdd * unit}
vt0   TRIM0 0     {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
vt1   TRIM1 0     {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
vt2   TRIM2 0     {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
vt3   TRIM3 0     {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
vt4   TRIM4 0     {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5   TRIM5 0     {vdd * (floor(code / 32) - 2 * floor(code / 64))}

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT 0 0 VDD
+     outa g78 out2 g1 g2 dac_test riobulkcomp_probe
xload nc  OUT VDD VSS sg13g2_inv_1
