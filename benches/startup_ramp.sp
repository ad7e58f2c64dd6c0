PTAT bias start-up from a 1 ms supply ramp

.subckt unitload VDD PBIAS PCASC
xunit VDD PBIAS SRC VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc SRC PCASC EMIT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq 0 0 EMIT sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends

.param hold=0 ramp=1m

* SUPPLY RAMP, 0 TO VDD IN 1 MS
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10

* BLOCK WITH ITS LOADS
xdut vdd 0 pbias pcasc nbias vcm vmid bias
xl1 vdd pbias pcasc unitload
xl2 vdd pbias pcasc unitload
xl3 vdd pbias pcasc unitload
xl4 vdd pbias pcasc unitload
xl5 vdd pbias pcasc unitload
cwpb pbias 0 50f
cwpc pcasc 0 50f
cnb nbias 0 50f  $ NBIAS route to the OTA
xotaload vdd 0 vcm otaout otaout nbias ota  $ the integrator OTA hangs 24 gates on NBIAS

* REPLICA UNIT
xrunit vdd pbias rsrc vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcasc rsrc pcasc rdrain vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrep rdrain remit 0
xrq 0 0 remit sky130_fd_pr__pnp_05v5_W3p40L3p40

* OPTIONAL CLAMP OF PBIAS TO VDD UNTIL THE RAMP ENDS
vhold ctl 0 pwl(0 {hold} {ramp} {hold} {ramp+10n} 0)
shold pbias vdd ctl 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=100 roff=1e12

.option method=gear
.control
save i(vrep) v(pbias) v(nbias)

* ramp from all nodes at zero
* The bias can track a slow ramp and settle before it ends, which counts as zero.
tran 0.1u 1.3m uic
let ifinal = i(vrep)[length(i(vrep))-1]
let err = abs(i(vrep)/ifinal - 1)
meas tran tramp when err=0.01 cross=last
meas tran ilate find i(vrep) at=1.28m
let settled_ramp_us = (tramp - 1m)*1e6
if settled_ramp_us < 0
  let settled_ramp_us = 0
end
let drift = abs(ilate/ifinal - 1)
set iramp = $&ifinal
set settled_ramp = $&settled_ramp_us
set drift_ramp = $&drift
print settled_ramp_us

* ramp with PBIAS held at VDD, the zero-current state
alterparam hold=1
reset
tran 0.1u 1.3m uic
let ifinal = i(vrep)[length(i(vrep))-1]
let err = abs(i(vrep)/ifinal - 1)
meas tran theld when err=0.01 cross=last
meas tran ilate find i(vrep) at=1.28m
let settled_held_us = (theld - 1m)*1e6
if settled_held_us < 0
  let settled_held_us = 0
end
let drift = abs(ilate/ifinal - 1) + abs($iramp/ifinal - 1)
let iu_final_ua = ifinal*1e6
print settled_held_us iu_final_ua

* a current still drifting at 1.28 ms, or two runs that end apart, did not settle
let settled_us = settled_held_us
if $settled_ramp > settled_held_us
  let settled_us = $settled_ramp
end
if drift > 1e-3 or $drift_ramp > 1e-3
  echo "start-up did not settle: drift $drift_ramp $&drift"
  let settled_us = 1e4
end
print settled_us
.endc
.end
