* oblate-wafer ring reference: rewritten ring at zero offset beside the kit cell's own ring
{{ header }}

{{ kit_cell }}
{% for cell in cells %}{{ cell.text }}
{% endfor %}
vdd vdd 0 {{ vdd }}

{% for instance in ring %}{{ instance.line() }}
{% endfor %}
{% for line in kit_ring %}{{ line }}
{% endfor %}
.ic {% for node in ring_nodes %}v({{ node }})={{ vdd if loop.index0 is even else 0 }} {% endfor %}{% for node in kit_nodes %}v({{ node }})={{ vdd if loop.index0 is even else 0 }} {% endfor %}

.control
op
{% for line in readback %}{{ line }}
{% endfor %}
tran {{ step }} {{ tstop }} 0 {{ step }} uic
meas tran a_first when v({{ ring_nodes[0] }})={{ vdd / 2 }} rise={{ settle + 1 }}
meas tran a_last when v({{ ring_nodes[0] }})={{ vdd / 2 }} rise={{ settle + 1 + periods }}
meas tran b_first when v({{ kit_nodes[0] }})={{ vdd / 2 }} rise={{ settle + 1 }}
meas tran b_last when v({{ kit_nodes[0] }})={{ vdd / 2 }} rise={{ settle + 1 + periods }}
let freq_rewritten = {{ periods }} / (a_last - a_first)
let freq_kit = {{ periods }} / (b_last - b_first)
print freq_rewritten freq_kit
.endc
.end
