drivers levels in mid-phase and delay from the phases

.param half={vdd/2} high={0.9*vdd} low={0.1*vdd}

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 200n 2n 2n 498n 1u)
rclock clocksource clk 1k  $ clock pad buffer
xphases vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phases
cphase1 ph1 0 50f  $ switches of the rest of the front end on every phase
cph1b ph1b 0 50f
cph1e ph1e 0 50f
cph1eb ph1eb 0 50f
cph2 ph2 0 50f
cph2b ph2b 0 50f
cph2e ph2e 0 50f
cph2eb ph2eb 0 50f

* SELECT PATTERNS
* The logic updates its selects 60 ns after the clock edge, once PH1 has risen. Over cycles 0 to 7
* the three bits count in binary, and every select takes a bit or its complement.
vbit0 bit0 0 pulse(0 {vdd} 1.26u 1n 1n 999n 2u)
vbit1 bit1 0 pulse(0 {vdd} 2.26u 1n 1n 1.999u 4u)
vbit2 bit2 0 pulse(0 {vdd} 4.26u 1n 1n 3.999u 8u)
vnbit0 nbit0 0 pulse({vdd} 0 1.26u 1n 1n 999n 2u)
vnbit1 nbit1 0 pulse({vdd} 0 2.26u 1n 1n 1.999u 4u)
vnbit2 nbit2 0 pulse({vdd} 0 4.26u 1n 1n 3.999u 8u)
rv1_base bit0 v1_base 1k  $ logic output
rv1_ea bit1 v1_ea 1k
rv1_eb nbit0 v1_eb 1k
rv2_base nbit1 v2_base 1k
rv2_ea bit2 v2_ea 1k
rv2_eb bit0 v2_eb 1k
ra1_ea bit2 a1_ea 1k
ra1_eb nbit2 a1_eb 1k
ra2_ea bit0 a2_ea 1k
ra2_eb bit1 a2_eb 1k
rr1_ref nbit1 r1_ref 1k
rr1_refn bit1 r1_refn 1k
rr2_ref nbit0 r2_ref 1k
rr2_refn bit2 r2_refn 1k
ruse_v bit1 use_v 1k
ruse_a nbit1 use_a 1k
ruse_r bit0 use_r 1k
rreset bit2 reset 1k
rdem_a0 bit0 dem_a0 1k
rtrim0 nbit0 trim0 1k
rdem_a1 bit1 dem_a1 1k
rtrim1 nbit1 trim1 1k
rdem_a2 bit2 dem_a2 1k
rtrim2 nbit2 trim2 1k
rdem_a3 nbit0 dem_a3 1k
rtrim3 bit0 trim3 1k
rdem_a4 nbit1 dem_a4 1k
rtrim4 bit1 trim4 1k
rdem_a5 nbit2 dem_a5 1k
rtrim5 bit2 trim5 1k

* DEVICE UNDER TEST
xdut vdd 0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb v1_base v1_ea v1_eb v2_base v2_ea v2_eb a1_ea
+ a1_eb a2_ea a2_eb r1_ref r1_refn r2_ref r2_refn use_v use_a use_r reset dem_a0 dem_a1 dem_a2
+ dem_a3 dem_a4 dem_a5 trim0 trim1 trim2 trim3 trim4 trim5 v_base_n v_base_p v_ea_n v_ea_p v_eb_n
+ v_eb_p a_ea_n a_ea_p a_eb_n a_eb_p r_ref_n r_ref_p r_refn_n r_refn_p v_cm_n v_cm_p v_int_n v_int_p
+ a_cm_n a_cm_p a_int_n a_int_p r_cm_n r_cm_p r_int_n r_int_p rst_n rst_p outsw_n outsw_p ga0 ga1
+ ga2 ga3 ga4 ga5 gb0 gb1 gb2 gb3 gb4 gb5 t0_n t0_p t1_n t1_p t2_n t2_p t3_n t3_p t4_n t4_p t5_n
+ t5_p comparator_clock drivers

