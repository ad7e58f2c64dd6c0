.subckt ilotrim_analog VDD VSS VHEAT HEATN HEAT_EN VREF VREFN CLK
+ V1_BASE V1_EA V1_EB V2_BASE V2_EA V2_EB A1_EA A1_EB A2_EA A2_EB R1_REF R1_REFN R2_REF R2_REFN
+ USE_V USE_A USE_R RESET DEM_A0 DEM_A1 DEM_A2 DEM_A3 DEM_A4 DEM_A5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ PH1 COMPARATOR

* BIAS AND FRONT END
xbias VDD VSS PBIAS PCASC NBIAS VCM VMID bias
xcore VDD VSS PBIAS PCASC GA0 GA1 GA2 GA3 GA4 GA5 GB0 GB1 GB2 GB3 GB4 GB5 EA EB BASE core
* The base tap is the sampling reference for VBE; it meets VSS at the array's own tie.
rbase BASE VSS sky130_fd_pr__res_generic_m1 w=2 l=20  $ estimated 20 um of met1 to the substrate tie

* MODULATOR
xsampler VDD VSS EA EB BASE VREF VREFN VCM VMID INTN OUT
+ V_BASE_N V_BASE_P V_EA_N V_EA_P V_EB_N V_EB_P A_EA_N A_EA_P A_EB_N A_EB_P R_REF_N R_REF_P R_REFN_N R_REFN_P
+ V_CM_N V_CM_P V_INT_N V_INT_P A_CM_N A_CM_P A_INT_N A_INT_P R_CM_N R_CM_P R_INT_N R_INT_P RST_N RST_P OUTSW_N OUTSW_P
+ T0_N T0_P T1_N T1_P T2_N T2_P T3_N T3_P T4_N T4_P T5_N T5_P sampler
xota VDD VSS VCM INTN OUT NBIAS ota
xcomparator VDD VSS OUT VMID STROBE COMPARATOR COMPARATORB comparator

* CLOCKING AND SWITCH DRIVERS
xphases VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB phases
xdrivers VDD VSS PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+ V1_BASE V1_EA V1_EB V2_BASE V2_EA V2_EB A1_EA A1_EB A2_EA A2_EB R1_REF R1_REFN R2_REF R2_REFN
+ USE_V USE_A USE_R RESET DEM_A0 DEM_A1 DEM_A2 DEM_A3 DEM_A4 DEM_A5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ V_BASE_N V_BASE_P V_EA_N V_EA_P V_EB_N V_EB_P A_EA_N A_EA_P A_EB_N A_EB_P R_REF_N R_REF_P R_REFN_N R_REFN_P
+ V_CM_N V_CM_P V_INT_N V_INT_P A_CM_N A_CM_P A_INT_N A_INT_P R_CM_N R_CM_P R_INT_N R_INT_P RST_N RST_P OUTSW_N OUTSW_P
+ GA0 GA1 GA2 GA3 GA4 GA5 GB0 GB1 GB2 GB3 GB4 GB5
+ T0_N T0_P T1_N T1_P T2_N T2_P T3_N T3_P T4_N T4_P T5_N T5_P STROBE drivers

* HEATER
xheater VHEAT HEATN HEAT_EN VSS heater
.ends
