sampler trim bank: C_A(code)/C_V at every code

* SUPPLY AND FIXED LEVELS
vdd VDD 0 {vdd}
vcm VCM 0 0.5
vmid VMID 0 {vdd/2}
vout OUT 0 {vdd/2}
vref VREF 0 dc {vref} ac 0
veb EB 0 0.6
vbase BASE 0 0

* DRIVEN AND HELD PLATES
* EA (or VREF, for C_R) drives the bottom plate under test through its switch, and the source on INTN
* holds the top plates on the summing node through their integrator switches. Every plate is set as
* ilotrim_ctrl drives it in phase 2: in a conversion all three top plates on INTN, C_R's bottom plate
* parked on VREFN and the other moving capacitor's bottom plate held where phase 1 left it.
vea EA 0 dc 0.6 ac 1
vint INTN 0 dc 0.5

* SELECTS
* Every switch starts open. The control section closes those of each measurement.
vvbasen V_BASE_N 0 0
vvbasep V_BASE_P 0 {vdd}
vvean V_EA_N 0 0
vveap V_EA_P 0 {vdd}
vvint V_INT_N 0 0
vvcm V_CM_N 0 0
vaean A_EA_N 0 0
vaeap A_EA_P 0 {vdd}
vaebn A_EB_N 0 0
vaebp A_EB_P 0 {vdd}
vaint A_INT_N 0 0
vacm A_CM_N 0 0
vrrefn R_REF_N 0 0
vrrefp R_REF_P 0 {vdd}
vrrefnn R_REFN_N 0 {vdd}
vrrefnp R_REFN_P 0 0
vrcm R_CM_N 0 {vdd}
vrint R_INT_N 0 0
vt0n T0_N 0 0
vt0p T0_P 0 {vdd}
vt1n T1_N 0 0
vt1p T1_P 0 {vdd}
vt2n T2_N 0 0
vt2p T2_P 0 {vdd}
vt3n T3_N 0 0
vt3p T3_P 0 {vdd}
vt4n T4_N 0 0
vt4p T4_P 0 {vdd}
vt5n T5_N 0 0
vt5p T5_P 0 {vdd}

* SAMPLER, RESET RELEASED
xdut VDD 0 EA EB BASE VREF 0 VCM VMID INTN OUT
+ V_BASE_N V_BASE_P V_EA_N V_EA_P 0 VDD A_EA_N A_EA_P A_EB_N A_EB_P
+ R_REF_N R_REF_P R_REFN_N R_REFN_P V_CM_N VDD V_INT_N VDD A_CM_N VDD A_INT_N VDD R_CM_N 0 R_INT_N VDD
+ 0 VDD 0 VDD T0_N T0_P T1_N T1_P T2_N T2_P T3_N T3_P T4_N T4_P T5_N T5_P sampler

.csparam supply_level={vdd}

.control
set noaskquit

* RESULTS
* Vectors that outlive an analysis are made before the first one and written by index. A plain let after
* an analysis makes a new vector in that analysis's plot, which the next analysis hides.
let failed = 0
let drive_hz = 100e3
let alpha = vector(64)
let mode_c = vector(4)
let c_v = 0
let charge = 0
let code = 0
let alpha_32 = 0
let step = 0
let dnl_worst = 0
let inl_worst = 0
let step_mean = 0
let high = supply_level

* A capacitance is the charge that EA moves into INTN with the capacitor's emitter switch closed, less
* that with its bottom plate parked, because static coupling from the EA net into a top plate moves the
* same charge either way. 100 kHz keeps the switches' resistance out of the figure, and it is still fast
* against the leakage of the bridge node.

