* three fingers of one pair device, one of them flipped, a lone switch and a wiring capacitor
.subckt pair VDD VSS a b g c
X0 a g VSS VSS sg13_lv_nmos ad=0.38p pd=2.76u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 VSS g a VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.38p ps=2.76u w=1u l=1u pre_layout=0
X2 a g VSS VSS sg13_lv_nmos ad=0.38p pd=2.76u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X3 a c b VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 a g VSS VSS sg13_lv_nmos ad=0.38p pd=2.76u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X5 b a cap_cmim l=5.83u w=5.83u
Cw0 a b 1.5e-15
.ends pair
