* ugram slice clock to output: {{ slice }}, CLK to DOUT[0] over reads of stored data
{{ header }}
.include {{ netlist }}
.temp {{ temp }}
.options noinit

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
xslice {{ connections }} {{ slice }}
{% for name, level in levels %}
v{{ name }} {{ name }} 0 {{ level | n }}
{% endfor %}
vclk clk 0 pwl(0 {{ vdd }} 1e-9 {{ vdd }})
{% for name, level in driven %}
v{{ name }} {{ name }} 0 pwl(0 {{ level | n }} 1e-9 {{ level | n }})
{% endfor %}
cdout dout 0 1e-15

* stored data; CLK is high at time zero, so every word line is low and the cells hold it
.ic {% for node, level in cells %}v({{ node }})={{ level | n }} {% endfor %}


.control
{% include "_control.j2" %}
* keep only the vectors that the measures read
save v(clk) v(dout) v(xslice.clki) v(xslice.dout_q)

{% for p in points %}
echo "ugram point {{ loop.index0 }} begin"
{% for name, text in p.pwl %}
alter @v{{ name }}[pwl] = [ {{ text }} ]
{% endfor %}
alter @cdout[capacitance] = {{ p.load | n }}
{% include "_point.j2" %}
{% for edge in edges %}
{% set t = p["t_" ~ edge.name] %}
meas tran {{ edge.name }}_before find v(dout) at={{ t | n }}
meas tran cell_{{ edge.name }} trig v(clk) val={{ clock_threshold | n }} rise=1 td={{ t | n }} targ v(dout) val={{ edge.output_threshold | n }} {{ edge.name }}=1 td={{ t | n }}
meas tran {{ edge.name }}_transition trig v(dout) val={{ edge.slew_first | n }} {{ edge.name }}=1 td={{ t | n }} targ v(dout) val={{ edge.slew_second | n }} {{ edge.name }}=1 td={{ t | n }}
meas tran {{ edge.name }}_clki_transition trig v(xslice.clki) val={{ clki_slew_first | n }} rise=1 td={{ t | n }} targ v(xslice.clki) val={{ clki_slew_second | n }} rise=1 td={{ t | n }}
meas tran {{ edge.name }}_q_transition trig v(xslice.dout_q) val={{ edge.slew_first | n }} {{ edge.name }}=1 td={{ t | n }} targ v(xslice.dout_q) val={{ edge.slew_second | n }} {{ edge.name }}=1 td={{ t | n }}
meas tran {{ edge.name }}_buffer trig v(clk) val={{ clock_threshold | n }} rise=1 td={{ t | n }} targ v(xslice.clki) val={{ clki_output_threshold | n }} rise=1 td={{ t | n }}
meas tran {{ edge.name }}_register trig v(xslice.clki) val={{ clock_threshold | n }} rise=1 td={{ t | n }} targ v(xslice.dout_q) val={{ edge.output_threshold | n }} {{ edge.name }}=1 td={{ t | n }}
meas tran {{ edge.name }}_driver trig v(xslice.dout_q) val={{ edge.input_threshold | n }} {{ edge.name }}=1 td={{ t | n }} targ v(dout) val={{ edge.output_threshold | n }} {{ edge.name }}=1 td={{ t | n }}
{% endfor %}
meas tran settled find v(dout) at={{ p.t_last | n }}
echo "ugram point {{ loop.index0 }} end"
destroy all
{% endfor %}
.endc
.end
