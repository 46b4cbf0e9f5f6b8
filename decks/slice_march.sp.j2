* ugram slice march: {{ slice }}, {{ operations }} operations at a {{ period | n }} s clock
{{ header }}
.include {{ netlist }}
.temp {{ temp }}
.options noinit

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
xslice {{ connections }} {{ slice }}
{% for name, text in sources %}
v{{ name }} {{ name }} 0 pwl({{ text }})
{% endfor %}
cdout dout 0 {{ load | n }}
{% for name, expression in probes %}
b{{ name }} {{ name }} 0 v={{ expression }}
{% endfor %}

* every cell starts at 0; the march writes each one before it reads it
.ic {% for node in cells %}v({{ node }})=0 v({{ node }}b)={{ vdd }} {% endfor %}

.control
{% include "_control.j2" %}
* keep only the vectors that the measures read
save v(dout){% for line in bit_lines %} v({{ line }}){% endfor %}{% for name, _ in probes %} v({{ name }}){% endfor %}{% for node in saved %} v({{ node }}){% endfor %}


{% for p in points %}
echo "ugram point {{ loop.index0 }} begin"
{% include "_point.j2" %}
{% for name, time in p.dout %}
meas tran {{ name }} find v(dout) at={{ time | n }}
{% endfor %}
{% for name, line, time in p.samples %}
meas tran {{ name }} find v({{ line }}) at={{ time | n }}
{% endfor %}
{% for text in p.in_place %}
{{ text }}
{% endfor %}
echo "ugram point {{ loop.index0 }} end"
destroy all
{% endfor %}
.endc
.end
