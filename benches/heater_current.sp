heater current on and off

* SUPPLIES
* VHEAT and HEATN come in on their own pads, each with 0.2 ohm of bond wire and rail.
vheat heatsupply 0 {vheat}
rheat heatsupply vheat_pin 0.2
vreturn heatreturn 0 0
rreturn heatreturn heatn_pin 0.2
vss vss 0 0
vdd vdd 0 {vdd}

* ENABLE
* The logic holds HEAT_EN off for the first 2 us, then on.
venable enablesource 0 pwl(0 0 2u 0 2.002u {vdd})
renable enablesource heat_en 1k  $ logic output stage
cenable heat_en 0 10f           $ wire from the logic

* DEVICE UNDER TEST
xdut vheat_pin heatn_pin heat_en vss heater

.control
save i(vheat) i(vss) v(xdut.top) v(heatn_pin)
tran 1n 4u
let offcurrent = 1
let oncurrent = -1
let substrate = 1
let drop = -1
meas tran offcurrent avg i(vheat) from=1.5u to=1.9u
meas tran oncurrent avg i(vheat) from=3.5u to=3.9u
meas tran substrate avg i(vss) from=3.5u to=3.9u
meas tran drop avg v(xdut.top) from=3.5u to=3.9u
if oncurrent > -1e-3
  echo meas_failed = 1
end
let i_on = -oncurrent * 1e3
let i_off = abs(offcurrent) * 1e6
let i_vss = abs(substrate) * 1e6
let switch_v = drop * 1e3
echo "i_on_ma = $&i_on"
echo "i_off_ua = $&i_off"
echo "i_vss_ua = $&i_vss"
echo "switch_mv = $&switch_v"
.endc
.end
