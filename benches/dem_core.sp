delta-VBE over one DEM rotation on the drawn core, the rest of the front end as schematics
.include cir/bias.sp
.include cir/sampler.sp
.include cir/ota.sp
.include benches/frontend.inc
.include benches/frontend_start.inc
.include benches/dem_rotation.inc
.end
