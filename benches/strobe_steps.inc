* REGENERATION STEPS
* Each rise of the comparator's strobe starts a burst of breakpoints 100 ps apart for 0.8 ns, so that the
* StrongARM's regeneration is crossed in steps short against the latch's time constant. With the truncation
* tolerance at 7 the solver took 0.3 to 0.5 ns steps there, and trapezoidal integration over a step longer
* than twice the time constant of a growing mode flips its sign: bits were wrong by up to 68 mV.
* The solver restarts at a tenth of the gap after every breakpoint, so steps in the burst stay under about
* 45 ps, and each gap costs about four points. The burst follows the strobe itself at every corner.
* XSPICE events alone set no time point, hence the dac_bridge.
astep_sense [xdut.STROBE] [step_strobe] step_sense
.model step_sense adc_bridge in_low = 0.3 in_high = 0.5 rise_delay = 1p fall_delay = 1p
astep_late step_strobe step_late step_window
.model step_window d_buffer rise_delay = {step_window} fall_delay = 1p
astep_open [step_strobe ~step_late] step_open step_and
.model step_and d_and rise_delay = 1p fall_delay = 1p
astep_tick [step_open step_tick] step_tick step_ring
.model step_ring d_nand rise_delay = {step_time} fall_delay = {step_time}
astep_point [step_tick] [step_point] step_point
.model step_point dac_bridge out_low = 0 out_high = 1 t_rise = 1p t_fall = 1p
rstep_point step_point 0 1meg
.param step_time = 100p step_window = 0.8n
