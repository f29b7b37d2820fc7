* coupled_vco_8g7, extracted by Magic
* ------------------------------------------------------------------------
* estimate_core.spice
* Hand-written core extraction with one resistor a terminal
* ------------------------------------------------------------------------
.subckt coupled_vco_8g7 vdd vss ntank_p ntank_n ptank_p ptank_n vwell ibias_p ibias_n
X0 ntank_p__d1 ntank_n__g1 nsrc__s1 vss__b sg13_lv_nmos w=2.5u l=0.13u
X1 ntank_n__d2 ntank_p__g2 nsrc__s2 vss__b sg13_lv_nmos w=2.5u l=0.13u
X2 ptank_p__d3 ptank_n__g3 psrc__s3 vwell__b sg13_lv_pmos w=5u l=0.18u
X3 ptank_n__d4 ptank_p__g4 psrc__s4 vwell__b sg13_lv_pmos w=5u l=0.18u
X4 psrc__d5 ibias_p__g vdd__s5 vdd__b sg13_lv_pmos w=2u l=0.13u
X5 ibias_p__g ibias_p__g vdd__s6 vdd__b sg13_lv_pmos w=2u l=0.13u
X6 nsrc__d7 ibias_n__g vss__s7 vss__b sg13_lv_nmos w=1u l=0.13u
X7 ibias_n__g ibias_n__g vss__s8 vss__b sg13_lv_nmos w=1u l=0.13u
X8 ntank_p__c1 ptank_p__c1 cap_cmim w=40u l=40u
X9 ntank_n__c2 ptank_n__c2 cap_cmim w=40u l=40u
X10 ntank_p__c3 ntank_n__c3 cap_cmim w=5u l=5u
Rw0 ntank_p__d1 ntank_p 3
Rw1 ntank_n__d2 ntank_n 3
Rw2 nsrc__s1 nsrc__d7 5
Rw3 nsrc__s2 nsrc__d7 5
Rw4 ntank_n__g1 ntank_n 2
Rw5 ntank_p__g2 ntank_p 2
Rw6 ptank_p__d3 ptank_p 1
Rw7 ptank_n__d4 ptank_n 1
Rw8 psrc__s3 psrc__d5 4
Rw9 psrc__s4 psrc__d5 4
Rw10 ptank_n__g3 ptank_n 1.5
Rw11 ptank_p__g4 ptank_p 1.5
Rw12 vdd__s5 vdd 2.5
Rw13 vss__s7 vss 2
Rw14 ntank_p__c1 ntank_p 0.1
Rw15 ntank_n__c2 ntank_n 0.1
Rw16 ptank_p__c1 ptank_p 0.4
Rw17 ptank_n__c2 ptank_n 0.4
Rw18 ntank_p__c3 ntank_p 0.1
Rw19 ntank_n__c3 ntank_n 0.8
Cw0 ntank_p__d1 vss 30f
Cw1 ntank_n__d2 vss 30f
Cw2 ptank_p__d3 vwell__b 90f
Cw3 ptank_n__d4 vwell__b 90f
Cw4 psrc__d5 vdd 100f
Cw5 nsrc__d7 vss 30f
.ends
