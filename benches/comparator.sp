comparator decision time at 1 mV overdrive

.param vcm=0.9 vod=1m

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
rclock clocksource clk 300  $ strobe buffer in the drivers
cclock clk 0 100f           $ strobe wire, with margin

* INPUTS
* INN is the decoupled VMID divider and INP the integrator output held by its feedback capacitor.
* Both are taken as 1 pF, because a mismatch between them turns the tail's kick into offset.
vinn vmid 0 {vcm}
rinn vmid inn 50k
cinn inn 0 1p
vinp inpsource 0 pwl(0 {vcm-vod} 1.05u {vcm-vod} 1.051u {vcm+vod} 2.05u {vcm+vod} 2.051u {vcm-vod})
rinp inpsource inp 50k
cinp inp 0 1p

* DEVICE UNDER TEST
xdut vdd 0 inp inn clk q qb comparator

* NEXT STAGE
xloadq qbuf q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadqn qbuf q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
cq q 0 5f    $ wire to the logic
cqb qb 0 5f

.csparam supply_level={vdd}

.control
save v(clk) v(q) v(qb) v(inp) v(inn) i(vdd)
let worst = 0
let allright = 1
let kick = 0
foreach common 0.8 1.0
  alterparam vcm = $common
  reset
  tran 20p 3u
  let half = supply_level/2
  let high = 0.9*supply_level
  let low = 0.1*supply_level
  let rise = -1
  let fall = -1
  let edge2 = -1
  let edge3 = -1
  meas tran rise when v(q)=high rise=1 from=1.5u to=2u
  meas tran fall when v(q)=low fall=1 from=2.5u to=3u
  meas tran edge2 when v(clk)=half rise=1 from=1.4u to=1.6u
  meas tran edge3 when v(clk)=half rise=1 from=2.4u to=2.6u
  meas tran qfirst find v(q) at=1.45u
  meas tran qsecond find v(q) at=2.45u
  meas tran qthird find v(q) at=2.95u
  meas tran kickpeak pp v(inp) from=1.5u to=1.6u
  meas tran charge integ i(vdd) from=1u to=3u
  if (rise < 0) | (fall < 0) | (edge2 < 0) | (edge3 < 0)
    echo meas_failed = 1
    let allright = 0
  end
  let decision = max(rise - edge2, fall - edge3) * 1e9
  if decision > worst
    let worst = decision
  end
  if (qfirst > half) | (qsecond < half) | (qthird > half)
    let allright = 0
  end
  if kickpeak*1000 > kick
    let kick = kickpeak*1000
  end
  let supply = -charge / 2u * 1e6
end
echo "decision_ns = $&worst"
echo "correct = $&allright"
echo "kickback_mv = $&kick" 
echo "supply_ua = $&supply"
.endc
.end
