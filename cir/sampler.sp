.subckt sampler VDD VSS EA EB BASE VREF VREFN VCM VMID INTN OUT V_BASE_N V_BASE_P V_EA_N V_EA_P V_EB_N V_EB_P A_EA_N A_EA_P A_EB_N A_EB_P R_REF_N R_REF_P R_REFN_N R_REFN_P V_CM_N V_CM_P V_INT_N V_INT_P A_CM_N A_CM_P A_INT_N A_INT_P R_CM_N R_CM_P R_INT_N R_INT_P RST_N RST_P OUTSW_N OUTSW_P T0_N T0_P T1_N T1_P T2_N T2_P T3_N T3_P T4_N T4_P T5_N T5_P
* C_V
xcv TV PV sky130_fd_pr__cap_mim_m3_1 w=7.0711 l=7.0711  $ C_u = 100 fF, the unit of every ratio
xnvb PV V_BASE_N BASE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small: C_V is 100 fF
xpvb PV V_BASE_P BASE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnvea PV V_EA_N EA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpvea PV V_EA_P EA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnveb PV V_EB_N EB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpveb PV V_EB_P EB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnvcm TV V_CM_N VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ top plates stay near VCM, so NMOS alone
xnvint TV V_INT_N INTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C_A, 13.824 C_u PLUS THE TRIM BANK
* The kit's MIM model widens every side by a fixed edge that moves with the capacitor corner, and the
* bank's small squares carry far more of it than the unit. The two large squares carry less, sized so that
* the fixed part and bit 5 together have the unit's edge share, which holds C_A(32)/C_V at both corners.
xca0 TA PA sky130_fd_pr__cap_mim_m3_1 w=7.0711 l=7.0711
xca1 TA PA sky130_fd_pr__cap_mim_m3_1 w=7.0711 l=7.0711
xca2 TA PA sky130_fd_pr__cap_mim_m3_1 w=7.0711 l=7.0711
xca3 TA PA sky130_fd_pr__cap_mim_m3_1 w=7.0711 l=7.0711
xca4 TA PA sky130_fd_pr__cap_mim_m3_1 w=7.0711 l=7.0711
xca5 TA PA sky130_fd_pr__cap_mim_m3_1 w=7.0711 l=7.0711
xca6 TA PA sky130_fd_pr__cap_mim_m3_1 w=7.0711 l=7.0711
xca7 TA PA sky130_fd_pr__cap_mim_m3_1 w=7.0711 l=7.0711
xca8 TA PA sky130_fd_pr__cap_mim_m3_1 w=14.0353 l=14.0353  $ 3.859 C_u
xca9 TA PA sky130_fd_pr__cap_mim_m3_1 w=9.9725 l=9.9725  $ 1.965 C_u
xnaea PA A_EA_N EA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ C_A settles through the 26 kohm emitter; Ron well under 5 kohm at the slow corner
xpaea PA A_EA_P EA VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnaeb PA A_EB_N EB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpaeb PA A_EB_P EB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnacm TA A_CM_N VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnaint TA A_INT_N INTN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM BANK
* Bit k adds 0.018 C_u * 2^k. Every bit is built from the same square of two steps (3.75 fF at tt), so the
* steps stay equal when the edge moves. Bit 0 is two of them in series, grown slightly for the
* switch capacitance on their middle node, which reset clears.
xct0a TA M0 sky130_fd_pr__cap_mim_m3_1 w=1.2543 l=1.2543
xct0b M0 K0 sky130_fd_pr__cap_mim_m3_1 w=1.2543 l=1.2543
xct1_0 TA K1 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct2_0 TA K2 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct2_1 TA K2 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct3_0 TA K3 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct3_1 TA K3 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct3_2 TA K3 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct3_3 TA K3 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct4_0 TA K4 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct4_1 TA K4 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct4_2 TA K4 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct4_3 TA K4 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct4_4 TA K4 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct4_5 TA K4 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct4_6 TA K4 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct4_7 TA K4 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_0 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_1 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_2 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_3 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_4 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_5 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_6 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_7 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_8 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_9 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_10 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_11 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_12 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_13 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_14 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xct5_15 TA K5 sky130_fd_pr__cap_mim_m3_1 w=1.2201 l=1.2201
xnm0 M0 RST_N VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeps the series node defined
xnt0 K0 T0_N PA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt0 K0 T0_P PA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnk0 K0 T0_P VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnt1 K1 T1_N PA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt1 K1 T1_P PA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnk1 K1 T1_P VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnt2 K2 T2_N PA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt2 K2 T2_P PA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnk2 K2 T2_P VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnt3 K3 T3_N PA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt3 K3 T3_P PA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnk3 K3 T3_P VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnt4 K4 T4_N PA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt4 K4 T4_P PA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnk4 K4 T4_P VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnt5 K5 T5_N PA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt5 K5 T5_P PA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnk5 K5 T5_P VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* C_R
xcr TR PR sky130_fd_pr__cap_mim_m3_1 w=7.0711 l=7.0711
xnrref PR R_REF_N VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprref PR R_REF_P VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrrefn PR R_REFN_N VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprrefn PR R_REFN_P VREFN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrcm TR R_CM_N VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrint TR R_INT_N INTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD CAPACITOR
* In phase 1 no sampling capacitor is on the summing node, and with C_int alone the OTA runs at a feedback
* factor near one and rang for the whole phase. 1 pF holds the factor near 0.5 there and 0.27 in phase 2.
xchold INTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3607 l=22.3607

* INTEGRATOR CAPACITOR AND RESET
* Reset puts the OTA in unity gain and the output plate of C_int at VMID, so the integrator restarts at VMID with the OTA offset stored.
xcint INTN CI sky130_fd_pr__cap_mim_m3_1 w=22.3607 l=22.3607  $ 1 pF, 65 mV steps for a VBE packet
xnrst OUT RST_N INTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrmid CI RST_N VMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprmid CI RST_P VMID VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout CI OUTSW_N OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ inside the loop: keep its zero far above the unity-gain frequency
xpout CI OUTSW_P OUT VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
cw0 INTN VSS 40f  $ estimated summing-node routing to four top plates
cw1 PA VSS 20f  $ estimated met2 from the emitter switches
cw2 OUT VSS 20f  $ estimated met2 to the comparator
.ends
