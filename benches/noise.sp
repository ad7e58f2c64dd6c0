noise of the sampled front end and of the integrator in its transfer phase, from .noise
.include benches/frontend.inc
.include benches/frontend_start.inc
.include benches/typical_code.inc

* INTEGRATOR IN ITS TRANSFER PHASE
* A second sampler holds C_V, C_A and C_R on the summing node of a second OTA, as at the end of a
* conversion's phase 2, with their bottom plates on quiet sources at the emitter levels and on VREFN. The
* noise on that node then carries the OTA, VCM and the switches through the closed loop's own bandwidth.
xotanoise VDD 0 VCM SUMN OUTN NBIAS ota
xsamplernoise VDD 0 PLATEV PLATEA PLATEV VREF PLATER VCM VMID SUMN OUTS
+ 0 VDD VDD 0 0 VDD 0 VDD VDD 0 0 VDD VDD 0
+ 0 VDD VDD 0 0 VDD VDD 0 0 VDD VDD 0 0 VDD VDD 0
+ BIT0 BITB0 BIT1 BITB1 BIT2 BITB2 BIT3 BITB3 BIT4 BITB4 BIT5 BITB5 sampler
xcomparatornoise VDD 0 OUTN VMID 0 QN QBN comparator  $ comparator input in reset, as OUT's load
vplatev PLATEV 0 dc 0.65 ac 0
vplatea PLATEA 0 dc 0.69 ac 0
vplater PLATER 0 dc 0 ac 0
vcharge OUTN OUTS 0  $ the charge that reaches C_int
vbit0 BIT0 0 {vsupply*(code - 2*floor(code/2))}
vbitb0 BITB0 0 {vsupply*(1 - (code - 2*floor(code/2)))}
vbit1 BIT1 0 {vsupply*(floor(code/2) - 2*floor(code/4))}
vbitb1 BITB1 0 {vsupply*(1 - (floor(code/2) - 2*floor(code/4)))}
vbit2 BIT2 0 {vsupply*(floor(code/4) - 2*floor(code/8))}
vbitb2 BITB2 0 {vsupply*(1 - (floor(code/4) - 2*floor(code/8)))}
vbit3 BIT3 0 {vsupply*(floor(code/8) - 2*floor(code/16))}
vbitb3 BITB3 0 {vsupply*(1 - (floor(code/8) - 2*floor(code/16)))}
vbit4 BIT4 0 {vsupply*(floor(code/16) - 2*floor(code/32))}
vbitb4 BITB4 0 {vsupply*(1 - (floor(code/16) - 2*floor(code/32)))}
vbit5 BIT5 0 {vsupply*floor(code/32)}
vbitb5 BITB5 0 {vsupply*(1 - floor(code/32))}

* DC SERVO
* A huge inductor closes the loop at DC only, and the controlled source parks OUTN at VMID, where the
* integrator works. Both are noiseless, so only the circuit's own devices reach the summing node.
lservo OUTN PARKED 1e12
epark PARKED SUMN VMID VCM 1

* NOISE ANALYSIS REFERENCE
* The analysis needs an AC source; the input-referred figure is not used.
vnoiseref NOISEREF 0 dc 0 ac 1
rnoiseref NOISEREF 0 1k

* OPERATING-POINT START FOR THE SECOND OTA
.nodeset v(SUMN)=0.49 v(OUTN)=0.89 v(PARKED)=0.89
+ v(xotanoise.fold1)=0.18 v(xotanoise.fold2)=0.91 v(xotanoise.mirror)={vsupply-1.18} v(xotanoise.ncasc)=0.9
+ v(xotanoise.pbias)={vsupply-1.15} v(xotanoise.pcasc)={vsupply-0.94} v(xotanoise.tail)=0.91
+ v(xotanoise.top1)={vsupply-0.2} v(xotanoise.top2)={vsupply}

* KLU breaks .noise and the servo inductor does not start up under it, so this bench uses the sparse solver.
.option sparse

.control
* ngspice's fallback transient op lasts 10 us unless set, which stops inside the bias start-up (25 to 60 us).
optran 1 1 1 100n 200u 0
op
let vbe = v(EA)
let dvbe = v(EB) - v(EA)
let park = v(OUTN) - v(VMID)
echo "vbe_v = $&vbe"
echo "dvbe_v = $&dvbe"
echo "transfer_park_v = $&park"

* C_V
* At 1 kHz the loop holds the summing node still, so the charge that C_V moves reaches C_int and leaves
* through the integrator's output switch. The plate source's own current would also count the bottom
* plate's wiring to ground.
alter vnoiseref acmag = 0
alter vplatev acmag = 1
ac lin 1 1k 1k
let c_v = abs(i(vcharge))/(2*pi*1e3)
echo "c_v_f = $&c_v"
alter vplatev acmag = 0
alter vplater acmag = 1
ac lin 1 1k 1k
let c_r = abs(i(vcharge))/(2*pi*1e3)
echo "c_r_f = $&c_r"
alter vplater acmag = 0
alter vnoiseref acmag = 1

* NOISE
setplot const
noise v(EA) vnoiseref dec 10 1 1g
let vbe_total = onoise_total
echo "vbe_noise_v = $&vbe_total"
setplot const
noise v(EB, EA) vnoiseref dec 10 1 1g
let dvbe_total = onoise_total
echo "dvbe_noise_v = $&dvbe_total"
setplot const
noise v(SUMN) vnoiseref dec 10 1 1g
let transfer_total = onoise_total
echo "transfer_noise_v = $&transfer_total"
.endc
.end
