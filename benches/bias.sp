PTAT bias loop, operating point and stability

.subckt unitload VDD PBIAS PCASC
xunit VDD PBIAS SRC VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc SRC PCASC EMIT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq 0 0 EMIT sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends

* SUPPLIES
vdut vdd 0 {vdd}
vload vload 0 {vdd}

* BLOCK WITH ITS LOADS
xdut vdd 0 pbias pcasc nbias vcm vmid bias
xl1 vload pbias pcasc unitload
xl2 vload pbias pcasc unitload
xl3 vload pbias pcasc unitload
xl4 vload pbias pcasc unitload
xl5 vload pbias pcasc unitload
cwpb pbias 0 50f
cwpc pcasc 0 50f
cnb nbias 0 50f  $ NBIAS route to the OTA
xotaload vload 0 vcm otaout otaout nbias ota  $ the integrator OTA hangs 24 gates on NBIAS

* REPLICA UNIT
xrunit vload pbias rsrc vload sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcasc rsrc pcasc rdrain vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrep rdrain remit 0
xrq 0 0 remit sky130_fd_pr__pnp_05v5_W3p40L3p40

* DRAIN RANGE UNIT
xdunit vload pbias dsrc vload sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcasc dsrc pcasc ddrain vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdrain ddrain 0 0.6

* SAME BLOCK SPLIT AT THE OP-AMP OUTPUT FOR A TIAN PROBE
vdut2 vdd2 0 {vdd}
xamp vdd2 0 ve8 ve1 pamp nbias2 bias_amp
xcore vdd2 0 pbias2 pcasc2 nbias2 vcm2 vmid2 ve1 ve8 bias_core
vprobe pbias2 pamp dc 0 ac 0
iprobe 0 pbias2 dc 0 ac 0
xm1 vload pbias2 pcasc2 unitload
xm2 vload pbias2 pcasc2 unitload
xm3 vload pbias2 pcasc2 unitload
xm4 vload pbias2 pcasc2 unitload
xm5 vload pbias2 pcasc2 unitload
xm6 vload pbias2 pcasc2 unitload
cwpb2 pbias2 0 50f
cwpc2 pcasc2 0 50f
cnb2 nbias2 0 50f
xotaload2 vload 0 vcm2 otaout2 otaout2 nbias2 ota

* OUTPUT IMPEDANCE
icm 0 vcm dc 0 ac 0
imid 0 vmid dc 0 ac 0

* OPERATING-POINT START
* From zero every operating point here failed over into gmin stepping, about 1750 Newton iterations
* each, and under ngspice's HSPICE mode a DC sweep repeats that at every point. Started near the
* solution, with the PMOS gates counted down from VDD, it converges directly at every corner. Under the
* default tolerances such a start stops short (the unit current 0.05 % low at slow), so they are tightened.
.nodeset v(pbias)={vdd-1.35} v(pcasc)={vdd-1.2} v(nbias)=0.67 v(vcm)=0.49 v(vmid)=0.89 v(otaout)=0.49
+ v(xdut.xamp.mirror)={vdd-0.99} v(xdut.xamp.stage1)={vdd-0.99} v(xdut.xamp.tail)=0.17
+ v(xdut.xcore.cmref)=1.08 v(xdut.xcore.midref)=0.9 v(xdut.xcore.mmirror)={vdd-1.03} v(xdut.xcore.mtail)=0.3
+ v(xdut.xcore.sense)=0
+ v(xotaload.fold1)=0.22 v(xotaload.fold2)=0.22 v(xotaload.mirror)={vdd-1.12} v(xotaload.ncasc)=0.9
+ v(xotaload.pbias)={vdd-1.15} v(xotaload.pcasc)={vdd-0.93} v(xotaload.tail)=0.94
+ v(xotaload.top1)={vdd-0.25} v(xotaload.top2)={vdd-0.25}
.nodeset v(pbias2)={vdd-1.35} v(pamp)={vdd-1.35} v(pcasc2)={vdd-1.2} v(nbias2)=0.67 v(vcm2)=0.49 v(vmid2)=0.89
+ v(otaout2)=0.49 v(xamp.mirror)={vdd-0.99} v(xamp.stage1)={vdd-0.99} v(xamp.tail)=0.17
+ v(xcore.cmref)=1.08 v(xcore.midref)=0.9 v(xcore.mmirror)={vdd-1.03} v(xcore.mtail)=0.3 v(xcore.sense)=0
+ v(xotaload2.fold1)=0.22 v(xotaload2.fold2)=0.22 v(xotaload2.mirror)={vdd-1.12} v(xotaload2.ncasc)=0.9
+ v(xotaload2.pbias)={vdd-1.15} v(xotaload2.pcasc)={vdd-0.93} v(xotaload2.tail)=0.94
+ v(xotaload2.top1)={vdd-0.25} v(xotaload2.top2)={vdd-0.25}
.option reltol=1e-6 vntol=1e-9

.control
* ngspice's fallback transient op lasts 10 us unless set, which stops inside the bias start-up (25 to 60 us).
optran 1 1 1 100n 200u 0
save v(pbias) v(pcasc) v(nbias) v(vcm) v(vmid) v(vdd) v(rsrc) v(ddrain) v(xdut.ve1) v(xdut.xamp.tail) v(pamp) v(pbias2) i(vrep) i(vdut) i(vdrain) i(vprobe)
op
let iu_ua = i(vrep)*1e6
let idd_ua = -i(vdut)*1e6
let vcm_v = v(vcm)
let vmid_v = v(vmid)
let pbias_v = v(pbias)
let pcasc_v = v(pcasc)
let nbias_v = v(nbias)
let emitter_v = v(xdut.ve1)
let amp_tail_v = v(xdut.xamp.tail)
let unit_vds_v = v(vdd) - v(rsrc)
let vhigh = v(vdd) - 0.85
set vhigh = $&vhigh
print iu_ua idd_ua vcm_v vmid_v
print pbias_v pcasc_v nbias_v emitter_v amp_tail_v unit_vds_v

* drain range of a unit with its cascode, and its saturation margins at the top of that range
alter vdrain dc = 0.4
op
set lowplot = $curplot
alter vdrain dc = $vhigh
op
let idlow = {$lowplot}.i(vdrain)
let idhigh = i(vdrain)
let drain_shift_pct = 100*abs(idhigh/idlow - 1)
print idlow idhigh drain_shift_pct
let unit_margin_v = abs(@m.xdunit.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdunit.msky130_fd_pr__pfet_01v8[vdsat])
let casc_margin_v = abs(@m.xdcasc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let top_drain_v = v(ddrain)
print unit_margin_v casc_margin_v top_drain_v

* Tian probe, voltage then current injection
alter @vprobe[acmag] = 1
ac dec 40 10 100meg
set vplot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 100meg
let tv = -{$vplot}.v(pamp)/{$vplot}.v(pbias2)
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac loop_gain_db find loopdb at=10
meas ac unity when loopdb=0 fall=1
meas ac phase_at_unity find loopph when loopdb=0 fall=1
let unity_mhz = unity/1e6
let phase_margin_deg = 180 + phase_at_unity
print loop_gain_db unity_mhz phase_margin_deg

* output impedance of VCM and VMID at 10 kHz
alter @iprobe[acmag] = 0
alter @icm[acmag] = 1
ac lin 1 10k 10k
let vcm_zout_kohm = mag(v(vcm))/1e3
print vcm_zout_kohm
alter @icm[acmag] = 0
alter @imid[acmag] = 1
ac lin 1 10k 10k
let vmid_zout_kohm = mag(v(vmid))/1e3
print vmid_zout_kohm
.endc
.end
