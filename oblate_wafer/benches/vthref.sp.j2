* oblate-wafer threshold reference: gate-series source against the kit's own threshold knob
{{ header }}

{% for cell in cells %}{{ cell.text }}
{% endfor %}
{% for flavour in flavours %}
.subckt knob_{{ flavour.key }} d g s b
.param {{ flavour.knob_param }} = {{ flavour.knob_value }}
X0 d g s b {{ flavour.model }} w={{ w }} l={{ l }}
.ends knob_{{ flavour.key }}
{% endfor %}
vdd vdd 0 {{ vdd }}
vgn gn 0 {{ vgs }}
vgp gp 0 {{ vdd - vgs }}
{% for flavour in flavours %}{% set rail = 'vdd' if flavour.polarity == 'p' else '0' %}{% set drain = '0' if flavour.polarity == 'p' else 'vdd' %}{% set gate = 'gp' if flavour.polarity == 'p' else 'gn' %}
vnom_{{ flavour.key }} {{ drain }} dnom_{{ flavour.key }} 0
{{ flavour.nominal.line() }}
vsrc_{{ flavour.key }} {{ drain }} dsrc_{{ flavour.key }} 0
{{ flavour.shifted.line() }}
vknob_{{ flavour.key }} {{ drain }} dknob_{{ flavour.key }} 0
xknob_{{ flavour.key }} dknob_{{ flavour.key }} {{ gate }} {{ rail }} {{ rail }} knob_{{ flavour.key }}
{% endfor %}

.control
op
{% for flavour in flavours %}let id_nom_{{ flavour.key }} = i(vnom_{{ flavour.key }})
let id_src_{{ flavour.key }} = i(vsrc_{{ flavour.key }})
let id_knob_{{ flavour.key }} = i(vknob_{{ flavour.key }})
print id_nom_{{ flavour.key }} id_src_{{ flavour.key }} id_knob_{{ flavour.key }}
{% endfor %}
.endc
.end
