* shared, extracted by Magic
.subckt shared d g s b
X0 d g s b sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.26u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0 pd=0 as=0.68p ps=4.68u w=2u l=0.26u pre_layout=0
.ends shared
