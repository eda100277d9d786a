.subckt ldo_cout VOUT VSS

* OUTPUT CAPACITANCE
* thin-oxide NMOS gates, about eight times denser than cmim; their gate leakage stays well under 0.5 uA
XMC1 VSS VOUT VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends ldo_cout
