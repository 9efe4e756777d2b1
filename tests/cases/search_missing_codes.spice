* Balance search with no codes given

.include search_stand_in.spice
.control
unlet bisect_codes
unlet bisect_count
.endc
.include ../../benches/bisect.spice
.include search_report.spice
.end
