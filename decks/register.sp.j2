* ugram register bench: {{ cell }} {{ clock }} to {{ output }}
{{ header }}
.include {{ netlist }}
.temp {{ temp }}
.options noinit

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
x0 {{ connections }} {{ cell }}
vclock {{ clock }} 0 pwl(0 0 1e-9 0)
vdata {{ data }} 0 pwl(0 0 1e-9 0)
{% for name, level in sides %}
vside_{{ name }} {{ name }} 0 {{ level | n }}
{% endfor %}
cload {{ output }} 0 1e-15

.control
{% include "_control.j2" %}
* keep only the vectors that the measures read
save v({{ clock }}) v({{ data }}) v({{ output }})
{% for p in points %}
echo "ugram point {{ loop.index0 }} begin"
alter @vclock[pwl] = [ {{ p.clock_pwl }} ]
alter @vdata[pwl] = [ {{ p.data_pwl }} ]
alter @cload[capacitance] = {{ p.load | n }}
{% include "_point.j2" %}
{% include "_register_measures.j2" %}
echo "ugram point {{ loop.index0 }} end"
destroy all
{% endfor %}
.endc
.end
