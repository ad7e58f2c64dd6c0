.subckt core VDD VSS PBIAS PCASC TOA0 TOA1 TOA2 TOA3 TOA4 TOA5 TOB0 TOB1 TOB2 TOB3 TOB4 TOB5 EA EB BASE
* UNIT SOURCES
* Each unit is its own instance so that it draws its own mismatch; DEM averages them over twelve states.
xu0 D0 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for 1 uA at moderate inversion, same unit as the bias mirror
xu1 D1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2 D2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3 D3 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4 D4 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5 D5 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODES
xc0 S0 PCASC D0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ raises the unit's output resistance so DEM switching moves no current
xc1 S1 PCASC D1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 S2 PCASC D2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3 S3 PCASC D3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4 S4 PCASC D4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5 S5 PCASC D5 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEM STEERING SWITCHES
* Small drains keep the off-switch junction leakage into the emitters low at 110 C. The emitter voltage is
* all the gate drive there is, so the switches are low-Vt and each unit's pair sits in a well on its own
* node S: with the body at VDD they were barely on at ss, 1.62 V.
xsa0 EA TOA0 S0 S0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb0 EB TOB0 S0 S0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa1 EA TOA1 S1 S1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1 EB TOB1 S1 S1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa2 EA TOA2 S2 S2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 EB TOB2 S2 S2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa3 EA TOA3 S3 S3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb3 EB TOB3 S3 S3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa4 EA TOA4 S4 S4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb4 EB TOB4 S4 S4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa5 EA TOA5 S5 S5 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb5 EB TOB5 S5 S5 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PNP A
* Six W3p40L3p40 in parallel set the current density for the alpha the trim bank is centred on.
xqa0 VSS BASE EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa1 VSS BASE EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa2 VSS BASE EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa3 VSS BASE EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa4 VSS BASE EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa5 VSS BASE EA sky130_fd_pr__pnp_05v5_W3p40L3p40

* PNP B
xqb0 VSS BASE EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1 VSS BASE EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2 VSS BASE EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb3 VSS BASE EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb4 VSS BASE EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5 VSS BASE EB sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
