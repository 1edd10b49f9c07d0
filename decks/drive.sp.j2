* uglis drive {{ section }}
.lib "{{ models }}" {{ section }}
{%- for path in includes %}
.include "{{ path }}"
{%- endfor %}
.temp {{ temperature }}

vnmos nmos_drain 0 {{ vdd }}
vnmos_gate nmos_gate 0 {{ vdd }}
xnmos nmos_drain nmos_gate 0 0 {{ nmos }} w={{ nmos_width }} l={{ length }}
vpmos pmos_source 0 {{ vdd }}
xpmos 0 0 pmos_source pmos_source {{ pmos }} w={{ pmos_width }} l={{ length }}
.end
