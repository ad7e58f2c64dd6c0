delta-VBE over one DEM rotation at the corner temperature
.include benches/frontend.inc
.include benches/frontend_start.inc
.include benches/dem_rotation.inc
.end
