* coupled_vco_8g7, extracted by Magic
* ------------------------------------------------------------------------
* wiring_core.spice
* Hand-written core extraction with round resistances
* ------------------------------------------------------------------------
.subckt coupled_vco_8g7 vdd vss ntank_p ntank_n ptank_p ptank_n vwell ibias_p ibias_n
X0 ntank_p__a1 ntank_n__g1 nsrc__s1 vss__b sg13_lv_nmos ad=0.4161p pd=2.57u as=0.4161p ps=2.57u w=2.19u l=0.13u pre_layout=0
X1 nsrc__s1 ntank_n__g1 ntank_p__a2 vss__b sg13_lv_nmos ad=0.4161p pd=2.57u as=0.4161p ps=2.57u w=2.19u l=0.13u pre_layout=0
X2 ntank_n__a1 ntank_p__g1 nsrc__s2 vss__b sg13_lv_nmos ad=0.4161p pd=2.57u as=0.4161p ps=2.57u w=2.19u l=0.13u pre_layout=0
X3 ntank_n__a1 ntank_p__g1 nsrc__s2 vss__b sg13_lv_nmos ad=0.4161p pd=2.57u as=0.4161p ps=2.57u w=2.19u l=0.13u pre_layout=0
X4 psrc__s1 ptank_n__g1 ptank_p__a1 vwell__b sg13_lv_pmos ad=0.8968p pd=5.1u as=0.8968p ps=5.1u w=4.72u l=0.18u pre_layout=0
X5 ptank_n__a1 ptank_p__g1 psrc__s1 vwell__b sg13_lv_pmos ad=0.8968p pd=5.1u as=0.8968p ps=5.1u w=4.72u l=0.18u pre_layout=0
X6 psrc__d5a ibias_p__g vdd__s1 vdd__b sg13_lv_pmos ad=0.2964p pd=1.94u as=0.2964p ps=1.94u w=1.56u l=0.13u pre_layout=0
X7 vdd__s2 ibias_p__g psrc__d5b vdd__b sg13_lv_pmos ad=0.2964p pd=1.94u as=0.2964p ps=1.94u w=1.56u l=0.13u pre_layout=0
X8 ibias_p__g ibias_p__g vdd__s1 vdd__b sg13_lv_pmos ad=0.2964p pd=1.94u as=0.2964p ps=1.94u w=1.56u l=0.13u pre_layout=0
X9 nsrc__d7 ibias_n__g vss__s1 vss__b sg13_lv_nmos ad=0.4617p pd=2.81u as=0.4617p ps=2.81u w=2.43u l=0.13u pre_layout=0
X10 vss__s1 ibias_n__g ibias_n__g vss__b sg13_lv_nmos ad=0.4617p pd=2.81u as=0.4617p ps=2.81u w=2.43u l=0.13u pre_layout=0
X11 ntank_p__c1 ptank_p__c1 cap_cmim l=20u w=20u
X12 ntank_n__c2 ptank_n__c2 cap_cmim l=20u w=20u
X13 ntank_p__c3 ntank_n__c3 cap_cmim l=10u w=10u
Rw0 ntank_p ntank_p__j 2
Rw1 ntank_p__j ntank_p__a1 4
Rw2 ntank_p__j ntank_p__a2 8
Rw3 ntank_p ntank_p__g1 3
Rw4 ntank_p ntank_p__c1 1
Rw5 ntank_p__c1 ntank_p__c3 5
Rw6 ntank_n ntank_n__a1 6
Rw7 ntank_n ntank_n__g1 2
Rw8 ntank_n ntank_n__c2 1.5
Rw9 ntank_n ntank_n__c3 0.5
Rw10 nsrc__s1 nsrc__j 2
Rw11 nsrc__s2 nsrc__j 4
Rw12 nsrc__j nsrc__d7 1
Rw13 psrc__s1 psrc__d5a 3
Rw14 psrc__s1 psrc__d5b 6
Rw15 ptank_p ptank_p__a1 4
Rw16 ptank_p ptank_p__g1 1
Rw17 ptank_p ptank_p__c1 2
Rw18 ptank_n ptank_n__a1 4
Rw19 ptank_n ptank_n__g1 1
Rw20 ptank_n ptank_n__c2 2
Rw21 vdd vdd__s1 1
Rw22 vdd vdd__s2 3
Rw23 vss vss__s1 0.5
Cw0 ntank_p__j vss 2e-15
Cw1 ntank_p__a1 ntank_n__a1 1e-15
Cw2 ntank_p__a1 ntank_p__a2 5e-15
Cw3 ntank_n__c2 ptank_n__c2 3e-15
Cw4 ptank_p__a1 vdd 4e-15
Cw5 ptank_n__a1 vwell__b 5e-16
Cw6 ptank_p__g1 ptank_n__g1 1.5e-15
.ends coupled_vco_8g7
