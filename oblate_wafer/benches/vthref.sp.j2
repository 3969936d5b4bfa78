* oblate-wafer threshold reference: gate-series source against the kit's own threshold knob
{{ header }}

{% for cell in cells %}{{ cell.text }}
{% endfor %}
{% for knob in knobs %}.subckt knob_{{ knob.key }} d g s b
.param {{ knob.parameter }} = {{ knob.value }}
X0 d g s b {{ knob.model }} w={{ w }} l={{ l }}
.ends knob_{{ knob.key }}
{% endfor %}
vdd vdd 0 {{ vdd }}
{% for node, volts in gates %}v{{ node }} {{ node }} 0 {{ volts }}
{% endfor %}
{% for row in rows %}v{{ row.name }} {{ row.supply }} d{{ row.name }} 0
{{ row.device }}
{% endfor %}

.control
op
{% for line in readback %}{{ line }}
{% endfor %}{% for row in rows %}let id_{{ row.name }} = i(v{{ row.name }})
{% endfor %}print {% for row in rows %}id_{{ row.name }} {% endfor %}

.endc
.end
