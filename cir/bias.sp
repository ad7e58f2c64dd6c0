.subckt bias_amp VDD VSS INP INN OUT NBIAS
* INPUT STAGE
xtail TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1 MIRROR INN TAIL VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ weak inversion leaves 0.18 V across the tail at 0 C ss
xin2 STAGE1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xload1 MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide so the mirror drops under 1.05 V at 1.62 V
xload2 STAGE1 MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* OUTPUT STAGE
xdrive OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ twice the load, matches the 1 uA sink
xsink OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPENSATION
xnull STAGE1 ZERO VSS sky130_fd_pr__res_high_po_0p35 l=80  $ above 1/gm of the output stage, moves the Miller zero into the left half plane
xcomp ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ 3 pF keeps the loop crossover well below the PBIAS pole
.ends

.subckt bias_core VDD VSS PBIAS PCASC NBIAS VCM VMID VE1 VE8
* PTAT CORE
xunit1 VDD PBIAS SRC1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc1 SRC1 PCASC VE1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1 VSS VSS VE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xunit8 VDD PBIAS SRC8 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc8 SRC8 PCASC VE8 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptat VE8 VQ8 VSS sky130_fd_pr__res_high_po_0p35 l=53.8  $ delta-VBE over 54 k sets I_u = 1.0 uA at 27 C
xq8a VSS VSS VQ8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8b VSS VSS VQ8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8c VSS VSS VQ8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8d VSS VSS VQ8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8e VSS VSS VQ8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8f VSS VSS VQ8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8g VSS VSS VQ8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8h VSS VSS VQ8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* NMOS BIAS AND VMID REFERENCE
xunit3 VDD PBIAS SRC3 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc3 SRC3 PCASC MIDREF VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmidres MIDREF NBIAS VSS sky130_fd_pr__res_high_po_0p35 l=220  $ VMID sits 0.22 V above NBIAS, whose VGS hardly moves with temperature at this density
xdiode NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE GATE
* The diode is the cascode's own low-Vt device made 16 times weaker, so the unit's drain sits at the
* difference of their VSG. That difference grows with the overdrive, as the unit's vdsat does, and
* leaves the unit 0.16 to 0.21 V above its edge at ss and 1.62 V from 0 to 110 C.
xcbias PCASC PCASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.25 l=20 ad=0.36 as=0.36 pd=3.08 ps=3.08
xcsink PCASC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCM
xunit5 VDD PBIAS SRC5 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc5 SRC5 PCASC CMREF VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmres CMREF VQ5 VSS sky130_fd_pr__res_high_po_0p35 l=410  $ PTAT drop cancels the fall of VBE minus the follower VGS
xq5 VSS VSS VQ5 sky130_fd_pr__pnp_05v5_W3p40L3p40
* Every phase 1 the returning bottom plates kick VCM through the sampling capacitors on it (+15 mV after a
* dVBE packet, -10 to -16 mV after a VBE packet), and the top plates sample VCM at the end of phase 1.
* One unit of follower current left 1.8 mV of the kick there, a different amount after each packet, so
* the packet charge depended on the packet before it. Four units (1/gm near 10 k on 4 pF) with a held
* gate leave under 0.05 mV of difference (doc/runs/residue-trace.rst).
xcmfol0 VDD CMREF VCM VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ four of these at four units keep the one-unit VGS
xcmfol1 VDD CMREF VCM VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcmfol2 VDD CMREF VCM VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcmfol3 VDD CMREF VCM VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcmsink0 VCM NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmsink1 VCM NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmsink2 VCM NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmsink3 VCM NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmcap VCM VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pF against the sampling kicks
xcmrefcap CMREF VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pF holds the follower's gate, which the kicks reach through its Cgs

* VMID BUFFER
xmtail1 MTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail2 MTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1 MMIRROR MIDREF MTAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmin2 VMID VMID MTAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmload1 MMIRROR MMIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmload2 VMID MMIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmidcap VMID VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pF against the sampling kicks

* START-UP
xsupull SENSE NBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, nearly off once NBIAS is up
xsusense SENSE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three quarters of a unit, so the leg lets go below the final current however strong the pull-up
xsupb PBIAS SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsupc PCASC SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
cwpb PBIAS VSS 10f  $ gate bus across the core
cwpc PCASC VSS 10f
cwnb NBIAS VSS 5f
.ends

.subckt bias VDD VSS PBIAS PCASC NBIAS VCM VMID
* The op-amp is a subcircuit of its own so that the stability bench can open the loop at its output.
xamp VDD VSS VE8 VE1 PBIAS NBIAS bias_amp
xcore VDD VSS PBIAS PCASC NBIAS VCM VMID VE1 VE8 bias_core
.ends
