* REGENERATION STEPS
* Each CLK rise starts a burst of breakpoints 100 ps apart for 2.5 ns, so that the strobe edge and the
* StrongARM's regeneration are crossed in steps short against the latch's time constant. With the truncation
* tolerance at 7 the solver crossed the strobe and the whole regeneration in one step of 0.4 to 1.2 ns, and
* trapezoidal integration over a step longer than twice the time constant of a growing mode can flip its sign:
* bits were wrong by up to 135 mV. The strobe rises 1.4 ns (fast) to 1.9 ns (slow) after the CLK ramp starts
* and the latch has settled by 2.7 ns, so the burst is timed from the clock, whose ramp the solver always
* resolves, and not from the strobe, whose edge it may cross in one step. The first time point past 0.4 V on
* the ramp lies 0.6 ns into it. After each breakpoint the solver restarts at a tenth of the gap, so steps in
* the burst stay under about 55 ps. XSPICE events alone set no time point, hence the dac_bridge.
astep_sense [CLK] [step_clock] step_sense
.model step_sense adc_bridge in_low = 0.4 in_high = 0.4 rise_delay = 1p fall_delay = 1p
astep_late step_clock step_late step_window
.model step_window d_buffer rise_delay = {step_window} fall_delay = 1p
astep_open [step_clock ~step_late] step_open step_and
.model step_and d_and rise_delay = 1p fall_delay = 1p
astep_tick [step_open step_tick] step_tick step_ring
.model step_ring d_nand rise_delay = {step_time} fall_delay = {step_time}
astep_point [step_tick] [step_point] step_point
.model step_point dac_bridge out_low = 0 out_high = 1 t_rise = 1p t_fall = 1p
rstep_point step_point 0 1meg
.param step_time = 100p step_window = 2.5n
