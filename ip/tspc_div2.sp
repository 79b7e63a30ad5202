* TSPC divide-by-2
.subckt tspc_div2 clk q qb vdd vss

* input stage, transparent while clk is low
xmp1 n1 nc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ series pair, twice the NMOS
xmp2 na clk n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ series pair, twice the NMOS
xmn1 na nc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ one device against the PMOS pair

* precharge and evaluate stage
xmp3 nb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ precharge within half a 1.6 GHz cycle at slow
xmn2 nb na n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ evaluate stack, discharges nb before nc leaks
xmn3 n2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ evaluate stack, discharges nb before nc leaks

* output stage, nc = not D after the rising clk edge, fed back as D
xmp4 nc nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ pulls nc up as nb falls
xmn4 nc clk n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ weaker than nb falls, limits the glitch on a high nc
xmn5 n3 nb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ weaker than nb falls, limits the glitch on a high nc

* output buffers
xmp5 q nc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ drives the next flop and a kit flop clock
xmn6 q nc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ drives the next flop and a kit flop clock
xmp6 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ light complement
xmn7 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ light complement
.ends tspc_div2