* LOADS
* Every switch gate is a w=4 TG half with its channel at mid-rail, plus 10 fF of wire. The
* steering gates are pfet w=1 l=0.5 with 20 fF of wire.
vchannel channel 0 0.9
xload_v_base_n channel v_base_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_v_base_n v_base_n 0 10f
xload_v_base_p channel v_base_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_v_base_p v_base_p 0 10f
xload_v_ea_n channel v_ea_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_v_ea_n v_ea_n 0 10f
xload_v_ea_p channel v_ea_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_v_ea_p v_ea_p 0 10f
xload_v_eb_n channel v_eb_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_v_eb_n v_eb_n 0 10f
xload_v_eb_p channel v_eb_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_v_eb_p v_eb_p 0 10f
xload_a_ea_n channel a_ea_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_a_ea_n a_ea_n 0 10f
xload_a_ea_p channel a_ea_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_a_ea_p a_ea_p 0 10f
xload_a_eb_n channel a_eb_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_a_eb_n a_eb_n 0 10f
xload_a_eb_p channel a_eb_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_a_eb_p a_eb_p 0 10f
xload_r_ref_n channel r_ref_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_r_ref_n r_ref_n 0 10f
xload_r_ref_p channel r_ref_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_r_ref_p r_ref_p 0 10f
xload_r_refn_n channel r_refn_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_r_refn_n r_refn_n 0 10f
xload_r_refn_p channel r_refn_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_r_refn_p r_refn_p 0 10f
xload_v_cm_n channel v_cm_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_v_cm_n v_cm_n 0 10f
xload_v_cm_p channel v_cm_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_v_cm_p v_cm_p 0 10f
xload_v_int_n channel v_int_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_v_int_n v_int_n 0 10f
xload_v_int_p channel v_int_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_v_int_p v_int_p 0 10f
xload_a_cm_n channel a_cm_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_a_cm_n a_cm_n 0 10f
xload_a_cm_p channel a_cm_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_a_cm_p a_cm_p 0 10f
xload_a_int_n channel a_int_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_a_int_n a_int_n 0 10f
xload_a_int_p channel a_int_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_a_int_p a_int_p 0 10f
xload_r_cm_n channel r_cm_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_r_cm_n r_cm_n 0 10f
xload_r_cm_p channel r_cm_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_r_cm_p r_cm_p 0 10f
xload_r_int_n channel r_int_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_r_int_n r_int_n 0 10f
xload_r_int_p channel r_int_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_r_int_p r_int_p 0 10f
xload_rst_n channel rst_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_rst_n rst_n 0 10f
xload_rst_p channel rst_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_rst_p rst_p 0 10f
xload_outsw_n channel outsw_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_outsw_n outsw_n 0 10f
xload_outsw_p channel outsw_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_outsw_p outsw_p 0 10f
xload_ga0 channel ga0 channel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_ga0 ga0 0 20f
xload_ga1 channel ga1 channel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_ga1 ga1 0 20f
xload_ga2 channel ga2 channel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_ga2 ga2 0 20f
xload_ga3 channel ga3 channel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_ga3 ga3 0 20f
xload_ga4 channel ga4 channel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_ga4 ga4 0 20f
xload_ga5 channel ga5 channel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_ga5 ga5 0 20f
xload_gb0 channel gb0 channel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_gb0 gb0 0 20f
xload_gb1 channel gb1 channel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_gb1 gb1 0 20f
xload_gb2 channel gb2 channel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_gb2 gb2 0 20f
xload_gb3 channel gb3 channel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_gb3 gb3 0 20f
xload_gb4 channel gb4 channel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_gb4 gb4 0 20f
xload_gb5 channel gb5 channel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_gb5 gb5 0 20f
xload_t0_n channel t0_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_t0_n t0_n 0 10f
xload_t0_p channel t0_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_t0_p t0_p 0 10f
xload_t1_n channel t1_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_t1_n t1_n 0 10f
xload_t1_p channel t1_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_t1_p t1_p 0 10f
xload_t2_n channel t2_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_t2_n t2_n 0 10f
xload_t2_p channel t2_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_t2_p t2_p 0 10f
xload_t3_n channel t3_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_t3_n t3_n 0 10f
xload_t3_p channel t3_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_t3_p t3_p 0 10f
xload_t4_n channel t4_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_t4_n t4_n 0 10f
xload_t4_p channel t4_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_t4_p t4_p 0 10f
xload_t5_n channel t5_n channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_t5_n t5_n 0 10f
xload_t5_p channel t5_p channel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_t5_p t5_p 0 10f
* The comparator's clock: its tail and four precharge gates
xload_clock_n 0 comparator_clock 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_clock_p vdd comparator_clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cwire_clock comparator_clock 0 10f

