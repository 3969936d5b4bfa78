* oblate-wafer {% if path %}timed path through a {% endif %}read slice of {{ macro }}, {{ label }}
* KLU takes a fifth off the slice's transient against ngspice's own sparse solver
.option klu
{{ header }}
{{ knobs }}
{{ card }}

vdd vdd 0 {{ vdd }}

* clock and inputs of port 1, clock ramp {{ "%.4g"|format(ramp * 1e12) }} ps
vclk1 {{ nodes.clk }} 0 pwl({{ clock }})
vcsb1 {{ nodes.csb }} 0 {{ csb }}
{% for name, node, wave in address %}v{{ name }} {{ node }} 0 pwl({{ wave }})
{% endfor %}
{% if path %}{% for line in path.lines %}{{ line }}
{% endfor %}{% else %}cload {{ nodes.dout }} 0 {{ load }}
{% endif %}
* stored data: each storage node is pulled to its level and let go before the first clock edge,
* because an .ic on every node stalls the operating point
.model ow_set sw vt={{ vdd / 2 }} vh=0 ron=100 roff=1e15
{% if capture_at %}* the levels are taken at a time point of their own, because levels interpolated between two points
* are no state of the circuit, and a one-read deck from such levels took gmin stepping at its operating point
vset ow_set 0 pwl(0 {{ vdd }} {{ release }} {{ vdd }} {{ release + 50e-12 }} 0 {{ capture_at }} 0)
{% else %}vset ow_set 0 pwl(0 {{ vdd }} {{ release }} {{ vdd }} {{ release + 50e-12 }} 0)
{% endif %}{% for node, level in storage %}sset{{ loop.index }} {{ node }} {{ level }} ow_set 0 ow_set
{% endfor %}{% if initial %}
* levels that the first read of the opposite data leaves, from the two-read deck at the nominal die
{% for line in initial %}{{ line }}
{% endfor %}{% endif %}

* read current: a copy of the second read's cell, wordline and bitlines at the supply
vbl_copy bl_copy 0 {{ vdd }}
vbr_copy br_copy 0 {{ vdd }}

* devices: {{ kept }} kept, {{ loads }} load, {{ copies }} in the cell copy
{% for line in devices %}{{ line }}
{% endfor %}

.control
* largest step {{ step }} s, set by the step's convergence run
{% if stop %}stop when time > {{ stop.after }} when v({{ nodes.dout }}) < {{ stop.level }}
{% endif %}tran {{ step }} {{ tstop }} 0 {{ step }}
meas tran clk_read when v({{ nodes.clk }})={{ levels.clock_fall }} fall={{ reads }}
meas tran clk_reset when v({{ nodes.clk }})={{ levels.clock_rise }} rise={{ reads + 1 }}
{% if reads == 2 %}meas tran first_read_peak max v({{ nodes.dout }}) from={{ windows.first[0] }} to={{ windows.first[1] }}
let first_read_max_v = first_read_peak
print first_read_max_v
{% endif %}{% for node in captured %}meas tran level_{{ loop.index0 }} find v({{ node }}) at={{ capture_at }}
{% endfor %}{% if arcs %}meas tran sense_enable when v({{ nodes.sense }})={{ levels.half }} rise=1 td={{ windows.second[0] }}
let sense_delay = sense_enable - clk_read
print sense_delay
{% endif %}{% if value == 1 and arcs %}meas tran dout_read when v({{ nodes.dout }})={{ levels.out_rise }} rise=1 td={{ windows.second[0] }}
meas tran read_lower when v({{ nodes.dout }})={{ levels.rise_lower }} rise=1 td={{ windows.second[0] }}
meas tran read_upper when v({{ nodes.dout }})={{ levels.rise_upper }} rise=1 td={{ windows.second[0] }}
meas tran dout_reset when v({{ nodes.dout }})={{ levels.out_fall }} fall=1 td={{ windows.reset[0] }}
meas tran reset_upper when v({{ nodes.dout }})={{ levels.fall_upper }} fall=1 td={{ windows.reset[0] }}
meas tran reset_lower when v({{ nodes.dout }})={{ levels.fall_lower }} fall=1 td={{ windows.reset[0] }}
let read_delay = dout_read - clk_read
let read_slew = (read_upper - read_lower) / {{ derate }}
let reset_delay = dout_reset - clk_reset
let reset_slew = (reset_lower - reset_upper) / {{ derate }}
print read_delay read_slew reset_delay reset_slew
{% else %}meas tran second_read_peak max v({{ nodes.dout }}) from={{ windows.second[0] }} to={{ windows.second[1] }}
let second_read_max_v = second_read_peak
print second_read_max_v
{% endif %}meas tran copy_current find i({{ nodes.copy_source }}) at={{ windows.current }}
meas tran read_node_v find v({{ nodes.copy_low }}) at={{ windows.current }}
let read_current = -copy_current
print read_current
{% for line in readback %}{{ line }}
{% endfor %}{% if path %}{% for line in path.control %}{{ line }}
{% endfor %}{% endif %}
.endc
.end
