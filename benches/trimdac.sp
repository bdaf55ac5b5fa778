* trimdac.sp    trim DAC full-scale current and steps into g1

.param vdd  = 1.2
.param code = 0

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
* The bias schematic is included as a bench fixture, not listed as a
* cell, so the row judges the drawn DAC alone.
* The bias is enabled, with en at VDD and enb at VSS.
.include build/xschem/bias.spice

vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p
xbias VDD VSS IBIAS VDD VSS pbias pcasc nbias vg bias

* ---------------------------------------------------------------------------
* Gate resistors of the preamp, g1 through an ammeter
* ---------------------------------------------------------------------------
vmeas g1    g1r   0
xrg1  g1r   vg    VSS   rppd w=1u l=24u b=0
xrg2  g2    vg    VSS   rppd w=1u l=24u b=0

* ---------------------------------------------------------------------------
* Code bits, test low
* ---------------------------------------------------------------------------
vtest TEST  0     0
vt0   T0    0     {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
vt1   T1    0     {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
vt2   T2    0     {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
vt3   T3    0     {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
vt4   T4    0     {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5   T5    0     {vdd * (floor(code / 32) - 2 * floor(code / 64))}

xdac  VDD VSS pbias pcasc T0 T1 T2 T3 T4 T5 TEST g1 g2 trimdac

.control
set num_threads=1
save vmeas#branch v(g1)

* ---------------------------------------------------------------------------
* Operating point at every code
* ---------------------------------------------------------------------------
let current = vector(64)
let voltage = vector(64)
let index = 0
while index < 64
  alterparam code = $&index
  reset
  op
  let current[index] = vmeas#branch
  let voltage[index] = v(g1)
  let index = index + 1
end

* ---------------------------------------------------------------------------
* Full scale, unit step and worst step error
* ---------------------------------------------------------------------------
let fullscale  = current[63] - current[0]
let lsb        = fullscale / 63
let steps      = current[1, 63] - current[0, 62]
let step_error = abs(steps / lsb - 1)
let fullscale_ua   = 1e6 * fullscale
let lsb_na         = 1e9 * lsb
let step_error_lsb = vecmax(step_error)
echo "fullscale_ua = $&fullscale_ua"
echo "lsb_na = $&lsb_na"
echo "step_error_lsb = $&step_error_lsb"
let g1_zero_v = voltage[0]
let g1_full_v = voltage[63]
echo "g1_zero_v = $&g1_zero_v"
echo "g1_full_v = $&g1_full_v"
.endc
.end
