* ugram three-state bench: {{ cell }} {{ enable }} to {{ output }} ({{ mode }}, {{ data }} at {{ data_level | n }} V)
{{ header }}
.include {{ netlist }}
.temp {{ temp }}
.options noinit

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
x0 {{ connections }} {{ cell }}
venable {{ enable }} 0 pwl(0 0 1e-9 0)
vdata {{ data }} 0 {{ data_level | n }}
{% if clock %}
* the register in front of the driver takes the data at one fast clock edge
vclock {{ clock }} 0 pwl({{ clock_pwl }})
{% endif %}
{% if mode == "enable" %}
* the load starts at the other rail with the driver off
cload {{ output }} 0 1e-15
.ic v({{ output }})={{ start_level | n }}
{% if clock %}
* A switch holds the output at the other rail until just before the enable edge, because the driver's
* floating internal nodes share their charge with the output while the register moves its input.
vheld held 0 {{ start_level | n }}
vrelease release 0 pwl({{ release_pwl }})
shold {{ output }} held release 0 hold
.model hold sw vt={{ (vdd / 2) | n }} vh=0 ron=1 roff=1e12
{% endif %}
{% else %}
* a source holds the output while the driver turns off
vhold {{ output }} 0 {{ hold_level | n }}
{% endif %}

.control
{% include "_control.j2" %}
* keep only the vectors that the measures read
{% if mode == "enable" %}
save v({{ enable }}) v({{ output }})
{% else %}
save v({{ enable }}) vhold#branch
{% endif %}
{% for p in points %}
echo "ugram point {{ loop.index0 }} begin"
alter @venable[pwl] = [ {{ p.pwl }} ]
{% if mode == "enable" %}
alter @cload[capacitance] = {{ p.load | n }}
{% endif %}
{% include "_point.j2" %}
{% if mode == "enable" %}
meas tran start find v({{ output }}) at={{ p.t_edge | n }}
meas tran delay trig v({{ enable }}) val={{ enable_trigger | n }} fall=1 targ v({{ output }}) val={{ output_threshold | n }} {{ edge }}=1 td={{ p.t_edge | n }}
meas tran transition trig v({{ output }}) val={{ slew_first | n }} {{ edge }}=1 td={{ p.t_edge | n }} targ v({{ output }}) val={{ slew_second | n }} {{ edge }}=1 td={{ p.t_edge | n }}
meas tran settled find v({{ output }}) at={{ p.t_last | n }}
{% else %}
meas tran enabled find i(vhold) at={{ p.t_edge | n }}
let threshold = enabled * {{ share | n }}
meas tran delay trig v({{ enable }}) val={{ enable_trigger | n }} rise=1 targ i(vhold) val=$&threshold {{ current_edge }}=1 td={{ p.t_edge | n }}
meas tran remaining find i(vhold) at={{ p.t_last | n }}
{% endif %}
echo "ugram point {{ loop.index0 }} end"
destroy all
{% endfor %}
.endc
.end
