* WHOLE CIRCUIT: ilotrim_analog WITH ilotrim_digital IN ICARUS
.include cir/ilotrim.sp

* OPERATING POINT
* ngspice's fallback transient op lasts 10 us unless set, which stops inside the bias start-up (25 to 60 us).
.control
optran 1 1 1 100n 200u 0
.endc

* Parameters: mode (TEST_MODE with START: 0 convert, 1 trim V, 2 trim T), fine, code (trim code loaded
* after reset), heat (1 turns the heater on), start_us (START pulse).
.param mode = 0 fine = 0 code = 32 heat = 0 start_us = 6

* SUPPLIES AND PINS
* Pin, bond wire and package resistances are estimates for a small wire-bonded test package.
vdd VDD_PIN 0 {vdd}
rvdd VDD_PIN VDD 0.5
rvss VSS 0 0.5
vheat VHEAT_PIN 0 {vheat}
rvheat VHEAT_PIN VHEAT 0.5
rheatn HEATN 0 0.5
vref VREF_PIN 0 {vref}
rvref VREF_PIN VREF 100
rvrefn VREFN 0 100

* CLOCK, 1 MHz THROUGH 50 OHM
vclk CLK_DRV 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk CLK_DRV CLK 50

* MACRO
xdut VDD VSS VHEAT HEATN HEAT_EN VREF VREFN CLK
+ V1_BASE V1_EA V1_EB V2_BASE V2_EA V2_EB A1_EA A1_EB A2_EA A2_EB R1_REF R1_REFN R2_REF R2_REFN
+ USE_V USE_A USE_R RESET DEM_A0 DEM_A1 DEM_A2 DEM_A3 DEM_A4 DEM_A5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ PH1 COMPARATOR ilotrim_analog
.include benches/strobe_steps.inc

* BENCH CONTROLS
vrstn RST_N 0 pwl(0 0 2u 0 2.002u {vdd})
vstart START 0 pwl(0 0 {start_us*1u} 0 {start_us*1u+2n} {vdd} {start_us*1u+1.2u} {vdd} {start_us*1u+1.202u} 0)
vload TRIM_LOAD 0 pwl(0 0 3u 0 3.002u {vdd} 4.2u {vdd} 4.202u 0)
vfine FINE 0 {fine > 0 ? vdd : 0}
vtest1 TEST_MODE1 0 {mode == 2 ? vdd : 0}
vtest0 TEST_MODE0 0 {mode == 1 ? vdd : 0}
vtrimstart TRIM_START 0 0
vheatforce HEAT_FORCE 0 {heat > 0 ? vdd : 0}
vtrim0 TRIM_IN0 0 {floor(code / 1) - 2 * floor(code / 2) > 0 ? vdd : 0}
vtrim1 TRIM_IN1 0 {floor(code / 2) - 2 * floor(code / 4) > 0 ? vdd : 0}
vtrim2 TRIM_IN2 0 {floor(code / 4) - 2 * floor(code / 8) > 0 ? vdd : 0}
vtrim3 TRIM_IN3 0 {floor(code / 8) - 2 * floor(code / 16) > 0 ? vdd : 0}
vtrim4 TRIM_IN4 0 {floor(code / 16) - 2 * floor(code / 32) > 0 ? vdd : 0}
vtrim5 TRIM_IN5 0 {floor(code / 32) - 2 * floor(code / 64) > 0 ? vdd : 0}

