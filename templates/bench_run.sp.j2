op
print v(ntank_p) v(ntank_n) v(ptank_p) v(xdut.psrc) v(xdut.nsrc) i(vdd)
{%- if op_output %}
wrdata {{ op_output }} v(ntank_p) v(ntank_n) i(l.xchoke_1.lmain) i(l.xchoke_2.lmain)
{%- endif %}

* ---------------------------------------------------------------- run sized by count
* The run pauses after {{ first_cycles }} cycles of {{ si(block.centre) }} Hz and then every {{ step_cycles }} cycles,
* and dasil.measure settle writes its verdict as a script at each pause. A
* missing verdict stops ngspice with an error, so a check that cannot run
* voids the run. The loop variables live in the plot of the transient.
delete all
stop when time > {{ si(length.first) }}
tran {{ step }} {{ si(length.cap) }} 0 {{ step }}
let run_stop = {{ si(length.first) }}
let settled = 0
while settled = 0
  wrdata {{ output }} v(ntank_p) v(ntank_n) v(ptank_p) v(ptank_n) v(xdut.psrc) v(xdut.nsrc) v(vwell) v(ibias_p) v(ibias_n) v(vdd) i(vdd)
  shell rm -f {{ output }}.verdict
  shell python3 -m dasil.measure settle {{ output }}
  source {{ output }}.verdict
  if settled = 0
    if run_stop >= {{ si(length.cap) }}
      break
    end
    let run_stop = run_stop + {{ si(length.step) }}
    delete all
    if run_stop < {{ si(length.cap) }}
      stop when time > $&run_stop
    end
    resume
  end
end
delete all
