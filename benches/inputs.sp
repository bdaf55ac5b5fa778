* inputs.sp    input pin current over the input range

.include spice/riobulkcomp.spice
.include spice/wireloads.spice
.param vdd = 1.2

* supply and bias
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p

* inputs
* The pins are driven without the 10 kOhm resistors, because each source current is read as its pin current.
vinp  INP   0     0.55
vinn  INN   0     0.55
vref  refs  0     0.55
rref  refs  REF   10k

* code 32, test low
vtest TEST  0     0
vt0   TRIM0 0     0
vt1   TRIM1 0     0
vt2   TRIM2 0     0
vt3   TRIM3 0     0
vt4   TRIM4 0     0
vt5   TRIM5 0     {vdd}

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT 0 0 VDD riobulkcomp_core
xload nc  OUT VDD VSS sg13g2_inv_1

.control
save vinp#branch vinn#branch

* INP swept
dc vinp 0.3 0.8 5m
let inp_sweep_inp = 1e9 * vecmax(abs(vinp#branch))
let inp_sweep_inn = 1e9 * vecmax(abs(vinn#branch))

* INN swept
dc vinn 0.3 0.8 5m
let inn_sweep_inp = 1e9 * vecmax(abs(vinp#branch))
let inn_sweep_inn = 1e9 * vecmax(abs(vinn#branch))

* worst over both sweeps
let iinp = max(dc1.inp_sweep_inp, inn_sweep_inp)
let iinn = max(dc1.inp_sweep_inn, inn_sweep_inn)
let iin  = max(iinp, iinn)
echo "iinp_na = $&iinp"
echo "iinn_na = $&iinn"
echo "iin_na = $&iin"
.endc
.end
