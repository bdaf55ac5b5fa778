* --------------------------------------------------------------------------
* wireloads.spice    estimated wire loads on the leaf ports
* --------------------------------------------------------------------------
* Each load is a route of the length given, at about 0.15 fF/um to the
* substrate on Metal1 to Metal3. A net that crosses blocks is loaded once,
* in the section of the block that drives it. The drawn blocks carry their
* own extracted wiring, so only the routes that join them are here.

* --------------------------------------------------------------------------
* bias
* --------------------------------------------------------------------------
.subckt wireloads_bias VSS IBIAS pbias pcasc nbias vg
cibias IBIAS VSS 15f    ; 100 um to the pin
cpbias pbias VSS 30f    ; 200 um to the tail, DAC and copies
cpcasc pcasc VSS 30f    ; 200 um, same routes as pbias
cnbias nbias VSS 8f     ; 50 um to the gate-bias sinks
cvg    vg    VSS 8f     ; 50 um to the gate resistors
.ends

* --------------------------------------------------------------------------
* stage2
* --------------------------------------------------------------------------
.subckt wireloads_stage2 VSS out2
cout2 out2 VSS 3f       ; 20 um to the buffer
.ends

* --------------------------------------------------------------------------
* buffer
* --------------------------------------------------------------------------
.subckt wireloads_buffer VSS OUT
cout  OUT  VSS 8f       ; 50 um to the pin
.ends

* --------------------------------------------------------------------------
* testswitch
* --------------------------------------------------------------------------
.subckt wireloads_testswitch VSS REF test_local
cref  REF        VSS 15f    ; 100 um from the pin
ctest test_local VSS 8f     ; 50 um to the switch and DAC
.ends

* --------------------------------------------------------------------------
* power-down
* --------------------------------------------------------------------------
.subckt wireloads_wake VSS en_local enb_local
cen   en_local  VSS 15f     ; 100 um to the bias switches
cenb  enb_local VSS 23f     ; 150 um to the bias switches and the wake hold
.ends

* --------------------------------------------------------------------------
* routes to and between the drawn blocks
* --------------------------------------------------------------------------
.subckt wireloads_routes VSS INP INN wp wn outa g1 g2
cinp  INP  VSS 12f      ; 80 um from the pin to the series switch
cinn  INN  VSS 12f
cwp   wp   VSS 3f       ; 20 um from the switch to the wells
cwn   wn   VSS 3f
couta outa VSS 5f       ; 30 um to stage 2
cg1   g1   VSS 8f       ; 50 um from the DAC to the gate resistors
cg2   g2   VSS 8f
.ends