* CONTROL LOGIC
* The bridges drive only the input inverters of the drivers, and the heater's through 1k; the logic reads
* PH1 and the comparator's latch.
ain [PH1 RST_N START FINE TEST_MODE1 TEST_MODE0 COMPARATOR TRIM_START TRIM_LOAD TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0] [d_PH1 d_RST_N d_START d_FINE d_TEST_MODE1 d_TEST_MODE0 d_COMPARATOR d_TRIM_START d_TRIM_LOAD d_TRIM_IN5 d_TRIM_IN4 d_TRIM_IN3 d_TRIM_IN2 d_TRIM_IN1 d_TRIM_IN0] logic_in
.model logic_in adc_bridge in_low = 0.7 in_high = 1.1
acontrol [d_PH1 d_RST_N d_START d_FINE d_TEST_MODE1 d_TEST_MODE0 d_COMPARATOR d_TRIM_START d_TRIM_LOAD d_TRIM_IN5 d_TRIM_IN4 d_TRIM_IN3 d_TRIM_IN2 d_TRIM_IN1 d_TRIM_IN0] [d_V1_BASE d_V1_EA d_V1_EB d_V2_BASE d_V2_EA d_V2_EB d_A1_EA d_A1_EB d_A2_EA d_A2_EB d_R1_REF d_R1_REFN d_R2_REF d_R2_REFN d_USE_V d_USE_A d_USE_R d_RESET d_DEM_A5 d_DEM_A4 d_DEM_A3 d_DEM_A2 d_DEM_A1 d_DEM_A0 d_TRIM5 d_TRIM4 d_TRIM3 d_TRIM2 d_TRIM1 d_TRIM0 d_HEAT_EN_LOGIC d_BS d_BUSY d_DONE d_COUNT17 d_COUNT16 d_COUNT15 d_COUNT14 d_COUNT13 d_COUNT12 d_COUNT11 d_COUNT10 d_COUNT9 d_COUNT8 d_COUNT7 d_COUNT6 d_COUNT5 d_COUNT4 d_COUNT3 d_COUNT2 d_COUNT1 d_COUNT0 d_TRIM_DONE d_TRIM_FAIL d_SPARE0 d_SPARE1 d_SPARE2 d_SPARE3 d_SPARE4 d_SPARE5 d_SPARE6 d_SPARE7 d_SPARE8 d_SPARE9] control
.model control d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/ilotrim_digital_cosim.vvp"]

* HEATER ENABLE
* heat = 1 ORs a bench level into the logic's heat_en, so that the heater review can run the heater at full
* current through single trim conversions; the rows keep heat = 0 and the logic alone drives HEAT_EN.
aheatforce [HEAT_FORCE] [d_HEAT_FORCE] logic_in
aheaten [d_HEAT_EN_LOGIC d_HEAT_FORCE] d_HEAT_EN heat_or
.model heat_or d_or
rheaten HEAT_EN_OUT HEAT_EN 1k  $ output stage of the logic, as in the heater_current bench

aout [d_V1_BASE d_V1_EA d_V1_EB d_V2_BASE d_V2_EA d_V2_EB d_A1_EA d_A1_EB d_A2_EA d_A2_EB d_R1_REF d_R1_REFN d_R2_REF d_R2_REFN d_USE_V d_USE_A d_USE_R d_RESET d_DEM_A5 d_DEM_A4 d_DEM_A3 d_DEM_A2 d_DEM_A1 d_DEM_A0 d_TRIM5 d_TRIM4 d_TRIM3 d_TRIM2 d_TRIM1 d_TRIM0 d_HEAT_EN d_BS d_BUSY d_DONE d_COUNT17 d_COUNT16 d_COUNT15 d_COUNT14 d_COUNT13 d_COUNT12 d_COUNT11 d_COUNT10 d_COUNT9 d_COUNT8 d_COUNT7 d_COUNT6 d_COUNT5 d_COUNT4 d_COUNT3 d_COUNT2 d_COUNT1 d_COUNT0 d_TRIM_DONE d_TRIM_FAIL] [V1_BASE V1_EA V1_EB V2_BASE V2_EA V2_EB A1_EA A1_EB A2_EA A2_EB R1_REF R1_REFN R2_REF R2_REFN USE_V USE_A USE_R RESET DEM_A5 DEM_A4 DEM_A3 DEM_A2 DEM_A1 DEM_A0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HEAT_EN_OUT BS BUSY DONE COUNT17 COUNT16 COUNT15 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 TRIM_DONE TRIM_FAIL] logic_out
.model logic_out dac_bridge out_low = 0 out_high = 1.8 t_rise = 0.5n t_fall = 0.5n
