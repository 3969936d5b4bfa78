* oblate-wafer readback, dl {{ dl_nm }} nm, dvth {{ dvth_mv }} mV
{{ header }}
{{ polycd }}

{% for cell in cells %}{{ cell.text }}
{% endfor %}
vdd vdd 0 {{ vdd }}
vin in 0 {{ vdd / 2 }}
{% for instance in instances %}{{ instance.line() }}
{% endfor %}

.control
op
{% for line in readback %}{{ line }}
{% endfor %}
.endc
.end
