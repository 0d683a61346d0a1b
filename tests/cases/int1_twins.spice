* olats_int1 in the flat extracted form, twin nets with known totals
.subckt olats_int1 vdd vss a b y1p y1n o1p o1n vbp p1 p1_n p2 p2_n r1_n s1d s1v g1d g1v c1 c1_n
X0 y1p cip cap_cmim l=20u w=20u
X1 y1n cin cap_cmim l=20u w=20u
X2 vss vss cap_cmim l=6.3u w=6.3u
X3 sump s1v bva vss sg13_lv_nmos w=0.15u l=0.13u
Cw0 sump vss 4e-14
Cw1 sumn vss 3.9e-14
Cw2 sump sumn 1e-15
Cw3 xop vss 2.02e-14
Cw4 xon vss 2e-14
Cw5 bva vss 1e-14
Cw6 bvb vss 1e-14
Cw7 bda vss 1e-14
Cw8 bdb vss 1e-14
Cw9 tp vss 1e-14
Cw10 tn vss 1e-14
Cw11 bp vss 1e-14
Cw12 bn vss 1e-14
Cw13 dp vss 1e-14
Cw14 dn vss 1e-14
Cw15 fp vss 1e-14
Cw16 fn vss 1e-14
Cw17 ep vss 1e-14
Cw18 en vss 1e-14
Cw19 o1p vss 1e-14
Cw20 o1n vss 1e-14
Cw21 tailp vss 1e-14
Cw22 tailn vss 1e-14
Cw23 d1p vss 1e-14
Cw24 d1n vss 1e-14
Cw25 zcp vss 1e-14
Cw26 zcn vss 1e-14
Cw27 a vss 1e-14
Cw28 b vss 1e-14
Rfloat0 net_2_5 0 1e15
.ends
