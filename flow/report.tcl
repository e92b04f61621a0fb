# Sign-off figures of the routed sequencer, read by flow/figures.py.
read_db $::env(AEGNA_ODB)

# ROUTING DRC AND ANTENNAS
drt::check_drc -output_file drc.rpt
set markers 0
foreach category [[ord::get_db_block] getMarkerCategories] {
  incr markers [$category getMarkerCount]
}
puts "== drc"
puts "markers $markers"
puts "== antenna"
check_antennas -report_file antenna.rpt

# TIMING
define_corners ss ff
read_liberty -corner ss $::env(AEGNA_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
read_liberty -corner ff $::env(AEGNA_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $::env(AEGNA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(AEGNA_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_cmd_units -time ns

foreach corner {ss ff} {
  puts "== setup $corner"
  report_checks -path_delay max -scenes $corner -format full -digits 4
  puts "== hold $corner"
  report_checks -path_delay min -scenes $corner -format full -digits 4
}
