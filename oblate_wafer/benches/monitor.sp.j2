* oblate-wafer monitor, site {{ site }}, sample {{ sample }}
{{ header }}
{{ polycd }}
* ngspice's default gmin puts 1.8 pA across each replica's drain junction, two thirds of the nfet's off current
.option gmin=1e-15

{% for cell in cells %}{{ cell.text }}
{% endfor %}
vdd vdd 0 {{ vdd }}

* ring oscillator
{% for instance in ring %}{{ instance.line() }}
{% endfor %}
.ic {% for node in ring_nodes %}v({{ node }})={{ vdd if loop.index0 is even else 0 }} {% endfor %}

* off-state leakage replicas, drain current through a zero source
{% for instance in leak_n %}vleak_n{{ loop.index0 }} vdd {{ instance.nets[0] }} 0
{{ instance.line() }}
{% endfor %}
{% for instance in leak_p %}vleak_p{{ loop.index0 }} {{ instance.nets[0] }} 0 0
{{ instance.line() }}
{% endfor %}

.control
op
{% for line in readback %}{{ line }}
{% endfor %}
{% for instance in leak_n %}let leak_n{{ loop.index0 }} = i(vleak_n{{ loop.index0 }})
{% endfor %}{% for instance in leak_p %}let leak_p{{ loop.index0 }} = i(vleak_p{{ loop.index0 }})
{% endfor %}print {% for instance in leak_n %}leak_n{{ loop.index0 }} {% endfor %}{% for instance in leak_p %}leak_p{{ loop.index0 }} {% endfor %}

* the transient pauses past each crossing of half the supply and ends after the last measured rise;
* a condition on a node voltage adds no time point, so the measures see the points of a run to tstop
stop when v({{ ring_nodes[0] }}) < {{ vdd / 2 }}
tran {{ step }} {{ tstop }} 0 {{ step }} uic
repeat {{ settle + periods }}
delete all
stop when v({{ ring_nodes[0] }}) > {{ vdd / 2 }}
resume
delete all
stop when v({{ ring_nodes[0] }}) < {{ vdd / 2 }}
resume
end
delete all
stop when v({{ ring_nodes[0] }}) > {{ vdd / 2 }}
resume
meas tran t_first when v({{ ring_nodes[0] }})={{ vdd / 2 }} rise={{ settle + 1 }}
meas tran t_last when v({{ ring_nodes[0] }})={{ vdd / 2 }} rise={{ settle + 1 + periods }}
let freq = {{ periods }} / (t_last - t_first)
print freq
.endc
.end
