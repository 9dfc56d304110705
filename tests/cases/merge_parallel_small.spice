* a small extracted netlist for scripts/merge_parallel.py, written for its test
.subckt pair a b g vss
X0 a g m vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1.5u l=10u pre_layout=0
X1 m g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=1.5u l=10u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1.5u l=10u pre_layout=0
X3 a g m vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=10u ng=2 pre_layout=0
X4 a g m vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1.5u l=5u pre_layout=0
X5 m b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1.5u l=10u pre_layout=0
X6 b b b b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
X7 a b cap_cmim l=14u w=14u
Cw0 a vss 2.5e-15
Cw1 m b 1e-16
.ends pair
