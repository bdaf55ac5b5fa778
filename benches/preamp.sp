* preamp.sp    preamp differential gain at the mirror balance

.param vdd = 1.2
.param vcm = 0.55

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
* A row's bench may hold drawn blocks only, so the bias mirror, the trim
* current sources and the stage 2 load are copied here as kit devices at
* the sizes of those cells. Their decoupling capacitors are left out of
* this DC bench.

vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias IBIAS VSS   2u

xmb1  pbias pbias VDD   VDD   sg13_lv_pmos w=4u    l=2u   ng=1
xrb   pbias IBIAS VSS         rppd w=0.5u l=190u b=0
xmc1  ncx   pbias VDD   VDD   sg13_lv_pmos w=1u    l=2u   ng=1
xmc2  ncx   ncx   VSS   VSS   sg13_lv_nmos w=1u    l=2u   ng=1
xmc3  pcasc pcasc VDD   VDD   sg13_lv_pmos w=0.5u  l=4u   ng=1
xmc4  pcasc ncx   VSS   VSS   sg13_lv_nmos w=1u    l=2u   ng=1
xmn1  nbx   pbias VDD   VDD   sg13_lv_pmos w=2u    l=2u   ng=1
xmn2  nbias pcasc nbx   VDD   sg13_lv_pmos w=2u    l=0.5u ng=1
xmn3  nbias nbias VSS   VSS   sg13_lv_nmos w=2u    l=2u   ng=1
xmr1  rx    pbias VDD   VDD   sg13_lv_pmos w=4u    l=2u   ng=1
xmr2  rtop  pcasc rx    VDD   sg13_lv_pmos w=4u    l=0.5u ng=1
xr1   rtop  rbot  VSS         rppd w=0.5u l=170u b=0
xmr3  rbot  rbot  VSS   VSS   sg13_lv_nmos w=1.35u l=1u   ng=1
xmf1  fx    pbias VDD   VDD   sg13_lv_pmos w=1u    l=2u   ng=1
xmf2  rtop  pcasc fx    VDD   sg13_lv_pmos w=1u    l=0.5u ng=1
xmf3  vg    vg    rtop  rtop  sg13_lv_pmos w=6.7u  l=1u   ng=1
xmf4  vg    nbias VSS   VSS   sg13_lv_nmos w=1u    l=2u   ng=1
xmf5  vg    nbias VSS   VSS   sg13_lv_nmos w=4u    l=2u   ng=1

* 32 trim units into each gate resistor, about mid-scale
xu1   u1    pbias VDD   VDD   sg13_lv_pmos w=16u   l=20u  ng=32
xk1   g1    pcasc u1    VDD   sg13_lv_pmos w=16u   l=1u   ng=32
xu2   u2    pbias VDD   VDD   sg13_lv_pmos w=16u   l=20u  ng=32
xk2   g2    pcasc u2    VDD   sg13_lv_pmos w=16u   l=1u   ng=32

xdut  VDD VSS INP INN vg g1 g2 pbias pcasc outa g78 preamp

* stage 2 on outa and g78
xm9   out2  outa  VDD   VDD   sg13_lv_pmos w=1.85u l=1u   ng=1
xm9r  nrep  g78   VDD   VDD   sg13_lv_pmos w=1.85u l=1u   ng=1
xm10r nrep  nrep  VSS   VSS   sg13_lv_nmos w=4u    l=4u   ng=1
xm10  out2  nrep  VSS   VSS   sg13_lv_nmos w=4u    l=4u   ng=1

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
