* OSRIC arc {{ cell }} {{ pin }} to {{ output }}, {{ sense }}, {{ corner }}
{% include "cell.sp.j2" %}
.options method={{ method }} reltol={{ reltol | num }} chgtol={{ chgtol | num }} trtol={{ trtol | num }}

* related pin: one ramp a run, rising for edge a and falling for edge b
.param osric_from=0 osric_to={{ vdd | num }}
.param osric_start={{ points[0].start | num }} osric_ramp_end={{ (points[0].start + points[0].ramp_a) | num }}
.param osric_load={{ points[0].load | num }}
v{{ pin }} {{ pin }} 0 pwl(0 {osric_from} {osric_start} {osric_from} {osric_ramp_end} {osric_to})
{% for side, level in side_inputs -%}
v{{ side }} {{ side }} 0 {{ level | num }}
{% endfor -%}
cload {{ output }} 0 {osric_load}

{% macro edge_measures(tag, name, edge, prefix) -%}
meas tran {{ tag }}_{{ prefix }}slew_{{ name }} trig v({{ output }}) val={{ edge.slew_from | num }} {{ edge.output }}=1 targ v({{ output }}) val={{ edge.slew_to | num }} {{ edge.output }}=1
meas tran {{ tag }}_{{ prefix }}delay_{{ name }} trig v({{ pin }}) val={{ edge.input_level | num }} {{ edge.input }}=1 targ v({{ output }}) val={{ edge.output_level | num }} {{ edge.output }}=1
{%- endmacro %}