* EXPECTED LEVELS
* Each source below is 1 when the switch must be on, from the levels at the driver's pins.
bexpect_v_base expect_v_base 0 v = (((v(v1_base) > half) && (v(ph1) > half)) || ((v(v2_base) > half) && (v(ph2) > half))) ? 1 : 0
bexpect_v_ea expect_v_ea 0 v = (((v(v1_ea) > half) && (v(ph1) > half)) || ((v(v2_ea) > half) && (v(ph2) > half))) ? 1 : 0
bexpect_v_eb expect_v_eb 0 v = (((v(v1_eb) > half) && (v(ph1) > half)) || ((v(v2_eb) > half) && (v(ph2) > half))) ? 1 : 0
bexpect_a_ea expect_a_ea 0 v = (((v(a1_ea) > half) && (v(ph1) > half)) || ((v(a2_ea) > half) && (v(ph2) > half))) ? 1 : 0
bexpect_a_eb expect_a_eb 0 v = (((v(a1_eb) > half) && (v(ph1) > half)) || ((v(a2_eb) > half) && (v(ph2) > half))) ? 1 : 0
bexpect_r_ref expect_r_ref 0 v = (((v(r1_ref) > half) && (v(ph1) > half)) || ((v(r2_ref) > half) && (v(ph2) > half))) ? 1 : 0
bexpect_r_refn expect_r_refn 0 v = (((v(r1_refn) > half) && (v(ph1) > half)) || ((v(r2_refn) > half) && (v(ph2) > half))) ? 1 : 0
bexpect_v_cm expect_v_cm 0 v = ((v(ph1e) > half) || !(v(use_v) > half)) ? 1 : 0
bexpect_v_int expect_v_int 0 v = ((v(use_v) > half) && (v(ph2e) > half)) ? 1 : 0
bexpect_a_cm expect_a_cm 0 v = ((v(ph1e) > half) || !(v(use_a) > half)) ? 1 : 0
bexpect_a_int expect_a_int 0 v = ((v(use_a) > half) && (v(ph2e) > half)) ? 1 : 0
bexpect_r_cm expect_r_cm 0 v = ((v(ph1e) > half) || !(v(use_r) > half)) ? 1 : 0
bexpect_r_int expect_r_int 0 v = ((v(use_r) > half) && (v(ph2e) > half)) ? 1 : 0
bexpect_rst expect_rst 0 v = (v(reset) > half) ? 1 : 0
bexpect_outsw expect_outsw 0 v = !(v(reset) > half) ? 1 : 0
bexpect_t0 expect_t0 0 v = (v(trim0) > half) ? 1 : 0
bexpect_t1 expect_t1 0 v = (v(trim1) > half) ? 1 : 0
bexpect_t2 expect_t2 0 v = (v(trim2) > half) ? 1 : 0
bexpect_t3 expect_t3 0 v = (v(trim3) > half) ? 1 : 0
bexpect_t4 expect_t4 0 v = (v(trim4) > half) ? 1 : 0
bexpect_t5 expect_t5 0 v = (v(trim5) > half) ? 1 : 0

