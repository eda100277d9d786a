set root [file normalize [file join [file dirname [info script]] ..]]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $root/tests/cases/open_pins_macro.lef
read_verilog $root/tests/cases/open_pins_case.v
link_design open_pins_case

initialize_floorplan -die_area {0 0 120.0 90.72} -core_area {4.8 3.78 115.2 86.94} -site CoreSite
place_macro -macro_name regulator -location {50.4 11.34} -orientation R0 -exact
source $root/flow/integration/pdn.tcl
pdngen
write_db $::env(CASE_ODB)
