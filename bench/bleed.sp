LDO standing bleed of the suppressor, settled at full load and at no load
.include ../ip/ldo_top.spice

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
.include inputs.sp
.include held.sp

XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw ldo_top

* LOAD
CDOM vout 0 10p
ILOAD vout 0 pwl(0 0.5m 20u 0.5m 21u 0)

.control
* Device currents are read by instance name, so this deck runs on the schematic (bench/bleed.toml).
save v(vout) @n.xdut.xcore.xsup.xmbl.nsg13_lv_nmos[ids] @n.xdut.xcore.xsup.xmbn.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xpass.xmp1.nsg13_lv_pmos[vds] @n.xdut.xcore.xpass.xmp1.nsg13_lv_pmos[vdss]
tran 10n 50u
meas tran bleed_full_a find @n.xdut.xcore.xsup.xmbl.nsg13_lv_nmos[ids] at=19.9u
meas tran bleed_a find @n.xdut.xcore.xsup.xmbl.nsg13_lv_nmos[ids] at=49.9u
meas tran diode_a find @n.xdut.xcore.xsup.xmbn.nsg13_lv_nmos[ids] at=49.9u
meas tran vout_v find v(vout) at=49.9u
meas tran pass_vds find @n.xdut.xcore.xpass.xmp1.nsg13_lv_pmos[vds] at=19.9u
meas tran pass_vdss find @n.xdut.xcore.xpass.xmp1.nsg13_lv_pmos[vdss] at=19.9u
let bleed_ua = 1e6*bleed_a
let bleed_full_ua = 1e6*bleed_full_a
let diode_ua = 1e6*diode_a
let bleed_ratio = bleed_a/diode_a
* one pass finger at full load, source-drain voltage less its saturation voltage
let pass_margin_mv = 1000*(abs(pass_vds) - abs(pass_vdss))
print bleed_ua bleed_full_ua diode_ua bleed_ratio pass_margin_mv
.endc
.end