* WRONG LEVELS AT THIS INSTANT
bwrong0 wrong0 0 v = (v(expect_v_base) > 0.5 ? (v(v_base_n) < high) + (v(v_base_p) > low) : (v(v_base_n) > low) + (v(v_base_p) < high))
+ + (v(expect_v_ea) > 0.5 ? (v(v_ea_n) < high) + (v(v_ea_p) > low) : (v(v_ea_n) > low) + (v(v_ea_p) < high))
+ + (v(expect_v_eb) > 0.5 ? (v(v_eb_n) < high) + (v(v_eb_p) > low) : (v(v_eb_n) > low) + (v(v_eb_p) < high))
+ + (v(expect_a_ea) > 0.5 ? (v(a_ea_n) < high) + (v(a_ea_p) > low) : (v(a_ea_n) > low) + (v(a_ea_p) < high))
bwrong1 wrong1 0 v = (v(expect_a_eb) > 0.5 ? (v(a_eb_n) < high) + (v(a_eb_p) > low) : (v(a_eb_n) > low) + (v(a_eb_p) < high))
+ + (v(expect_r_ref) > 0.5 ? (v(r_ref_n) < high) + (v(r_ref_p) > low) : (v(r_ref_n) > low) + (v(r_ref_p) < high))
+ + (v(expect_r_refn) > 0.5 ? (v(r_refn_n) < high) + (v(r_refn_p) > low) : (v(r_refn_n) > low) + (v(r_refn_p) < high))
+ + (v(expect_v_cm) > 0.5 ? (v(v_cm_n) < high) + (v(v_cm_p) > low) : (v(v_cm_n) > low) + (v(v_cm_p) < high))
bwrong2 wrong2 0 v = (v(expect_v_int) > 0.5 ? (v(v_int_n) < high) + (v(v_int_p) > low) : (v(v_int_n) > low) + (v(v_int_p) < high))
+ + (v(expect_a_cm) > 0.5 ? (v(a_cm_n) < high) + (v(a_cm_p) > low) : (v(a_cm_n) > low) + (v(a_cm_p) < high))
+ + (v(expect_a_int) > 0.5 ? (v(a_int_n) < high) + (v(a_int_p) > low) : (v(a_int_n) > low) + (v(a_int_p) < high))
+ + (v(expect_r_cm) > 0.5 ? (v(r_cm_n) < high) + (v(r_cm_p) > low) : (v(r_cm_n) > low) + (v(r_cm_p) < high))
bwrong3 wrong3 0 v = (v(expect_r_int) > 0.5 ? (v(r_int_n) < high) + (v(r_int_p) > low) : (v(r_int_n) > low) + (v(r_int_p) < high))
+ + (v(expect_rst) > 0.5 ? (v(rst_n) < high) + (v(rst_p) > low) : (v(rst_n) > low) + (v(rst_p) < high))
+ + (v(expect_outsw) > 0.5 ? (v(outsw_n) < high) + (v(outsw_p) > low) : (v(outsw_n) > low) + (v(outsw_p) < high))
+ + (v(expect_t0) > 0.5 ? (v(t0_n) < high) + (v(t0_p) > low) : (v(t0_n) > low) + (v(t0_p) < high))
bwrong4 wrong4 0 v = (v(expect_t1) > 0.5 ? (v(t1_n) < high) + (v(t1_p) > low) : (v(t1_n) > low) + (v(t1_p) < high))
+ + (v(expect_t2) > 0.5 ? (v(t2_n) < high) + (v(t2_p) > low) : (v(t2_n) > low) + (v(t2_p) < high))
+ + (v(expect_t3) > 0.5 ? (v(t3_n) < high) + (v(t3_p) > low) : (v(t3_n) > low) + (v(t3_p) < high))
+ + (v(expect_t4) > 0.5 ? (v(t4_n) < high) + (v(t4_p) > low) : (v(t4_n) > low) + (v(t4_p) < high))
bwrong5 wrong5 0 v = (v(expect_t5) > 0.5 ? (v(t5_n) < high) + (v(t5_p) > low) : (v(t5_n) > low) + (v(t5_p) < high))
+ + ((v(dem_a0) > half) ? (v(ga0) > low) + (v(gb0) < high) : (v(ga0) < high) + (v(gb0) > low))
+ + ((v(dem_a1) > half) ? (v(ga1) > low) + (v(gb1) < high) : (v(ga1) < high) + (v(gb1) > low))
+ + ((v(dem_a2) > half) ? (v(ga2) > low) + (v(gb2) < high) : (v(ga2) < high) + (v(gb2) > low))
bwrong6 wrong6 0 v = ((v(dem_a3) > half) ? (v(ga3) > low) + (v(gb3) < high) : (v(ga3) < high) + (v(gb3) > low))
+ + ((v(dem_a4) > half) ? (v(ga4) > low) + (v(gb4) < high) : (v(ga4) < high) + (v(gb4) > low))
+ + ((v(dem_a5) > half) ? (v(ga5) > low) + (v(gb5) < high) : (v(ga5) < high) + (v(gb5) > low))
bwrong wrong 0 v = v(wrong0) + v(wrong1) + v(wrong2) + v(wrong3) + v(wrong4) + v(wrong5) + v(wrong6)

