* {{ cell }} at tt_025C_1v80: {{ title }}
.lib {{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {{ netlist }}
.temp 25
.options method=gear reltol=1e-4 trtol=1 chgtol=1e-16

vvpwr vpwr 0 {{ vdd }}
vvgnd vgnd 0 0
{% for net, values in sources.items() -%}
v{{ net }} {{ net }} 0 pwl({{ values | join(" ") }})
{% endfor -%}
xdut {{ connections | join(" ") }} {{ cell }}
cload {{ output }} 0 {{ load }}

.tran {{ step }} {{ stop }} 0 {{ step }}
{% if delay -%}
.meas tran delay trig v({{ input }}) val={{ half }} td={{ after }} {{ input_edge }}=1 targ v({{ output }}) val={{ half }} td={{ after }} {{ output_edge }}=1
{% endif -%}
.meas tran settled find v({{ output }}) at={{ settled_at }}
.meas tran final find v({{ output }}) at={{ stop }}
.end
