* uglis check-constraints: {{ cell }} {{ corner }} {{ table }} at CLK {{ clock_slew }} ns and D {{ data_slew }} ns, written {{ written }} ns
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temperature }}
.options {{ options }}

vvpwr vpwr 0 {{ vdd }}
vvgnd vgnd 0 0
vclk clk 0 pwl({{ histories[0].clock }})
vd d 0 pwl({{ histories[0].runs[0].data }})
{%- for net, level in held %}
v{{ net }} {{ net }} 0 {{ level }}
{%- endfor %}
xdut {{ connections }} {{ cell }}
cload q 0 {{ load }}

.control
save v(clk) v(q)
{%- for history in histories %}
alter @vclk[pwl] = [ {{ history.clock }} ]
{%- for run in history.runs %}
alter @vd[pwl] = [ {{ run.data }} ]
tran {{ step }} {{ history.stop }} 0 {{ maximum_step }}
meas tran {{ run.name }}_delay trig v(clk) val={{ clock_level }} td={{ history.trigger_after }} rise=1 targ v(q) val={{ q_level }} td={{ history.target_after }} {{ q_edge }}=last
meas tran {{ run.name }}_before find v(q) at={{ history.before }}
meas tran {{ run.name }}_middle find v(q) at={{ history.middle }}
meas tran {{ run.name }}_end find v(q) at={{ history.end }}
{%- endfor %}
{%- endfor %}
echo {{ marker }}
.endc
.end
