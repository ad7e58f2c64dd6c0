integrator OTA alone in its loop, with the bias block as a schematic
.include cir/bias.sp
.include benches/ota_loop.inc
.end
