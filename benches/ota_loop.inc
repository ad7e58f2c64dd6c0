
* SUPPLY AND BIAS BLOCK
* The OTA works from the bias block's own NBIAS, VCM and VMID, as in the macro.
vdd VDD 0 {vdd}
xbias VDD 0 PBIAS PCASC NBIAS VCM VMID bias

* OTA
vsense VDD VDDOTA 0  $ the OTA's own supply current
xdut VDDOTA 0 VCM INNOTA OUT NBIAS ota

* LOOP BREAK
* Series voltage and shunt current probes sit at the OTA input. Two AC runs give the loop gain with the
* OTA input capacitance kept on the feedback network, and both probes are zero at DC.
vprobe INNOTA SUM dc 0 ac 0
iprobe 0 INNOTA dc 0 ac 0

* INTEGRATOR LOAD
* C_int reaches OUT through the integrator's in-loop switch, closed here as in phase 2.
xcint SUM CI sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36  $ 1 pF
xnout CI VDD OUT 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout CI 0 OUT VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs SUM SAMPLE sky130_fd_pr__cap_mim_m3_1 w=30.28 l=30.28  $ 1.83 pF, C_V, C_R and C_A(32) of the drawn sampler
xcsr SUM SAMPLER sky130_fd_pr__cap_mim_m3_1 w=10.56 l=10.56  $ 0.22 pF, C_V and C_R in phase 2 of trim V
csum SUM 0 100f
xchold0 SUM 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36  $ 2 pF hold capacitor on the summing node, two squares
xchold1 SUM 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
ccomp OUT 0 20f  $ comparator input
cwire OUT 0 30f  $ route to the comparator

* SAMPLED INPUT
* The step on the far plate of the sampling capacitor moves OUT by about 90 mV.
vstep STEP 0 dc 0.5 pulse(0.5 0.55844 50n 2n 2n 500n 1.2u)
rswitch STEP SAMPLE 2k  $ switch on-resistance
rswitchr STEP SAMPLER 1e15  $ trim V capacitor off

* DC SERVO
* A huge inductor closes the loop at DC only. The controlled source parks OUT at VMID, where the
* integrator works, and the source in series with it moves OUT for the swing sweep.
lservo OUT PARKED 1e12
vpark PARKED SHIFT dc 0
epark SHIFT SUM VMID VCM 1

* The 1e12 H servo inductor does not start up under KLU, so this bench uses the sparse solver.
.option sparse

.control
set noaskquit
* The bias block starts up in 25 to 60 us, so a fallback to a transient operating point must outlast it.
optran 1 1 1 100n 200u 0
let failed = 0
let low_found = 0
let high_found = 0
* Vectors made here, before the first analysis, are constants that every later plot can read and write.
let swing_points = 15
let swing_park = vector(swing_points)*0.1 - 0.7
let swing_out = vector(swing_points)
let swing_gain = vector(swing_points)
let middle = 7
let k = 0
let weight = 0
let out_low = 0
let out_high = 0
let swing_drop = 0
let walking = 0
let state = 0
let state_gain = vector(3)
let state_margin = vector(3)
let state_unity = vector(3)

* OPERATING POINT
op
let idd = i(vsense)*1e6
set idd_ua = "$&idd"
let park_lo = -0.7
let park_mid = 0
let park_hi = 0.7
let out_v = v(OUT)
let vmid_v = v(VMID)
set out_v = "$&out_v"
set vmid_v = "$&vmid_v"
set park_lo = "$&park_lo"
set park_mid = "$&park_mid"
set park_hi = "$&park_hi"

