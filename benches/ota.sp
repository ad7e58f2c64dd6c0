integrator OTA in its loop: gain, phase margin, settling and swing
.include benches/ota_loop.inc
.end
