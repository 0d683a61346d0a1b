* olats_int1 in the extracted form, one unit a node and class, a dummy and coupling capacitors
.subckt olats_int1 vdd vss a b y1p y1n o1p o1n vbp p1 p1_n p2 p2_n r1_n s1d s1v g1d g1v
X0 vss vss cap_cmim l=6.3u w=6.3u
X1 a bda cap_cmim l=6.3u w=6.3u
X2 a bva cap_cmim l=6.3u w=6.3u
X3 b bdb cap_cmim l=6.3u w=6.3u
X4 b bvb cap_cmim l=6.3u w=6.3u
X5 sump s1v bva vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X6 bda s1d sumn vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X7 sumn s1v bvb vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X8 bdb s1d sump vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X9 bva g1v vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Cw0 a b 3.9e-14
Cw1 a bda 4e-15
Cw2 bdb a 1e-15
Cw3 a bva 6e-16
Cw4 b bvb 2e-16
Cw5 sump vss 5e-15
Rfloat0 net_2_5_154_8 0 1e15
.ends
