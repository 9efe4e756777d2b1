* Balance search with no balance between 1 and 3 mA

.include search_stand_in.spice
.param loop_im=3.5e-3
.include ../../benches/bisect.spice
.include search_report.spice
.end
