* GATES
.subckt phases_inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt phases_invx4 A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 100 fF phase net in well under 1 ns
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt phases_nor2 A B Y VDD VSS
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends

* RC DELAY, NON-INVERTING
* The slow ramp reaches a long-channel inverter to keep its crowbar current small.
.subckt phases_delay A Y VDD VSS length=50 side=8.5
xdrive A ramp_in VDD VSS phases_inv
xres ramp_in ramp VSS sky130_fd_pr__res_high_po_0p35 l={length}
xcap ramp VSS sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xn sharp ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp sharp ramp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf1 sharp sharpb VDD VSS phases_inv
xbuf2 sharpb Y VDD VSS phases_inv
.ends

* OUTPUT PAIR
* The true output is one small inverter later than the complement.
.subckt phases_out A OUT OUTB VDD VSS
xbar A OUTB VDD VSS phases_invx4
xpre A Ab VDD VSS phases_inv
xtrue Ab OUT VDD VSS phases_invx4
.ends

.subckt phases VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
* CLOCK INPUT
xclkb CLK clkb VDD VSS phases_inv
xclkt clkb clkt VDD VSS phases_inv

* NON-OVERLAP LATCH
* Each side may start only after the far end of the other side's chain has fallen.
xnor1 clkb back2 early1 VDD VSS phases_nor2
xnor2 clkt back1 early2 VDD VSS phases_nor2

* EARLY TO MAIN PHASE
xlate1 early1 main1 VDD VSS phases_delay length=50 side=8.5  $ RC 7 ns gives 3 ns or more at the fast corner
xlate2 early2 main2 VDD VSS phases_delay length=50 side=8.5

* NON-OVERLAP GAP
xgap1 main1 back1 VDD VSS phases_delay length=110 side=12  $ RC 29 ns keeps the gap above 10 ns at the fast corner
xgap2 main2 back2 VDD VSS phases_delay length=110 side=12

* OUTPUT BUFFERS
xout1e early1 PH1E PH1EB VDD VSS phases_out
xout1 main1 PH1 PH1B VDD VSS phases_out
xout2e early2 PH2E PH2EB VDD VSS phases_out
xout2 main2 PH2 PH2B VDD VSS phases_out
.ends
