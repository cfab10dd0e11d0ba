* a netlist without capacitors
.subckt devices_only A B VSS
X0 A B VSS VSS sg13_lv_nmos w=0.5u l=0.18u
.ends devices_only
