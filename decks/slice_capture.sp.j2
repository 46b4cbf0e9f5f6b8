* ugram slice capture: {{ cell }}, CLK to the {{ pin }} register's output {{ output }}
{{ header }}
.include {{ netlist }}
.temp {{ temp }}
.options noinit

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
xslice {{ connections }} {{ cell }}
{% for name, level in levels %}
v{{ name }} {{ name }} 0 {{ level | n }}
{% endfor %}
vclock {{ clock }} 0 pwl(0 {{ vdd }} 1e-9 {{ vdd }})
vdata {{ data }} 0 pwl(0 0 1e-9 0)
cdout {{ dout }} 0 {{ dout_load | n }}

* stored data; CLK is high at time zero, so every word line is low and the cells hold it
.ic {% for node, level in cells %}v({{ node }})={{ level | n }} {% endfor %}


.control
{% include "_control.j2" %}
* keep only the vectors that the measures read
save v({{ clock }}) v({{ data }}) v({{ output }})
{% for p in points %}
echo "ugram point {{ loop.index0 }} begin"
alter @vclock[pwl] = [ {{ p.clock_pwl }} ]
alter @vdata[pwl] = [ {{ p.data_pwl }} ]
{% include "_point.j2" %}
{% include "_register_measures.j2" %}
echo "ugram point {{ loop.index0 }} end"
destroy all
{% endfor %}
.endc
.end
