* ---------------------------------------------------------------- supplies and controls
* Both reference currents are drawn from vdd, so i(vdd) counts them with
* the core.
vdd    vdd     0       {vdd}
vwell  vwell   0       {vwell_v}
iref_p ibias_p 0       dc {ibias_p_a}
iref_n vdd     ibias_n dc {{ si(block.ibias_n) }}

* ---------------------------------------------------------------- core
xdut vdd 0 ntank_p ntank_n ptank_p ptank_n vwell ibias_p ibias_n {{ block.name }}

* ---------------------------------------------------------------- tank and chokes
xtank_n  ntank_p ntank_n lumped_inductor l={{ si(block.tank_inductor) }} q={{ si(block.inductor_q) }} fo={{ si(block.centre) }} rdc_per_nh={{ si(block.dc_resistance * 1e-9) }}
xtank_p  ptank_p ptank_n lumped_inductor l={{ si(block.tank_inductor) }} q={{ si(block.inductor_q) }} fo={{ si(block.centre) }} rdc_per_nh={{ si(block.dc_resistance * 1e-9) }}
xchoke_1 vdd     ntank_p lumped_inductor l={{ si(block.choke_inductor) }} q={{ si(block.inductor_q) }} fo={{ si(block.centre) }} rdc_per_nh={{ si(block.dc_resistance * 1e-9) }}
xchoke_2 vdd     ntank_n lumped_inductor l={{ si(block.choke_inductor) }} q={{ si(block.inductor_q) }} fo={{ si(block.centre) }} rdc_per_nh={{ si(block.dc_resistance * 1e-9) }}
xchoke_3 ptank_p 0       lumped_inductor l={{ si(block.choke_inductor) }} q={{ si(block.inductor_q) }} fo={{ si(block.centre) }} rdc_per_nh={{ si(block.dc_resistance * 1e-9) }}
xchoke_4 ptank_n 0       lumped_inductor l={{ si(block.choke_inductor) }} q={{ si(block.inductor_q) }} fo={{ si(block.centre) }} rdc_per_nh={{ si(block.dc_resistance * 1e-9) }}
{%- if kick %}

* ---------------------------------------------------------------- 1 mV differential kick
* A 3 ps current pulse puts 1 mV on the nominal differential tank
* capacitance ({{ si(kick.capacitance) }} F), so the run starts from the DC operating point.
ikick ntank_n ntank_p pulse(0 {{ si(kick.current) }} 0 1p 1p 2p)
{%- endif %}
