{% for point in points %}* uglis check-constraints: {{ cell }} {{ corner }} {{ table }}{% if setting %} setting {{ setting }}{% endif %} at CLK {{ point.clock_slew }} ns and {{ pin }} {{ point.data_slew }} ns, written {{ point.written }} ns
{% endfor %}.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temperature }}
.options {{ options }}

vvpwr vpwr 0 {{ vdd }}
vvgnd vgnd 0 0
vclk clk 0 pwl({{ points[0].histories[0].clock }})
v{{ net }} {{ net }} 0 pwl({{ points[0].histories[0].runs[0].data }})
{%- for side, level in static %}
v{{ side }} {{ side }} 0 {{ level }}
{%- endfor %}
{%- for side, wave in points[0].histories[0].side %}
v{{ side }} {{ side }} 0 pwl({{ wave }})
{%- endfor %}
xdut {{ connections }} {{ cell }}
{%- for output in outputs %}
cload_{{ output }} {{ output }} 0 {{ load }}
{%- endfor %}

.control
save v(clk) v(q)
{%- for point in points %}
{%- for history in point.histories %}
alter @vclk[pwl] = [ {{ history.clock }} ]
{%- for side, wave in history.side %}
alter @v{{ side }}[pwl] = [ {{ wave }} ]
{%- endfor %}
{%- for run in history.runs %}
alter @v{{ net }}[pwl] = [ {{ run.data }} ]
tran {{ step }} {{ history.stop }} 0 {{ maximum_step }}
{%- if transition %}
meas tran {{ run.name }}_delay trig v(clk) val={{ clock_level }} td={{ history.trigger_after }} rise=1 targ v(q) val={{ history.q_level }} td={{ history.target_after }} {{ history.q_edge }}=last
meas tran {{ run.name }}_before find v(q) at={{ history.before }}
meas tran {{ run.name }}_middle find v(q) at={{ history.middle }}
meas tran {{ run.name }}_end find v(q) at={{ history.end }}
{%- else %}
meas tran {{ run.name }}_before find v(q) at={{ history.before }}
meas tran {{ run.name }}_maximum max v(q) from={{ history.before }} to={{ history.end }}
meas tran {{ run.name }}_minimum min v(q) from={{ history.before }} to={{ history.end }}
{%- endif %}
{%- endfor %}
{%- endfor %}
{%- endfor %}
echo {{ marker }}
.endc
.end
