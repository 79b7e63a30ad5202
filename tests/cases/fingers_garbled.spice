* pair, extracted by Magic
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.3p pd=2.2u as=0.4p ps=2.4u w=2u l=
