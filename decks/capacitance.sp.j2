* ugram pin capacitance bench: {{ cell }} {{ pin }}
{{ header }}
.include {{ netlist }}
.temp {{ temp }}
.options noinit

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
x0 {{ connections }} {{ cell }}
vin {{ pin }} 0 pwl(0 0 1e-9 0)
{% for name in sides %}
vside_{{ name }} {{ name }} 0 0
{% endfor %}
{% for name in outputs %}
cload_{{ name }} {{ name }} 0 {{ load | n }}
{% endfor %}
{% if clock %}
* one fast clock edge sets the registers before the measured edges
vclock {{ clock }} 0 pwl({{ clock_pwl }})
{% endif %}
{% if initial %}
.ic{% for name, level in initial %} v({{ name }})={{ level | n }}{% endfor %}

{% endif %}

.control
{% include "_control.j2" %}
* keep only the vectors that the measures read
save vin#branch{% for _, target in probes %} v({{ target }}){% endfor %}

{% for p in points %}
echo "ugram point {{ loop.index0 }} begin"
alter @vin[pwl] = [ {{ p.pwl }} ]
{% for name, level in p.sides %}
alter vside_{{ name }} dc = {{ level | n }}
{% endfor %}
{% include "_point.j2" %}
meas tran charge_rise integ i(vin) from={{ p.t_rise | n }} to={{ p.t_fall | n }}
meas tran charge_fall integ i(vin) from={{ p.t_fall | n }} to={{ p.t_last | n }}
{% for name, target in probes %}
meas tran {{ name }} find v({{ target }}) at={{ p.t_rise | n }}
{% endfor %}
echo "ugram point {{ loop.index0 }} end"
destroy all
{% endfor %}
.endc
.end
