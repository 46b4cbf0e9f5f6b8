* ugram rc low-pass bench, r1 {{ resistance }} ohm
.options noinit
{% block extra %}{% endblock %}

vin in 0 pwl(0 0 {{ edge | n }} 0 {{ (edge + rise) | n }} {{ vdd | n }})
r1 in out {{ resistance | n }}
c1 out 0 1e-12

.control
set num_threads=1
option {% for key, value in iterations.items() %}{{ key }}={{ value }} {% endfor %}

{% for p in points %}
echo "ugram point {{ loop.index0 }} begin"
alter @c1[capacitance] = {{ p.load | n }}
delete all
stop after {{ p.steps }}
tran {{ p.tmax | n }} {{ p.tstop | n }} 0 {{ p.tmax | n }}
meas tran delay trig v(in) val={{ (vdd / 2) | n }} rise=1 targ v(out) val={{ (vdd / 2) | n }} rise=1
meas tran settle find v(out) at={{ p.t_last | n }}
echo "ugram point {{ loop.index0 }} end"
destroy all
{% endfor %}
.endc
.end
