* ugram slice operating point: {{ slice }} with every input held at a DC level
{{ header }}
.include {{ netlist }}
.temp {{ temp }}
.options noinit

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
xslice {{ connections }} {{ slice }}
{% for name, level in inputs %}
v{{ name }} {{ name }} 0 {{ level | n }}
{% endfor %}

.ic {% for node, level in cells %}v({{ node }})={{ level | n }} {% endfor %}

.control
set num_threads=1
option {% for key, value in iterations.items() %}{{ key }}={{ value }} {% endfor %}

save {% for node, _ in cells %}v({{ node }}) {% endfor %}

{% for p in points %}
echo "ugram point {{ loop.index0 }} begin"
delete all
stop after {{ p.steps }}
* the transient's operating point holds the .ic values, which a bare op would ignore
tran {{ p.tmax | n }} {{ p.tstop | n }} 0 {{ p.tmax | n }}
{% for name, node in p.probes %}
meas tran {{ name }} find v({{ node }}) at={{ p.t_last | n }}
{% endfor %}
echo "ugram point {{ loop.index0 }} end"
destroy all
{% endfor %}
.endc
.end
