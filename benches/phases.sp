phases non-overlap gaps and early phases

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 200n 2n 2n 498n 1u)
rclock clocksource clk 1k  $ clock pad buffer
cclock clk 0 20f

* DEVICE UNDER TEST
xdut vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phases

* LOADS
* About 15 switch gates and their wire on every output
cph1 ph1 0 100f
cph1b ph1b 0 100f
cph1e ph1e 0 100f
cph1eb ph1eb 0 100f
cph2 ph2 0 100f
cph2b ph2b 0 100f
cph2e ph2e 0 100f
cph2eb ph2eb 0 100f

.csparam supply_level={vdd}

.control
save v(ph1) v(ph1e) v(ph2) v(ph2e) v(ph1b) v(ph2b) i(vdd)
tran 50p 3.2u
let half = supply_level/2
let ph1rise = -1
let ph1erise = -1
let ph1fall = -1
let ph1efall = -1
let ph2rise = -1
let ph2erise = -1
let ph2fall = -1
let ph2efall = -1
meas tran ph1erise when v(ph1e)=half rise=1 from=2.1u to=2.6u
meas tran ph1rise when v(ph1)=half rise=1 from=2.1u to=2.6u
meas tran ph1efall when v(ph1e)=half fall=1 from=2.6u to=3.1u
meas tran ph1fall when v(ph1)=half fall=1 from=2.6u to=3.1u
meas tran ph2efall when v(ph2e)=half fall=1 from=2.1u to=2.6u
meas tran ph2fall when v(ph2)=half fall=1 from=2.1u to=2.6u
meas tran ph2erise when v(ph2e)=half rise=1 from=2.6u to=3.1u
meas tran ph2rise when v(ph2)=half rise=1 from=2.6u to=3.1u
meas tran charge integ i(vdd) from=1.2u to=3.2u
if (ph1rise < 0) | (ph1erise < 0) | (ph1fall < 0) | (ph1efall < 0) | (ph2rise < 0) | (ph2erise < 0) | (ph2fall < 0) | (ph2efall < 0)
  echo meas_failed = 1
end
let gap21 = (min(ph1rise, ph1erise) - max(ph2fall, ph2efall)) * 1e9
let gap12 = (min(ph2rise, ph2erise) - max(ph1fall, ph1efall)) * 1e9
let early1 = (ph1fall - ph1efall) * 1e9
let early2 = (ph2fall - ph2efall) * 1e9
let ph2etoph1 = (ph1rise - ph2efall) * 1e9
let supply = -charge / 2u * 1e6
echo "gap12_ns = $&gap12"
echo "gap21_ns = $&gap21"
echo "early1_ns = $&early1"
echo "early2_ns = $&early2"
echo "ph2e_to_ph1_ns = $&ph2etoph1"
echo "supply_ua = $&supply"
.endc
.end
