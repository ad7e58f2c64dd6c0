* GATES
.subckt drivers_inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

.subckt drivers_invx2 A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a w=4 TG gate and 10 fF of wire in about 0.3 ns
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt drivers_invx4 A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt drivers_nand3 A B C Y VDD VSS
xna Y A mid1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnb mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnc mid2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

.subckt drivers_nor2 A B Y VDD VSS
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends

* Y = not((A1 or A2) and (B1 or B2))
.subckt drivers_oai22 A1 A2 B1 B2 Y VDD VSS
xna1 Y A1 mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna2 Y A2 mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb1 mid B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb2 mid B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa1 pa A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpa2 Y A2 pa VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb1 pb B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb2 Y B2 pb VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends

* PLATE SWITCH
* The select arrives inverted from its input stage, so the OAI22 on complements gives the NMOS gate.
.subckt drivers_plate SEL1 SEL2 PH1B PH2B GN GP VDD VSS
xin1 SEL1 sel1b VDD VSS drivers_inv
xin2 SEL2 sel2b VDD VSS drivers_inv
xlogic sel1b PH1B sel2b PH2B GN VDD VSS drivers_oai22
xbar GN GP VDD VSS drivers_invx2
c1 GN VSS 2f  $ gate to its own inverter
.ends

* TOP PLATE SWITCHES
.subckt drivers_top USE PH1E PH2EB CMN CMP INTN INTP VDD VSS
xin USE useb VDD VSS drivers_inv
xcm PH1E useb CMP VDD VSS drivers_nor2
xcmbar CMP CMN VDD VSS drivers_invx2
xint useb PH2EB INTN VDD VSS drivers_nor2
xintbar INTN INTP VDD VSS drivers_invx2
.ends

* STEERING PAIR
* GB is GA through one more inverter, so on every DEM edge both gates sit at one level for that
* inverter's delay. On one of the two edges the unit source then has no path, for well under 1 ns.
.subckt drivers_steer DEM GA GB VDD VSS
xin DEM GA VDD VSS drivers_inv
xtrue GA GB VDD VSS drivers_inv
.ends

* STATIC SWITCH
.subckt drivers_static SEL GN GP VDD VSS
* Static trim bits: the input inverter drives the PMOS gate directly.
xin SEL GP VDD VSS drivers_inv
xn GP GN VDD VSS drivers_inv
.ends

.subckt drivers VDD VSS PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB V1_BASE V1_EA V1_EB V2_BASE V2_EA
+ V2_EB A1_EA A1_EB A2_EA A2_EB R1_REF R1_REFN R2_REF R2_REFN USE_V USE_A USE_R RESET DEM_A0 DEM_A1
+ DEM_A2 DEM_A3 DEM_A4 DEM_A5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 V_BASE_N V_BASE_P V_EA_N V_EA_P
+ V_EB_N V_EB_P A_EA_N A_EA_P A_EB_N A_EB_P R_REF_N R_REF_P R_REFN_N R_REFN_P V_CM_N V_CM_P V_INT_N
+ V_INT_P A_CM_N A_CM_P A_INT_N A_INT_P R_CM_N R_CM_P R_INT_N R_INT_P RST_N RST_P OUTSW_N OUTSW_P
+ GA0 GA1 GA2 GA3 GA4 GA5 GB0 GB1 GB2 GB3 GB4 GB5 T0_N T0_P T1_N T1_P T2_N T2_P T3_N T3_P T4_N T4_P
+ T5_N T5_P STROBE
* INPUT PLATES
xplate_v_base V1_BASE V2_BASE PH1B PH2B V_BASE_N V_BASE_P VDD VSS drivers_plate
xplate_v_ea V1_EA V2_EA PH1B PH2B V_EA_N V_EA_P VDD VSS drivers_plate
xplate_v_eb V1_EB V2_EB PH1B PH2B V_EB_N V_EB_P VDD VSS drivers_plate
xplate_a_ea A1_EA A2_EA PH1B PH2B A_EA_N A_EA_P VDD VSS drivers_plate
xplate_a_eb A1_EB A2_EB PH1B PH2B A_EB_N A_EB_P VDD VSS drivers_plate
xplate_r_ref R1_REF R2_REF PH1B PH2B R_REF_N R_REF_P VDD VSS drivers_plate
xplate_r_refn R1_REFN R2_REFN PH1B PH2B R_REFN_N R_REFN_P VDD VSS drivers_plate

* TOP PLATES
xtop_v USE_V PH1E PH2EB V_CM_N V_CM_P V_INT_N V_INT_P VDD VSS drivers_top
xtop_a USE_A PH1E PH2EB A_CM_N A_CM_P A_INT_N A_INT_P VDD VSS drivers_top
xtop_r USE_R PH1E PH2EB R_CM_N R_CM_P R_INT_N R_INT_P VDD VSS drivers_top

* COMPARATOR STROBE
* The strobe rises only after every top-plate gate to the summing node has fallen, so the comparator's
* kick reaches OUT once C_A, C_V and C_R have left that node. With no plate in use (no conversion
* running) the strobe stays high and the comparator holds its last decision.
xstrobe V_INT_P A_INT_P R_INT_P strobeb VDD VSS drivers_nand3
xstrobebuf strobeb STROBE VDD VSS drivers_invx4

* INTEGRATOR RESET
xresetin RESET resetb VDD VSS drivers_inv
xresettrue resetb resett VDD VSS drivers_inv
xrstn resetb RST_N VDD VSS drivers_invx2
xrstp resett RST_P VDD VSS drivers_invx2
xoutswn resett OUTSW_N VDD VSS drivers_invx2
xoutswp resetb OUTSW_P VDD VSS drivers_invx2

* DEM STEERING
xsteer0 DEM_A0 GA0 GB0 VDD VSS drivers_steer
xsteer1 DEM_A1 GA1 GB1 VDD VSS drivers_steer
xsteer2 DEM_A2 GA2 GB2 VDD VSS drivers_steer
xsteer3 DEM_A3 GA3 GB3 VDD VSS drivers_steer
xsteer4 DEM_A4 GA4 GB4 VDD VSS drivers_steer
xsteer5 DEM_A5 GA5 GB5 VDD VSS drivers_steer

* TRIM SWITCHES
xtrim0 TRIM0 T0_N T0_P VDD VSS drivers_static
xtrim1 TRIM1 T1_N T1_P VDD VSS drivers_static
xtrim2 TRIM2 T2_N T2_P VDD VSS drivers_static
xtrim3 TRIM3 T3_N T3_P VDD VSS drivers_static
xtrim4 TRIM4 T4_N T4_P VDD VSS drivers_static
xtrim5 TRIM5 T5_N T5_P VDD VSS drivers_static

* WIRE LOADS
c1 PH1B VSS 15f  $ phase rails along the row of seven plate drivers
c2 PH2B VSS 15f
c3 PH1E VSS 8f  $ phase rails to the three top-plate drivers
c4 PH2EB VSS 8f
c5 STROBE VSS 10f  $ strobe to the comparator
.ends
