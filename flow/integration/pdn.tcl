# GLOBAL CONNECTIONS
# No stock pattern matches the macro's output, so VOUT is a supply net of its own, the always-on
# domain's, with its own pins on TopMetal2.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VOUT -pin_pattern {^VOUT$} -power
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VOUT

# CORE GRID
# The platform's grid without its ring. The cells' column left of the macro is 43 um wide, so
# TopMetal1 takes two pairs of straps at 20 um pitch there and never crosses the macro. The
# TopMetal2 straps keep the platform's pitch and run over the whole die, VOUT among them.
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal2
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -pitch 7.56 -offset 0 -followpins -nets {VDD VSS}
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch 20.0 -offset 6.0 -number_of_straps 2 \
    -nets {VDD VSS}
add_pdn_stripe -grid grid -layer TopMetal2 -width 2.2 -pitch 75.6 -offset 13.6 -nets {VDD VSS VOUT}
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
add_pdn_connect -grid grid -layers {TopMetal1 TopMetal2}

# MACRO GRID
# The macro's VDD, VSS and VOUT straps run upright on TopMetal1 across its whole height, so each
# crossing TopMetal2 strap of the same net lands on them.
define_pdn_grid -macro -name regulator -cells ldo_top -voltage_domains CORE
add_pdn_connect -grid regulator -layers {TopMetal1 TopMetal2}
