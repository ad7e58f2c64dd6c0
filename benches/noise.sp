noise of the sampled front end and the integrator OTA, from .noise
.include benches/frontend.inc
.include benches/frontend_start.inc

* OTA IN UNITY GAIN WITH THE INTEGRATOR'S OUTPUT LOAD
xotanoise VDD 0 VCM ONOISE ONOISE NBIAS ota
xcload ONOISE 0 sky130_fd_pr__cap_mim_m3_1 w=22.3607 l=22.3607
.nodeset v(ONOISE)=0.49 v(xotanoise.fold1)=0.22 v(xotanoise.fold2)=0.22 v(xotanoise.mirror)={vsupply-1.12}
+ v(xotanoise.ncasc)=0.9 v(xotanoise.pbias)={vsupply-1.15} v(xotanoise.pcasc)={vsupply-0.93}
+ v(xotanoise.tail)=0.94 v(xotanoise.top1)={vsupply-0.25} v(xotanoise.top2)={vsupply-0.25}

* NOISE ANALYSIS REFERENCE
* The analysis needs an AC source; the input-referred figure is not used.
vnoiseref NOISEREF 0 dc 0 ac 1
rnoiseref NOISEREF 0 1k

* KLU breaks .noise, so this bench uses the sparse solver.
.option sparse

.control
* ngspice's fallback transient op lasts 10 us unless set, which stops inside the bias start-up (25 to 60 us).
optran 1 1 1 100n 200u 0
op
let vbe = v(EA)
let dvbe = v(EB) - v(EA)
echo "vbe_v = $&vbe"
echo "dvbe_v = $&dvbe"
noise v(EA) vnoiseref dec 10 1 1g
setplot noise2
let vbe_total = onoise_total
echo "vbe_noise_v = $&vbe_total"
setplot const
noise v(EB, EA) vnoiseref dec 10 1 1g
setplot noise4
let dvbe_total = onoise_total
echo "dvbe_noise_v = $&dvbe_total"
setplot const
noise v(ONOISE) vnoiseref dec 10 1 1g
setplot noise6
let ota_total = onoise_total
echo "ota_noise_v = $&ota_total"
.endc
.end
