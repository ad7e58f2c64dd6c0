ota integrator loop: gain, phase margin, settling and swing

* SUPPLY AND REFERENCES
vdd VDD 0 {vdd}
vcm VCM 0 0.5
bref 0 NBIAS i = 1u*(temper+273.15)/300.15
xref NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cnbias NBIAS 0 20f  $ bias line from the PTAT block

* OTA
xdut VDD 0 VCM INNOTA OUT NBIAS ota

* LOOP BREAK
* Series voltage and shunt current probes sit at the OTA input. Two AC runs give the loop gain with the
* OTA input capacitance kept on the feedback network, and both probes are zero at DC.
vprobe INNOTA SUM dc 0 ac 0
iprobe 0 INNOTA dc 0 ac 0

* INTEGRATOR LOAD
xcint OUT SUM sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36  $ 1 pF
xcs SUM SAMPLE sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75  $ 1.54 pF, every sampling capacitor connected
csum SUM 0 100f
xchold SUM 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36  $ 1 pF hold capacitor on the summing node
ccomp OUT 0 20f  $ comparator input
cwire OUT 0 30f  $ route to the comparator

* SAMPLED INPUT
* The step on the far plate of the sampling capacitor moves OUT by about 90 mV.
vstep STEP 0 dc 0.5 pulse(0.5 0.55844 50n 2n 2n 500n 1.2u)
rswitch STEP SAMPLE 2k  $ switch on-resistance

* DC SERVO
* A huge inductor closes the loop at DC only and the source in series parks OUT at VDD/2.
lservo OUT PARKED 1e12
vpark PARKED SUM dc {vdd/2-0.5}

* The 1e12 H servo inductor does not start up under KLU, so this bench uses the sparse solver.
.option sparse

.control
set noaskquit
let failed = 0
let low_found = 0
let high_found = 0

* OPERATING POINT
op
let idd = -i(vdd)*1e6
set idd_ua = "$&idd"
let park_lo = v(VDD)/2 - 0.5 - 0.7
let park_mid = v(VDD)/2 - 0.5
let park_hi = v(VDD)/2 - 0.5 + 0.7
set park_lo = "$&park_lo"
set park_mid = "$&park_mid"
set park_hi = "$&park_hi"

* LOOP GAIN
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1 1g
let vb1 = v(INNOTA)
let ib1 = i(vprobe)
let vo1 = v(OUT)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
let vb2 = v(INNOTA)
let loop = -(ac1.vb1*ac1.vb1 - ac1.vb1 - vb2*ac1.ib1)/(ac1.vb1*ac1.vb1 - vb2*ac1.ib1)
let loop_db = db(loop)
let loop_ph = cph(loop)*180/pi
let gain_db = db(ac1.vo1/ac1.vb1)
let gain_lf = 1e99
let unity = 1e99
let phase = 1e99
meas ac gain_lf find gain_db at=1
meas ac unity when loop_db=0 fall=1
meas ac phase find loop_ph when loop_db=0 fall=1
if gain_lf > 1e98 or unity > 1e98 or phase > 1e98
  echo "error: a loop-gain measure failed"
  let failed = failed + 1
end
let pm = 180 + phase
let unity_m = unity/1e6
set dc_gain_db = "$&gain_lf"
set phase_margin_deg = "$&pm"
set unity_mhz = "$&unity_m"

* SETTLING
option reltol=1e-5
tran 0.1n 1.1u 0 0.5n
let start1 = 1e99
let final1 = 1e99
let start2 = 1e99
let final2 = 1e99
meas tran start1 find v(OUT) at=49n
meas tran final1 find v(OUT) at=545n
meas tran final2 find v(OUT) at=1095n
let band = 0.0005*abs(final1 - start1)
let error1 = abs(v(OUT) - final1)
let error2 = abs(v(OUT) - final2)
let last1 = 1e99
let last2 = 1e99
meas tran last1 when error1=band cross=last from=50n to=545n
meas tran last2 when error2=band cross=last from=552n to=1095n
if last1 > 1e98 or last2 > 1e98 or final1 > 1e98 or final2 > 1e98
  echo "error: a settling measure failed"
  let failed = failed + 1
end
let settle = (last1 - 50n)*1e9
if (last2 - 552n)*1e9 > settle
  let settle = (last2 - 552n)*1e9
end
let step_mv = (final1 - start1)*1e3
set settle_ns = "$&settle"
set step_mv = "$&step_mv"

* OUTPUT SWING
* OUT is parked by the servo source, and the gain is the slope of OUT against the OTA input.
option reltol=1e-9 vntol=1e-12 abstol=1e-15
dc vpark $park_lo $park_hi 5m
let slope = deriv(v(OUT))/deriv(v(INNOTA))
let slope_db = db(abs(slope) + 1e-3)
let swing_ref = 1e99
meas dc swing_ref find slope_db at=$park_mid
let swing_drop = swing_ref - 6
let out_low = 1e99
let out_high = 1e99
meas dc out_low find v(OUT) when slope_db=swing_drop rise=1
meas dc out_high find v(OUT) when slope_db=swing_drop fall=last
if swing_ref > 1e98
  echo "error: the swing reference measure failed"
  let failed = failed + 1
end
if out_low < 1e98
  set out_low_v = "$&out_low"
  let low_found = 1
end
if out_high < 1e98
  set out_high_v = "$&out_high"
  let high_found = 1
end

* FIGURES
if failed = 0
  echo "dc_gain_db = $dc_gain_db"
  echo "phase_margin_deg = $phase_margin_deg"
  echo "unity_mhz = $unity_mhz"
  echo "idd_ua = $idd_ua"
  echo "settle_ns = $settle_ns"
  echo "step_mv = $step_mv"
end
* A swing edge beyond the sweep is left unprinted.
if low_found = 1
  echo "out_low_v = $out_low_v"
end
if high_found = 1
  echo "out_high_v = $out_high_v"
end
.endc
.end
