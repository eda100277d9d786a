# MACRO
# The pins on the macro's bottom edge then each hold a Metal4 track (0.48 um pitch).
place_macro -macro_name regulator -location {48.15 15.12} -orientation R0 -exact

# ANALOG INPUTS
# The resizer would buffer VREF, IBIAS and VSENSE like logic, so their nets are kept as synthesised.
set_dont_touch [get_nets {vref ibias vsense}]