{#- a probe whose output has not crossed its far slew threshold by the end of its window runs
    again over a window twice as long, at most max_doublings times; past that the session prints
    the last window and stops, and the characterisation with it -#}
{% macro probe(tag, name, edge, point) -%}
set osric_probe_step = "{{ point.probe_step | num }}"
set osric_probe_stop = "{{ point.stop(name) | num }}"
set osric_doublings = 0
tran $osric_probe_step $osric_probe_stop 0 $osric_probe_step
{{ short(tag, edge) }}
while $osric_short = 1
if $osric_doublings ge {{ max_doublings }}
break
end
let {{ tag }}_value = 2 * $osric_probe_step
set osric_probe_step = "$&{{ tag }}_value"
let {{ tag }}_value = 2 * $osric_probe_stop
set osric_probe_stop = "$&{{ tag }}_value"
let {{ tag }}_value = $osric_doublings + 1
set osric_doublings = "$&{{ tag }}_value"
destroy all
tran $osric_probe_step $osric_probe_stop 0 $osric_probe_step
{{ short(tag, edge) }}
end
if $osric_short = 1
echo "osric {{ tag }} unsettled_{{ name }} $osric_probe_stop"
quit
end
{%- endmacro %}

{% macro short(tag, edge) -%}
{% if edge.output == "rise" -%}
let {{ tag }}_value = vecmax(v({{ output }})) lt {{ edge.slew_to | num }}
{% else -%}
let {{ tag }}_value = vecmin(v({{ output }})) gt {{ edge.slew_to | num }}
{% endif -%}
set osric_short = "$&{{ tag }}_value"
{%- endmacro %}

{#- compose reads "values a -b" as a - b, so each value stands in parentheses -#}

{#- a charge window opens one step before its ramp, or at the run's start, in the quiet time, so that it never starts on the ramp's corner -#}
{% macro measured(tag, name, edge, point) -%}
tran $osric_step $osric_stop 0 $osric_step
let {{ tag }}_points_{{ name }} = length(time)
{{ edge_measures(tag, name, edge, "") }}
let {{ tag }}_value = {{ point.start | num }} - $osric_step
compose {{ tag }}_open values (0) ($&{{ tag }}_value)
let {{ tag }}_value = vecmax({{ tag }}_open)
set osric_open = "$&{{ tag }}_value"
let {{ tag }}_value = {{ delay_share | num }} * {{ tag }}_delay_{{ name }}
compose {{ tag }}_scale values ($&{{ tag }}_slew_{{ name }}) ($&{{ tag }}_value)
let {{ tag }}_value = $osric_end - {{ quiet_slews | num }} * vecmax({{ tag }}_scale)
set osric_quiet = "$&{{ tag }}_value"
{% for supply in powered -%}
meas tran {{ tag }}_charge_{{ name }}_{{ supply | lower }} integ i(v{{ supply }}) from=$osric_open to=$osric_end
meas tran {{ tag }}_current_{{ name }}_{{ supply | lower }} avg i(v{{ supply }}) from=$osric_quiet to=$osric_end
{% endfor -%}
{%- endmacro -%}

{% macro edge_run(tag, name, edge, point, ramp, cross, levels) -%}
* edge {{ name }}: input {{ edge.input }}s, output {{ edge.output }}s
alterparam osric_from={{ levels[0] | num }}
alterparam osric_to={{ levels[1] | num }}
alterparam osric_ramp_end={{ (point.start + ramp) | num }}
alterparam osric_load={{ point.load | num }}
reset
{% if until is not none -%}
{{ probe(tag, name, edge, point) }}
{{ edge_measures(tag, name, edge, "") }}
echo "osric {{ tag }} slew_{{ name }} $&{{ tag }}_slew_{{ name }}"
echo "osric {{ tag }} doublings_{{ name }} $osric_doublings"
if {{ tag }}_slew_{{ name }} >= {{ until | num }}
set osric_reached = 1
end
{% else -%}
{% if not point.fixed -%}
{{ probe(tag, name, edge, point) }}
{{ edge_measures(tag, name, edge, "probe_") }}
* the window ends once the output has settled
let {{ tag }}_step = {{ tag }}_probe_slew_{{ name }} * {{ probe_share | num }}
let {{ tag }}_cross = {{ (point.start + cross) | num }} + {{ tag }}_probe_delay_{{ name }}
compose {{ tag }}_late values ({{ (point.start + ramp) | num }}) ($&{{ tag }}_cross)
let {{ tag }}_value = {{ delay_share | num }} * {{ tag }}_probe_delay_{{ name }}
compose {{ tag }}_scale values ($&{{ tag }}_probe_slew_{{ name }}) ($&{{ tag }}_value)
let {{ tag }}_end = vecmax({{ tag }}_late) + {{ settle_slews | num }} * vecmax({{ tag }}_scale)
set osric_step = "$&{{ tag }}_step"
set osric_end = "$&{{ tag }}_end"
let {{ tag }}_value = {{ tag }}_end + {{ stop_steps | num }} * {{ tag }}_step
set osric_stop = "$&{{ tag }}_value"
destroy all
{{ measured(tag, name, edge, point) -}}
* once more, should the transition have come out shorter than the probe's
if $osric_step > {{ tag }}_slew_{{ name }} * {{ step_rule | num }}
let {{ tag }}_step = {{ tag }}_slew_{{ name }} * {{ probe_share | num }}
set osric_step = "$&{{ tag }}_step"
let {{ tag }}_value = $osric_end + {{ stop_steps | num }} * {{ tag }}_step
set osric_stop = "$&{{ tag }}_value"
destroy all
{{ measured(tag, name, edge, point) -}}
end
{% else -%}
set osric_step = "{{ (point.step_a if name == "a" else point.step_b) | num }}"
set osric_end = "{{ (point.end_a if name == "a" else point.end_b) | num }}"
set osric_stop = "{{ point.stop(name) | num }}"
set osric_doublings = 0
{{ measured(tag, name, edge, point) -}}
{% endif -%}
echo "osric {{ tag }} step_{{ name }} $osric_step"
echo "osric {{ tag }} doublings_{{ name }} $osric_doublings"
echo "osric {{ tag }} end_{{ name }} $osric_end"
{% for measure in vectors[name] -%}
echo "osric {{ tag }} {{ measure }} $&{{ tag }}_{{ measure }}"
{% endfor -%}
{% endif -%}
destroy all
{%- endmacro %}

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
{{ edge_run(tag, "a", edge_a, point, point.ramp_a, point.cross_a, (0, vdd)) }}
{{ edge_run(tag, "b", edge_b, point, point.ramp_b, point.cross_b, (vdd, 0)) }}
{% if until is not none and not loop.first -%}
end
{% endif -%}
{% endfor -%}
quit
.endc
.end
