# GLOBAL CONNECTIONS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# GRID
# The stock grid's ring and 75.6 um straps need a core several times larger than this one. The
# rails rise to TopMetal1 straps instead, which are the supply pins that the macro reaches.
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -pitch 7.56 -offset 0 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch 15.0 -offset 5.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
