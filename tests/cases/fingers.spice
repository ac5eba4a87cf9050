* three fingers of one device, one drawn the other way round, a lone finger and a capacitor
.subckt pair in out g vss
X0 out g mid vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X1 mid g out vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.88p ps=5u w=4u l=0.13u pre_layout=0
X2 out g mid vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X3 out in mid vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X4 in vss cap_cmim l=8.7u w=8.7u
Cw0 in out 1.5e-15
.ends pair
