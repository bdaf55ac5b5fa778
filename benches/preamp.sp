* preamp.sp    preamp differential gain at the mirror balance

.param vdd = 1.2
.param vcm = 0.55

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
* The bias and stage 2 schematics are included as bench fixtures, not
* listed as cells, so the row judges the drawn preamp alone.
* The bias is enabled, with en at VDD and enb at VSS.
.include build/xschem/bias.spice
.include build/xschem/stage2.spice

vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias IBIAS VSS   2u
xbias VDD VSS IBIAS VDD VSS pbias pcasc nbias vg bias

* 32 trim units into each gate resistor, about mid-scale
xu1   u1    pbias VDD   VDD   sg13_lv_pmos w=16u   l=20u  ng=32
xk1   g1    pcasc u1    VDD   sg13_lv_pmos w=16u   l=1u   ng=32
xu2   u2    pbias VDD   VDD   sg13_lv_pmos w=16u   l=20u  ng=32
xk2   g2    pcasc u2    VDD   sg13_lv_pmos w=16u   l=1u   ng=32

xdut  VDD VSS INP INN vg g1 g2 pbias pcasc outa g78 preamp

* stage 2 on outa and g78
xstage2 VDD VSS outa g78 out2 stage2

* ---------------------------------------------------------------------------
* Differential input about vcm through 10 kOhm
* ---------------------------------------------------------------------------
vcm   cm    0     {vcm}
vd    vd    0     0
einp  inps  cm    vd 0 0.5
einn  inns  cm    vd 0 -0.5
rinp  inps  INP   10k
rinn  inns  INN   10k

.control
set num_threads = 1

* ---------------------------------------------------------------------------
* Gain where outa meets g78
* ---------------------------------------------------------------------------
save outa g78 INP INN
dc vd -60m 60m 0.2m
let vin = v(INP) - v(INN)
let slope = deriv(v(outa)) / deriv(vin)
meas dc balance_v find vin when v(outa)=v(g78)
meas dc gain_vv find slope when v(outa)=v(g78)
let balance_mv = 1000 * balance_v
echo "balance_mv = $&balance_mv"
echo "gain = $&gain_vv"
.endc
.end
