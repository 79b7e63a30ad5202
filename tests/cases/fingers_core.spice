* core, extracted by Magic
.subckt core outp outn vtune i_tail band0 vdd vss
X0 tail tail_gate vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.8p ps=5.64u w=2.5u l=0.5u pre_layout=0
X1 vss tail_gate tail vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2 outp outn tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.26u pre_layout=0
X3 w1p vtune w1p w1p sg13_lv_pmos ad=0.361p pd=2.28u as=11.6276p ps=0.11414m w=1.9u l=0.5u pre_layout=0
X4 outp outn vdd vdd sg13_lv_pmos ad=0.3876p pd=2.42u as=0.6936p ps=4.76u w=2.04u l=0.15u pre_layout=0
X5 tail tail_gate vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6 outp bank_s0n cap_cmim l=6.7u w=6.7u
X7 bank_s0n band0 bank_s0p vss sg13_lv_nmos ad=0.399p pd=2.48u as=0.399p ps=2.48u w=2.1u l=0.13u pre_layout=0
X8 tail outn outp vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X9 vdd outn outp vdd sg13_lv_pmos ad=0.3876p pd=2.42u as=0.3876p ps=2.42u w=2.04u l=0.15u pre_layout=0
X10 w1p vtune w1p w1p sg13_lv_pmos ad=0.646p pd=4.48u as=0 ps=0 w=1.9u l=0.5u pre_layout=0
X11 vss tail_gate tail vss sg13_lv_nmos ad=0.8p pd=5.64u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X12 i_tail i_tail vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.8p ps=5.64u w=2.5u l=0.5u pre_layout=0
X13 bank_s0p band0 bank_s0n vss sg13_lv_nmos ad=0.399p pd=2.48u as=0.399p ps=2.48u w=2.1u l=0.13u pre_layout=0
X14 outn outp tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.26u pre_layout=0
X15 outn outp vdd vdd sg13_lv_pmos ad=0.6936p pd=4.76u as=0.3876p ps=2.42u w=2.04u l=0.15u pre_layout=0
X16 outn bank_s0p cap_cmim l=6.7u w=6.7u
X17 vss i_tail i_tail vss sg13_lv_nmos ad=0.8p pd=5.64u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X18 w1p vtune w1p w1p sg13_lv_pmos ad=0.361p pd=2.28u as=0 ps=0 w=1.9u l=0.5u pre_layout=0
X19 outp outn tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X20 tail outp outn vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X21 bank_s0n band0 bank_s0p vss sg13_lv_nmos
+ ad=0.399p pd=2.48u as=0.399p ps=2.48u w=2.1u l=0.13u pre_layout=0
X22 vdd outp outn vdd sg13_lv_pmos ad=0.3876p pd=2.42u as=0.3876p ps=2.42u w=2.04u l=0.15u pre_layout=0
X23 w1p outp cap_cmim l=15.6u w=15.6u
X24 vdd band0 bank_b0n vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X25 tail_gate vss cap_cmim l=29.8u w=29.8u
X26 i_tail rt1 vss rppd l=72u w=0.5u
X27 rt1 tail_gate vss rppd l=72u w=0.5u
Cw0 outp outn 3.07716e-14
Cw1 outp vss 1.2e-15
Cw2 outn vss 1.19e-15
Cw3 tail vss 2.5e-15
Cw4 vtune w1p 1.15335e-14
Cw5 tail_gate vss 4.1e-16
Rfloat0 net_50_75_n55 0 1e15
.ends core
