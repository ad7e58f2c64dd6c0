.subckt sampler VDD VSS EA EB BASE VREF VREFN VCM VMID INTN OUT V_BASE_N V_BASE_P V_EA_N V_EA_P V_EB_N V_EB_P A_EA_N A_EA_P A_EB_N A_EB_P R_REF_N R_REF_P R_REFN_N R_REFN_P V_CM_N V_CM_P V_INT_N V_INT_P A_CM_N A_CM_P A_INT_N A_INT_P R_CM_N R_CM_P R_INT_N R_INT_P RST_N RST_P OUTSW_N OUTSW_P T0_N T0_P T1_N T1_P T2_N T2_P T3_N T3_P T4_N T4_P T5_N T5_P
* UNIT CAPACITOR
* Every capacitor whose ratio sets alpha is made of one 2.8 um MIM square (17.4 fF at tt), so the kit's
* edge term scales them all alike. C_V of 6 units is 104 fF, as the single square before it was, so the
* integrator's feedback factors and the VBE packet's settling hold. C_V of 19 units with strings of three
* was the other choice, and its steps of 1/3 unit lie 2.5 % off the 0.342 units a code that the trim
* logic assumes.

* C_V, 6 UNITS
xcv0 TV PV sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcv1 TV PV sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcv2 TV PV sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcv3 TV PV sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcv4 TV PV sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcv5 TV PV sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xnvb PV V_BASE_N BASE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpvb PV V_BASE_P BASE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnvea PV V_EA_N EA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpvea PV V_EA_P EA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnveb PV V_EB_N EB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpveb PV V_EB_P EB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnvcm TV V_CM_N VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ top plates stay near VCM, so NMOS alone
xnvint TV V_INT_N INTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C_A, 81 UNITS PLUS 17 BEHIND THE BRIDGE
* alpha(code) = (768 + code) alpha(32)/800 needs 82.944 units at code 0 and 0.108 units a code. The
* bridge passes 0.108 of every unit behind it, so C_A is 81 units straight onto TA and 18 driven units
* behind the bridge. Drawn, the plate wiring adds about 0.1 units to the fixed part, so one driven unit
* less puts the extracted alpha(32) back on 14.4.
xca0 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca1 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca2 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca3 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca4 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca5 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca6 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca7 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca8 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca9 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca10 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca11 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca12 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca13 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca14 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca15 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca16 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca17 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca18 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca19 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca20 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca21 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca22 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca23 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca24 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca25 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca26 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca27 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca28 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca29 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca30 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca31 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca32 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca33 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca34 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca35 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca36 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca37 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca38 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca39 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca40 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca41 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca42 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca43 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca44 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca45 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca46 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca47 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca48 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca49 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca50 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca51 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca52 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca53 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca54 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca55 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca56 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca57 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca58 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca59 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca60 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca61 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca62 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca63 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca64 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca65 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca66 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca67 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca68 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca69 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca70 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca71 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca72 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca73 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca74 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca75 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca76 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca77 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca78 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca79 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xca80 TA PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd0 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd1 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd2 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd3 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd4 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd5 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd6 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd7 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd8 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd9 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd10 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd11 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd12 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd13 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd14 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd15 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcd16 X PA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xnaea PA A_EA_N EA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ C_A settles through the 26 kohm emitter; Ron well under 5 kohm at the slow corner
xpaea PA A_EA_P EA VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnaeb PA A_EB_N EB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpaeb PA A_EB_P EB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnacm TA A_CM_N VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnaint TA A_INT_N INTN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BRIDGE AND SHUNT
* X carries 12 bridge, 17 driven, 63 bank and 16 shunt units, and its wiring adds about 3 units more to
* ground. Half the bridge has its top plate on TA and half on X, so each half is drawn in the rows of its
* own top plate, where its bottom plate reaches the other net's spine in a few micrometres. Reset sets X
* to VCM.
xcb0 TA X sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcb1 TA X sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcb2 TA X sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcb3 TA X sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcb4 TA X sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcb5 TA X sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcb6 X TA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcb7 X TA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcb8 X TA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcb9 X TA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcb10 X TA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcb11 X TA sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs0 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs1 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs2 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs3 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs4 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs5 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs6 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs7 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs8 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs9 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs10 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs11 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs12 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs13 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs14 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs15 X VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xnx X RST_N VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TRIM BANK, 63 UNITS BEHIND THE BRIDGE
* Bit k is 2^k units, so every step is one unit through the bridge at every corner.
xck0_0 X K0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck1_0 X K1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck1_1 X K1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck2_0 X K2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck2_1 X K2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck2_2 X K2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck2_3 X K2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck3_0 X K3 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck3_1 X K3 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck3_2 X K3 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck3_3 X K3 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck3_4 X K3 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck3_5 X K3 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck3_6 X K3 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck3_7 X K3 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_0 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_1 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_2 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_3 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_4 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_5 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_6 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_7 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_8 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_9 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_10 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_11 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_12 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_13 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_14 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck4_15 X K4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_0 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_1 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_2 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_3 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_4 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_5 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_6 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_7 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_8 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_9 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_10 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_11 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_12 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_13 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_14 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_15 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_16 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_17 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_18 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_19 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_20 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_21 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_22 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_23 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_24 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_25 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_26 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_27 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_28 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_29 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_30 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xck5_31 X K5 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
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

* C_R, 6 UNITS
xcr0 TR PR sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcr1 TR PR sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcr2 TR PR sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcr3 TR PR sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcr4 TR PR sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcr5 TR PR sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xnrref PR R_REF_N VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprref PR R_REF_P VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrrefn PR R_REFN_N VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprrefn PR R_REFN_P VREFN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrcm TR R_CM_N VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrint TR R_INT_N INTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD CAPACITOR
* Between the phases no sampling capacitor is on the summing node. Two 1 pF squares hold the feedback factor
* near 0.3 there and 0.2 in phase 2, so the OTA loop keeps more than 55 degrees of phase margin in every
* state. With 1 pF the hold state had 45 degrees at slow and fast.
xchold0 INTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3607 l=22.3607
xchold1 INTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3607 l=22.3607

* INTEGRATOR CAPACITOR AND RESET
* Reset puts the OTA in unity gain and the output plate of C_int at VMID, so the integrator restarts at VMID with the OTA offset stored.
xcint INTN CI sky130_fd_pr__cap_mim_m3_1 w=22.3607 l=22.3607  $ 1 pF, 65 mV steps for a VBE packet
xnrst OUT RST_N INTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrmid CI RST_N VMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprmid CI RST_P VMID VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout CI OUTSW_N OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ inside the loop: keep its zero far above the unity-gain frequency
xpout CI OUTSW_P OUT VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