* LOOP GAIN
* The loop is opened in three states of the summing node: phase 2 of a conversion or of trim T, with C_V
* and C_R beside C_A(32), phase 2 of trim V, with C_V and C_R, and between the phases, when no sampling
* capacitor is on the node and the feedback factor is highest. A capacitor is taken off the node by
* leaving its far plate on 1e15 ohm.
let state = 0
while state lt 3
  if state = 1
    alter rswitch = 1e15
    alter rswitchr = 2k
  end
  if state = 2
    alter rswitchr = 1e15
  end
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1 1g
  set first = $curplot
  let vb1 = v(INNOTA)
  let ib1 = i(vprobe)
  let vo1 = v(OUT)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 1g
  let vb2 = v(INNOTA)
  let loop = -({$first}.vb1*{$first}.vb1 - {$first}.vb1 - vb2*{$first}.ib1)/({$first}.vb1*{$first}.vb1 - vb2*{$first}.ib1)
  let loop_db = db(loop)
  let loop_ph = cph(loop)*180/pi
  let gain_db = db({$first}.vo1/{$first}.vb1)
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
  let state_gain[state] = gain_lf
  let state_margin[state] = 180 + phase
  let state_unity[state] = unity/1e6
  let state = state + 1
end
alter rswitch = 2k
alter rswitchr = 1e15
let gain_lf = state_gain[0]
let pm = state_margin[0]
let unity_m = state_unity[0]
set dc_gain_db = "$&gain_lf"
set phase_margin_deg = "$&pm"
set unity_mhz = "$&unity_m"
let pm = state_margin[1]
let unity_m = state_unity[1]
set trim_phase_margin_deg = "$&pm"
set trim_unity_mhz = "$&unity_m"
let pm = state_margin[2]
let unity_m = state_unity[2]
set hold_phase_margin_deg = "$&pm"
set hold_unity_mhz = "$&unity_m"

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
* OUT is parked every 100 mV by the servo source, and the gain at each point is the open-loop gain at 1 Hz,
* where the servo inductor is open. A DC sweep of the slope needs tolerances under which the bias block's
* operating point does not converge.
alter vprobe acmag = 1
alter iprobe acmag = 0
let k = 0
while k lt swing_points
  alter vpark dc = swing_park[k]
  op
  let swing_out[k] = v(OUT)
  ac lin 1 1 1
  let swing_gain[k] = db(v(OUT)/v(INNOTA))
  let k = k + 1
end
let swing_drop = swing_gain[middle] - 6
* ngspice evaluates both sides of an "and", so each walk tests its index before it reads the next point.
let k = middle
let walking = 1
while walking = 1
  let walking = 0
  if k gt 0
    if swing_gain[k - 1] gt swing_drop
      let k = k - 1
      let walking = 1
    end
  end
end
if k gt 0
  let weight = (swing_gain[k] - swing_drop)/(swing_gain[k] - swing_gain[k - 1])
  let out_low = swing_out[k] + weight*(swing_out[k - 1] - swing_out[k])
  set out_low_v = "$&out_low"
  let low_found = 1
end
let k = middle
let walking = 1
while walking = 1
  let walking = 0
  if k lt swing_points - 1
    if swing_gain[k + 1] gt swing_drop
      let k = k + 1
      let walking = 1
    end
  end
end
if k lt swing_points - 1
  let weight = (swing_gain[k] - swing_drop)/(swing_gain[k] - swing_gain[k + 1])
  let out_high = swing_out[k] + weight*(swing_out[k + 1] - swing_out[k])
  set out_high_v = "$&out_high"
  let high_found = 1
end

* FIGURES
if failed = 0
  echo "dc_gain_db = $dc_gain_db"
  echo "phase_margin_deg = $phase_margin_deg"
  echo "unity_mhz = $unity_mhz"
  echo "trim_phase_margin_deg = $trim_phase_margin_deg"
  echo "trim_unity_mhz = $trim_unity_mhz"
  echo "hold_phase_margin_deg = $hold_phase_margin_deg"
  echo "hold_unity_mhz = $hold_unity_mhz"
  echo "idd_ua = $idd_ua"
  echo "out_v = $out_v"
  echo "vmid_v = $vmid_v"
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
