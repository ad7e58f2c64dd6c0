.subckt heater VHEAT HEATN HEAT_EN VSS
* GATE DRIVER
* The driver runs from VHEAT so the switch gate swings to the heater supply, and the logic sees one small gate.
xenb enable_b HEAT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbp enable_b HEAT_EN VHEAT VHEAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgaten gate enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatep gate enable_b VHEAT VHEAT sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long L because at l=0.15 the driver leaked 0.6 uA when hot

* SWITCH
* Thirty fingers of w=10 on HEATN, so the heater return never shares VSS.
xswitch top gate HEATN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 300 um gives 3 ohm at 1.8 V gate drive and keeps the hot leakage near 0.3 uA

* POLY SERPENTINE
* Sixteen strips of 5 squares each give 15 ohm, and 4 um of width keeps 6 mA per strip.
xstrip0 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip1 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip2 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip3 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip4 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip5 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip6 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip7 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip8 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip9 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip10 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip11 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip12 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip13 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip14 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
xstrip15 VHEAT top sky130_fd_pr__res_generic_po w=4 l=20
.ends
