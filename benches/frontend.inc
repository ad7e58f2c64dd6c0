* FRONT END: BIAS, CORE AND THE SAMPLER'S EMITTER SWITCHES, DEM STATE FROM PARAMETER dem_state
* dem_state 0 to 11 follows the rotation; 12 steers every unit to PNP B.
.param dem_state = 0
.param vsupply = {vdd}
vdd VDD_PIN 0 {vsupply}
rvdd VDD_PIN VDD 1  $ supply pin and bond wire
xbias VDD 0 PBIAS PCASC NBIAS VCM VMID bias
xcore VDD 0 PBIAS PCASC GA0 GA1 GA2 GA3 GA4 GA5 GB0 GB1 GB2 GB3 GB4 GB5 EA EB BASE core
rbase BASE 0 sky130_fd_pr__res_generic_m1 w=2 l=20

* DEM GATES, THROUGH THE DRIVERS' OUTPUT RESISTANCE
vga0 GA0_DRV 0 {vsupply * (1 - (dem_state < 6 ? (dem_state == 0 ? 1 : 0) : (dem_state == 6 ? 0 : 1)) * (dem_state < 12 ? 1 : 0))}
rga0 GA0_DRV GA0 2k
vgb0 GB0_DRV 0 {vsupply * (dem_state < 6 ? (dem_state == 0 ? 1 : 0) : (dem_state == 6 ? 0 : 1)) * (dem_state < 12 ? 1 : 0)}
rgb0 GB0_DRV GB0 2k
vga1 GA1_DRV 0 {vsupply * (1 - (dem_state < 6 ? (dem_state == 1 ? 1 : 0) : (dem_state == 7 ? 0 : 1)) * (dem_state < 12 ? 1 : 0))}
rga1 GA1_DRV GA1 2k
vgb1 GB1_DRV 0 {vsupply * (dem_state < 6 ? (dem_state == 1 ? 1 : 0) : (dem_state == 7 ? 0 : 1)) * (dem_state < 12 ? 1 : 0)}
rgb1 GB1_DRV GB1 2k
vga2 GA2_DRV 0 {vsupply * (1 - (dem_state < 6 ? (dem_state == 2 ? 1 : 0) : (dem_state == 8 ? 0 : 1)) * (dem_state < 12 ? 1 : 0))}
rga2 GA2_DRV GA2 2k
vgb2 GB2_DRV 0 {vsupply * (dem_state < 6 ? (dem_state == 2 ? 1 : 0) : (dem_state == 8 ? 0 : 1)) * (dem_state < 12 ? 1 : 0)}
rgb2 GB2_DRV GB2 2k
vga3 GA3_DRV 0 {vsupply * (1 - (dem_state < 6 ? (dem_state == 3 ? 1 : 0) : (dem_state == 9 ? 0 : 1)) * (dem_state < 12 ? 1 : 0))}
rga3 GA3_DRV GA3 2k
vgb3 GB3_DRV 0 {vsupply * (dem_state < 6 ? (dem_state == 3 ? 1 : 0) : (dem_state == 9 ? 0 : 1)) * (dem_state < 12 ? 1 : 0)}
rgb3 GB3_DRV GB3 2k
vga4 GA4_DRV 0 {vsupply * (1 - (dem_state < 6 ? (dem_state == 4 ? 1 : 0) : (dem_state == 10 ? 0 : 1)) * (dem_state < 12 ? 1 : 0))}
rga4 GA4_DRV GA4 2k
vgb4 GB4_DRV 0 {vsupply * (dem_state < 6 ? (dem_state == 4 ? 1 : 0) : (dem_state == 10 ? 0 : 1)) * (dem_state < 12 ? 1 : 0)}
rgb4 GB4_DRV GB4 2k
vga5 GA5_DRV 0 {vsupply * (1 - (dem_state < 6 ? (dem_state == 5 ? 1 : 0) : (dem_state == 11 ? 0 : 1)) * (dem_state < 12 ? 1 : 0))}
rga5 GA5_DRV GA5 2k
vgb5 GB5_DRV 0 {vsupply * (dem_state < 6 ? (dem_state == 5 ? 1 : 0) : (dem_state == 11 ? 0 : 1)) * (dem_state < 12 ? 1 : 0)}
rgb5 GB5_DRV GB5 2k

* SAMPLER LOAD, EVERY SWITCH OFF
xsampler VDD 0 EA EB BASE VREF 0 VCM VMID INTN OUT
+ 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD
+ 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD
+ 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD sampler
vref VREF 0 {vref}
xota VDD 0 VCM INTN OUT NBIAS ota