.csparam supply_level={vdd}

.control
save v(wrong) v(ph1) v(ph2) v(ph2e) v(v_base_n) v(v_base_p) v(v_int_n) v(v_int_p) v(a_int_n) v(r_int_n) v(comparator_clock)
tran 0.1n 8.2u
let errors = 0
let checks = 0
foreach t 1.45u 1.95u 2.45u 2.95u 3.45u 3.95u 4.45u 4.95u 5.45u 5.95u 6.45u 6.95u 7.45u 7.95u
  let count = -1
  meas tran count find v(wrong) at=$t
  if count < 0
    echo meas_failed = 1
  end
  let errors = errors + count
  let checks = checks + 1
end
let half = supply_level/2
let edge = -1
let baserise = -1
let basefall = -1
let strobe = -1
let intrise = -1
let intfall = -1
meas tran edge when v(ph2)=half rise=1 from=4.6u to=5u
meas tran baserise when v(v_base_n)=half rise=1 from=4.6u to=5u
meas tran basefall when v(v_base_p)=half fall=1 from=4.6u to=5u
meas tran strobe when v(ph2e)=half rise=1 from=6.6u to=7u
meas tran intrise when v(v_int_n)=half rise=1 from=6.6u to=7u
meas tran intfall when v(v_int_p)=half fall=1 from=6.6u to=7u
if (edge < 0) | (baserise < 0) | (basefall < 0) | (strobe < 0) | (intrise < 0) | (intfall < 0)
  echo meas_failed = 1
end
let delay = max(max(baserise, basefall) - edge, max(intrise, intfall) - strobe) * 1e9

* COMPARATOR STROBE AGAINST THE TOP PLATES AND PH1
* Phase 2 ends with C_A and C_R in use near 6.2 us and with C_V alone near 7.2 us.
let afall = -1
let rfall = -1
let strobe1 = -1
let vfall = -1
let strobe2 = -1
let ph1rise = -1
meas tran afall when v(a_int_n)=half fall=1 from=6.1u to=6.4u
meas tran rfall when v(r_int_n)=half fall=1 from=6.1u to=6.4u
meas tran strobe1 when v(comparator_clock)=half rise=1 from=6.1u to=6.4u
meas tran vfall when v(v_int_n)=half fall=1 from=7.1u to=7.4u
meas tran strobe2 when v(comparator_clock)=half rise=1 from=7.1u to=7.4u
meas tran ph1rise when v(ph1)=half rise=1 from=7.1u to=7.4u
if (afall < 0) | (rfall < 0) | (strobe1 < 0) | (vfall < 0) | (strobe2 < 0) | (ph1rise < 0)
  echo meas_failed = 1
end
let after = min(strobe1 - max(afall, rfall), strobe2 - vfall) * 1e9
let toph1 = (ph1rise - strobe2) * 1e9
echo "errors = $&errors"
echo "checks = $&checks"
echo "delay_ns = $&delay"
echo "strobe_after_plates_ns = $&after"
echo "strobe_to_ph1_ns = $&toph1"
.endc
.end