* C_V IN A CONVERSION: TA AND TR ON INTN, PA HELD ON EB, PR PARKED ON VREFN
alter vrcm dc = 0
alter vrint dc = $&high
alter vaebn dc = $&high
alter vaebp dc = 0
alter vaint dc = $&high
alter vvint dc = $&high
alter vvean dc = $&high
alter vveap dc = 0
ac lin 1 $&drive_hz $&drive_hz
let charge[0] = imag(i(vint))/(2*pi*drive_hz)
alter vvean dc = 0
alter vveap dc = $&high
alter vvbasen dc = $&high
alter vvbasep dc = 0
ac lin 1 $&drive_hz $&drive_hz
let c_v[0] = charge - imag(i(vint))/(2*pi*drive_hz)

* C_A AT EVERY CODE IN A CONVERSION: PV HELD ON BASE
let code[0] = 0
while code lt 64
  foreach bit 0 1 2 3 4 5
    let on = floor(code/2^$bit) - 2*floor(code/2^($bit + 1))
    let gate_n = on*high
    let gate_p = (1 - on)*high
    alter vt{$bit}n dc = $&gate_n
    alter vt{$bit}p dc = $&gate_p
  end
  alter vaebn dc = 0
  alter vaebp dc = $&high
  alter vaean dc = $&high
  alter vaeap dc = 0
  ac lin 1 $&drive_hz $&drive_hz
  let charge[0] = imag(i(vint))/(2*pi*drive_hz)
  alter vaean dc = 0
  alter vaeap dc = $&high
  alter vaebn dc = $&high
  alter vaebp dc = 0
  ac lin 1 $&drive_hz $&drive_hz
  let alpha[code] = (charge - imag(i(vint))/(2*pi*drive_hz))/c_v
  let code[0] = code + 1
end

* EACH TRIM'S OWN PLATE STATES
* The charge of a packet in trim V and trim T, with the plates as ilotrim_ctrl sets them in phase 2. Trim V
* leaves C_A out: TA on VCM and PA with every switch open, since EA and EB step with the DEM state. Trim T
* keeps TV on INTN with PV parked on BASE. Each figure is charge with the drive switch closed less that
* with the plate held, at code 32.
foreach bit 0 1 2 3 4
  alter vt{$bit}n dc = 0
  alter vt{$bit}p dc = $&high
end
alter vt5n dc = $&high
alter vt5p dc = 0
* Trim V: C_V and C_R on INTN, TA on VCM, PA floating.
alter vaint dc = 0
alter vacm dc = $&high
alter vaebn dc = 0
alter vaebp dc = $&high
* C_V of trim V, PR held on VREFN
alter vvbasen dc = 0
alter vvbasep dc = $&high
alter vvean dc = $&high
alter vveap dc = 0
ac lin 1 $&drive_hz $&drive_hz
let charge[0] = imag(i(vint))/(2*pi*drive_hz)
alter vvean dc = 0
alter vveap dc = $&high
alter vvbasen dc = $&high
alter vvbasep dc = 0
ac lin 1 $&drive_hz $&drive_hz
let mode_c[0] = charge - imag(i(vint))/(2*pi*drive_hz)
* C_R of trim V, PV held on BASE, driven from VREF
alter vea acmag = 0
alter vref acmag = 1
alter vrrefnn dc = 0
alter vrrefnp dc = $&high
alter vrrefn dc = $&high
alter vrrefp dc = 0
ac lin 1 $&drive_hz $&drive_hz
let charge[0] = imag(i(vint))/(2*pi*drive_hz)
alter vrrefn dc = 0
alter vrrefp dc = $&high
alter vrrefnn dc = $&high
alter vrrefnp dc = 0
ac lin 1 $&drive_hz $&drive_hz
let mode_c[1] = charge - imag(i(vint))/(2*pi*drive_hz)
* Trim T: all three top plates on INTN, PV parked on BASE.
alter vaint dc = $&high
alter vacm dc = 0
* C_R of trim T, PA held on EB
alter vaebn dc = $&high
alter vaebp dc = 0
alter vrrefnn dc = 0
alter vrrefnp dc = $&high
alter vrrefn dc = $&high
alter vrrefp dc = 0
ac lin 1 $&drive_hz $&drive_hz
let charge[0] = imag(i(vint))/(2*pi*drive_hz)
alter vrrefn dc = 0
alter vrrefp dc = $&high
alter vrrefnn dc = $&high
alter vrrefnp dc = 0
ac lin 1 $&drive_hz $&drive_hz
let mode_c[2] = charge - imag(i(vint))/(2*pi*drive_hz)
* C_A(32) of trim T, PR held on VREFN
alter vref acmag = 0
alter vea acmag = 1
alter vaebn dc = 0
alter vaebp dc = $&high
alter vaean dc = $&high
alter vaeap dc = 0
ac lin 1 $&drive_hz $&drive_hz
let charge[0] = imag(i(vint))/(2*pi*drive_hz)
alter vaean dc = 0
alter vaeap dc = $&high
alter vaebn dc = $&high
alter vaebp dc = 0
ac lin 1 $&drive_hz $&drive_hz
let mode_c[3] = charge - imag(i(vint))/(2*pi*drive_hz)

