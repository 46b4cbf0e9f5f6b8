* ugram slice clock: {{ slice }}, pulse widths and period over {{ operations }}
{{ header }}
.include {{ netlist }}
.temp {{ temp }}
* At a 20 ps step and the default trtol, ngspice stopped on timestep too small at clock edges of this deck;
* a tighter truncation error ran through at the same cost per simulated ns.
.options noinit trtol=1

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
xslice {{ connections }} {{ slice }}
voe_b oe_b 0 0
{% for name, text in first %}
v{{ name }} {{ name }} 0 pwl({{ text }})
{% endfor %}
cdout dout 0 {{ load | n }}

* Each probe holds the level DOUT had before its edge until the edge begins, follows DOUT until the
* read is judged, and then takes the new level, so that its delay measure always finds a crossing. The
* blend is linear in v(dout), because a switched expression stopped the transient on timestep too small.
{% for probe in probes %}
b{{ probe.name }} {{ probe.name }} 0 v = {{ probe.old | n }} + v({{ probe.start }}) * (v(dout) - {{ probe.old | n }}) + v({{ probe.cut }}) * ({{ probe.new | n }} - v(dout))
{% endfor %}

* stored data and a write enable register at 0; CLK is high at time zero, so every word line is low
.ic {% for node, level in initial %}v({{ node }})={{ level | n }} {% endfor %}


.control
{% include "_control.j2" %}
* keep only the vectors that the measures read
save v(clk) v(dout){% for probe in probes %} v({{ probe.name }}){% endfor %}


{% for p in points %}
echo "ugram point {{ loop.index0 }} begin"
{% for name, text in p.pwl %}
alter @v{{ name }}[pwl] = [ {{ text }} ]
{% endfor %}
{% include "_point.j2" %}
{% for name, time in p.judge %}
meas tran {{ name }} find v(dout) at={{ time | n }}
{% endfor %}
{% for delay in p.delays %}
meas tran {{ delay.name }} trig v(clk) val={{ clock_threshold | n }} rise=1 td={{ delay.start | n }} targ v({{ delay.probe }}) val={{ delay.threshold | n }} {{ delay.edge }}=1 td={{ delay.start | n }}
{% endfor %}
echo "ugram point {{ loop.index0 }} end"
destroy all
{% endfor %}
.endc
.end
