* fingers of three switches as Magic extracts them, with a capacitor and a shorted dummy
.subckt fingers A B G H VSS
X0 A G B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 B G A VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 A H B VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X5 A G B VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u
+ l=0.5u pre_layout=0
X6 VSS G VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X7 A B cap_cmim l=22.36u w=22.36u
C0 A VSS 12.5f
.ends fingers