* LINEARITY
* Steps are counted in the ideal step of this corner, 1/800 of its own alpha(32).
let alpha_32[0] = alpha[32]
let step[0] = alpha_32/800
let step_mean[0] = (alpha[63] - alpha[0])/63/step
let code[0] = 0
while code lt 64
  let inl = (alpha[code] - alpha_32*(1 + (code - 32)/800))/step
  if abs(inl) gt abs(inl_worst)
    let inl_worst[0] = inl
  end
  if code gt 0
    let dnl = (alpha[code] - alpha[code - 1])/step - 1
    if abs(dnl) gt abs(dnl_worst)
      let dnl_worst[0] = dnl
    end
  end
  let code[0] = code + 1
end
if c_v le 0 or alpha_32 le 0 or vecmin(mode_c) le 0
  echo "error: a capacitance came out non-positive"
  let failed[0] = 1
end

* FIGURES
if failed = 0
  let error_pct = (alpha_32/14.4 - 1)*100
  let c_v_ff = c_v*1e15
  let alpha_0 = alpha[0]
  echo "c_v_ff = $&c_v_ff"
  echo "alpha_32 = $&alpha_32"
  echo "alpha_32_error_pct = $&error_pct"
  echo "alpha_0 = $&alpha_0"
  echo "step_mean = $&step_mean"
  echo "dnl_worst_step = $&dnl_worst"
  * The trim solves for C_A(32)/C_V as (C_A/C_R of trim T) times (C_R/C_V of trim V); a conversion runs
  * on C_A/C_V in its own plate states, those of the bank's figures above.
  let c_v_trim_v_ff = mode_c[0]*1e15
  let c_r_trim_v_ff = mode_c[1]*1e15
  let c_r_trim_t_ff = mode_c[2]*1e15
  let c_a32_convert_ff = alpha_32*c_v*1e15
  let c_a32_trim_t_ff = mode_c[3]*1e15
  let alpha_32_trim = (mode_c[3]/mode_c[2])*(mode_c[1]/mode_c[0])
  let trim_shift_pct = (alpha_32/alpha_32_trim - 1)*100
  echo "c_v_trim_v_ff = $&c_v_trim_v_ff"
  echo "c_r_trim_v_ff = $&c_r_trim_v_ff"
  echo "c_r_trim_t_ff = $&c_r_trim_t_ff"
  echo "c_a32_convert_ff = $&c_a32_convert_ff"
  echo "c_a32_trim_t_ff = $&c_a32_trim_t_ff"
  echo "alpha_32_trim = $&alpha_32_trim"
  echo "alpha_trim_shift_pct = $&trim_shift_pct"
  echo "inl_worst_step = $&inl_worst"
  let code[0] = 0
  while code lt 64
    let value = alpha[code]
    echo "alpha_code_$&code = $&value"
    let code[0] = code + 1
  end
end
.endc
.end
