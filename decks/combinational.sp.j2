* ugram combinational arc bench: {{ cell }} {{ pin }} to {{ output }}
{{ header }}
.include {{ netlist }}
.temp {{ temp }}
.options noinit

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
x0 {{ connections }} {{ cell }}
vin {{ pin }} 0 pwl(0 0 1e-9 0)
{% for name, level in sides %}
vside_{{ name }} {{ name }} 0 {{ level }}
{% endfor %}
cload {{ output }} 0 1e-15

.control
{% include "_control.j2" %}
* keep only the vectors that the measures read
save v({{ pin }}) v({{ output }})
{% for p in points %}
echo "ugram point {{ loop.index0 }} begin"
alter @vin[pwl] = [ {{ p.pwl }} ]
alter @cload[capacitance] = {{ p.load | n }}
{% include "_point.j2" %}
meas tran cell_rise trig v({{ pin }}) val={{ rise_trigger | n }} {{ rise_from }}=1 targ v({{ output }}) val={{ output_rise_threshold | n }} rise=1 td={{ p.t_rise | n }}
meas tran rise_transition trig v({{ output }}) val={{ slew_rise_lower | n }} rise=1 td={{ p.t_rise | n }} targ v({{ output }}) val={{ slew_rise_upper | n }} rise=1 td={{ p.t_rise | n }}
meas tran cell_fall trig v({{ pin }}) val={{ fall_trigger | n }} {{ fall_from }}=1 targ v({{ output }}) val={{ output_fall_threshold | n }} fall=1 td={{ p.t_fall | n }}
meas tran fall_transition trig v({{ output }}) val={{ slew_fall_upper | n }} fall=1 td={{ p.t_fall | n }} targ v({{ output }}) val={{ slew_fall_lower | n }} fall=1 td={{ p.t_fall | n }}
meas tran settle_first find v({{ output }}) at={{ p.t_second | n }}
meas tran settle_last find v({{ output }}) at={{ p.t_last | n }}
echo "ugram point {{ loop.index0 }} end"
destroy all
{% endfor %}
.endc
.end
