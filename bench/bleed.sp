LDO standing bleed of the suppressor, settled at full load and at no load
.include ../ip/ldo_top.spice

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
.include inputs.sp
.include held.sp

XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top

* LOAD
CDOM vout 0 10p
ILOAD vout 0 pwl(0 0.5m 20u 0.5m 21u 0)

.control
* Device currents are read by instance name, so this deck runs on the schematic (bench/bleed.toml).
save v(vout) @n.xdut.xcore.xsup.xmbl.nsg13_lv_nmos[ids] @n.xdut.xcore.xsup.xmbn.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xpass.xmp1.nsg13_lv_pmos[vds] @n.xdut.xcore.xpass.xmp1.nsg13_lv_pmos[vdss]
+ @n.xdut.xcore.xclamp.xmc.nsg13_lv_pmos[ids] v(xdut.xcore.xclamp.detect)
+ @n.xdut.xcore.xclamp.xmfb1.nsg13_lv_pmos[ids] @n.xdut.xcore.xclamp.xmfb2.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xclamp.xmfb3.nsg13_lv_pmos[ids] @n.xdut.xcore.xclamp.xmfb4.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xclamp.xmfc1.nsg13_lv_nmos[ids] @n.xdut.xcore.xclamp.xmfc2.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xclamp.xmfc3.nsg13_lv_nmos[ids] @n.xdut.xcore.xclamp.xmfc4.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xclamp.xmn1.nsg13_lv_nmos[ids] @n.xdut.xcore.xclamp.xmn2.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xclamp.xmfn.nsg13_lv_nmos[ids]
tran 10n 50u
meas tran bleed_full_a find @n.xdut.xcore.xsup.xmbl.nsg13_lv_nmos[ids] at=19.9u
meas tran bleed_a find @n.xdut.xcore.xsup.xmbl.nsg13_lv_nmos[ids] at=49.9u
meas tran diode_a find @n.xdut.xcore.xsup.xmbn.nsg13_lv_nmos[ids] at=49.9u
meas tran vout_v find v(vout) at=49.9u
meas tran pass_vds find @n.xdut.xcore.xpass.xmp1.nsg13_lv_pmos[vds] at=19.9u
meas tran pass_vdss find @n.xdut.xcore.xpass.xmp1.nsg13_lv_pmos[vdss] at=19.9u
meas tran pullup_a find @n.xdut.xcore.xclamp.xmc.nsg13_lv_pmos[ids] at=19.9u
meas tran detect_v find v(xdut.xcore.xclamp.detect) at=19.9u
meas tran source1_a find @n.xdut.xcore.xclamp.xmfb1.nsg13_lv_pmos[ids] at=19.9u
meas tran source2_a find @n.xdut.xcore.xclamp.xmfb2.nsg13_lv_pmos[ids] at=19.9u
meas tran source3_a find @n.xdut.xcore.xclamp.xmfb3.nsg13_lv_pmos[ids] at=19.9u
meas tran source4_a find @n.xdut.xcore.xclamp.xmfb4.nsg13_lv_pmos[ids] at=19.9u
meas tran sink1_a find @n.xdut.xcore.xclamp.xmfc1.nsg13_lv_nmos[ids] at=19.9u
meas tran sink2_a find @n.xdut.xcore.xclamp.xmfc2.nsg13_lv_nmos[ids] at=19.9u
meas tran sink3_a find @n.xdut.xcore.xclamp.xmfc3.nsg13_lv_nmos[ids] at=19.9u
meas tran sink4_a find @n.xdut.xcore.xclamp.xmfc4.nsg13_lv_nmos[ids] at=19.9u
meas tran detect1_idle_a find @n.xdut.xcore.xclamp.xmn1.nsg13_lv_nmos[ids] at=49.9u
meas tran detect2_idle_a find @n.xdut.xcore.xclamp.xmn2.nsg13_lv_nmos[ids] at=49.9u
meas tran feed_idle_a find @n.xdut.xcore.xclamp.xmfn.nsg13_lv_nmos[ids] at=49.9u
meas tran sink1_idle_a find @n.xdut.xcore.xclamp.xmfc1.nsg13_lv_nmos[ids] at=49.9u
meas tran sink2_idle_a find @n.xdut.xcore.xclamp.xmfc2.nsg13_lv_nmos[ids] at=49.9u
meas tran sink3_idle_a find @n.xdut.xcore.xclamp.xmfc3.nsg13_lv_nmos[ids] at=49.9u
meas tran sink4_idle_a find @n.xdut.xcore.xclamp.xmfc4.nsg13_lv_nmos[ids] at=49.9u
let bleed_ua = 1e6*bleed_a
let bleed_full_ua = 1e6*bleed_full_a
let diode_ua = 1e6*diode_a
let bleed_ratio = bleed_a/diode_a
* one pass finger at full load, source-drain voltage less its saturation voltage
let pass_margin_mv = 1000*(abs(pass_vds) - abs(pass_vdss))
print bleed_ua bleed_full_ua diode_ua bleed_ratio pass_margin_mv
* clamp current into the pass gate at full load
* The pull-up and the feedforward sources push current in, the feedforward sinks take it out. The
* sources are taken as magnitudes, so the sign the model gives a PMOS drain current does not matter.
let feedforward_ua = 1e6*abs(source1_a + source2_a + source3_a + source4_a)
let clamp_ua = 1e6*abs(pullup_a) + feedforward_ua - 1e6*(sink1_a + sink2_a + sink3_a + sink4_a)
print clamp_ua feedforward_ua detect_v
* clamp's standing supply current at no load: every current it sinks to VSS
let clamp_supply_ua = 1e6*(detect1_idle_a + detect2_idle_a + feed_idle_a + sink1_idle_a + sink2_idle_a + sink3_idle_a + sink4_idle_a)
print clamp_supply_ua
.endc
.end
