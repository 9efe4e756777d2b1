* Balance search with the loop current's sign swapped

.include search_stand_in.spice
.param loop_sign=-1
.include ../../benches/bisect.spice
.include search_report.spice
.end
