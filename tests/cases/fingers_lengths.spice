* lengths, extracted by Magic
.subckt lengths d g s b
X0 d g s b sg13_lv_pmos ad=0.3876p pd=2.42u as=0.3876p ps=2.42u w=2.04u l=0.15u pre_layout=0
X1 d g s b sg13_lv_pmos ad=0.3876p pd=2.42u as=0.3876p ps=2.42u w=2.04u l=0.15u pre_layout=0
X2 d g s b sg13_lv_pmos ad=0.3876p pd=2.42u as=0.3876p ps=2.42u w=2.04u l=0.2u pre_layout=0
X3 s g d b sg13_lv_pmos ad=0.3876p pd=2.42u as=0.3876p ps=2.42u w=2.04u l=0.2u pre_layout=0
X4 d g s b sg13_lv_pmos ad=0.19p pd=2.38u as=0.19p ps=2.38u w=1u l=0.15u pre_layout=0
.ends lengths
