op
print v(ntank_p) v(ntank_n) v(ptank_p) v(xdut.psrc) v(xdut.nsrc) i(vdd)
{%- if op_output %}
wrdata {{ op_output }} v(ntank_p) v(ntank_n) i(l.xchoke_1.lmain) i(l.xchoke_2.lmain)
{%- endif %}
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata {{ output }} v(ntank_p) v(ntank_n) v(ptank_p) v(ptank_n) v(xdut.psrc) v(xdut.nsrc) v(vwell) v(ibias_p) v(ibias_n) v(vdd) i(vdd)
