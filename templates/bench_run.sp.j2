op
print v(ntank_p) v(ntank_n) v(ptank_p) v(xdut.psrc) i(vdd)
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata {{ output }} v(ntank_p) v(ntank_n) v(ptank_p) v(ptank_n) v(xdut.psrc) v(vwell) v(vbias_p) v(vdd) i(vdd)
