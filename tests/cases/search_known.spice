* Known answer of the balance search

.include search_stand_in.spice
.include ../../benches/bisect.spice
.include search_report.spice
.end
