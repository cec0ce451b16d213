* OSRIC arc {{ cell }} {{ pin }} to {{ output }}, {{ sense }}, {{ corner }}
{% include "cell.sp.j2" %}
* related pin rises, then falls
.param osric_rise_start={{ points[0].rise_start | num }} osric_rise_end={{ points[0].rise_end | num }}
.param osric_fall_start={{ points[0].fall_start | num }} osric_fall_end={{ points[0].fall_end | num }}
.param osric_load={{ points[0].load | num }}
v{{ pin }} {{ pin }} 0 pwl(0 0 {osric_rise_start} 0 {osric_rise_end} {{ vdd | num }} {osric_fall_start} {{ vdd | num }} {osric_fall_end} 0)
{% for side, level in side_inputs -%}
v{{ side }} {{ side }} 0 {{ level | num }}
{% endfor -%}
cload {{ output }} 0 {osric_load}

{% macro slews(tag, prefix) -%}
{% for name, edge in (("a", edge_a), ("b", edge_b)) -%}
meas tran {{ tag }}_{{ prefix }}slew_{{ name }} trig v({{ output }}) val={{ edge.slew_from | num }} {{ edge.output }}=1 targ v({{ output }}) val={{ edge.slew_to | num }} {{ edge.output }}=1
{% endfor -%}
{%- endmacro -%}

{% macro measured(tag, point) -%}
tran $osric_step $osric_stop 0 $osric_step
{{ slews(tag, "") -}}
{% for name, edge in (("a", edge_a), ("b", edge_b)) -%}
meas tran {{ tag }}_delay_{{ name }} trig v({{ pin }}) val={{ edge.input_level | num }} {{ edge.input }}=1 targ v({{ output }}) val={{ edge.output_level | num }} {{ edge.output }}=1
{% endfor -%}
{% for supply in powered -%}
meas tran {{ tag }}_charge_a_{{ supply | lower }} integ i(v{{ supply }}) from={{ point.rise_start | num }} to=$osric_fall_start
meas tran {{ tag }}_charge_b_{{ supply | lower }} integ i(v{{ supply }}) from=$osric_fall_start to=$osric_end
meas tran {{ tag }}_current_a_{{ supply | lower }} avg i(v{{ supply }}) from=$osric_quiet_a to=$osric_fall_start
meas tran {{ tag }}_current_b_{{ supply | lower }} avg i(v{{ supply }}) from=$osric_quiet_b to=$osric_end
{% endfor -%}
{%- endmacro -%}

.control
{% if until is not none -%}
set osric_reached = 0
{% endif -%}
{% for point in points -%}
{% set tag = "p" ~ loop.index0 -%}
* {{ point.transition_ps | num }} ps, {{ point.load_ff | num }} fF
{% if until is not none and not loop.first -%}
if $osric_reached = 0
{% endif -%}
alterparam osric_rise_start={{ point.rise_start | num }}
alterparam osric_rise_end={{ point.rise_end | num }}
alterparam osric_fall_start={{ point.fall_start | num }}
alterparam osric_fall_end={{ point.fall_end | num }}
alterparam osric_load={{ point.load | num }}
reset
{% if point.step is none -%}
tran {{ point.probe_step | num }} {{ point.stop | num }} 0 {{ point.probe_step | num }}
{{ slews(tag, "probe_") -}}
compose {{ tag }}_spans values {{ point.ramp | num }} $&{{ tag }}_probe_slew_a $&{{ tag }}_probe_slew_b
let {{ tag }}_step = vecmin({{ tag }}_spans) * {{ probe_share | num }}
compose {{ tag }}_probe values $&{{ tag }}_probe_slew_a $&{{ tag }}_probe_slew_b
let {{ tag }}_settle = {{ point.settle_base | num }} + {{ settle_slews | num }} * vecmax({{ tag }}_probe)
let {{ tag }}_fall_start = {{ point.rise_end | num }} + {{ tag }}_settle
let {{ tag }}_end = {{ tag }}_fall_start + {{ point.ramp_fall | num }} + {{ tag }}_settle
set osric_step = "$&{{ tag }}_step"
set osric_fall_start = "$&{{ tag }}_fall_start"
let {{ tag }}_value = {{ tag }}_fall_start + {{ point.ramp_fall | num }}
set osric_fall_end = "$&{{ tag }}_value"
set osric_end = "$&{{ tag }}_end"
let {{ tag }}_value = {{ tag }}_end + {{ point.ramp | num }}
set osric_stop = "$&{{ tag }}_value"
let {{ tag }}_value = {{ tag }}_fall_start - {{ quiet | num }} * {{ tag }}_settle
set osric_quiet_a = "$&{{ tag }}_value"
let {{ tag }}_value = {{ tag }}_end - {{ quiet | num }} * {{ tag }}_settle
set osric_quiet_b = "$&{{ tag }}_value"
destroy all
alterparam osric_fall_start=$osric_fall_start
alterparam osric_fall_end=$osric_fall_end
reset
{{ measured(tag, point) -}}
* once more, should the slews have come out shorter than the probe's
compose {{ tag }}_spans values {{ point.ramp | num }} $&{{ tag }}_slew_a $&{{ tag }}_slew_b
let {{ tag }}_least = vecmin({{ tag }}_spans)
if $osric_step > {{ tag }}_least * {{ step_rule | num }}
let {{ tag }}_step = {{ tag }}_least * {{ probe_share | num }}
set osric_step = "$&{{ tag }}_step"
destroy all
{{ measured(tag, point) -}}
end
{% else -%}
set osric_step = "{{ point.step | num }}"
set osric_fall_start = "{{ point.fall_start | num }}"
set osric_end = "{{ point.end | num }}"
set osric_stop = "{{ point.stop | num }}"
set osric_quiet_a = "{{ (point.fall_start - quiet * point.settle) | num }}"
set osric_quiet_b = "{{ (point.end - quiet * point.settle) | num }}"
{{ measured(tag, point) -}}
{% endif -%}
echo "osric {{ tag }} step $osric_step"
echo "osric {{ tag }} fall_start $osric_fall_start"
echo "osric {{ tag }} end $osric_end"
{% for name in measures[3:] -%}
echo "osric {{ tag }} {{ name }} $&{{ tag }}_{{ name }}"
{% endfor -%}
{% if until is not none -%}
if {{ tag }}_slew_a >= {{ until | num }}
set osric_reached = 1
end
if {{ tag }}_slew_b >= {{ until | num }}
set osric_reached = 1
end
{% endif -%}
destroy all
{% if until is not none and not loop.first -%}
end
{% endif -%}
{% endfor -%}
quit
.endc
.end
