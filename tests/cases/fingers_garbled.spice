* a finger whose width was lost
.subckt pair in out g vss
X0 out g mid vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u l=0.13u pre_layout=0
X1 mid g out vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.88p ps=5u w=4u l=0.13u pre_layout=0
.ends pair
