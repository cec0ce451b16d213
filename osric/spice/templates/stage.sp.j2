* OSRIC stage {{ stage }}: {{ driver }} {{ pin }} to {{ output }} into net {{ net }}, {{ receiver }} at every sink, {{ corner }}
{{ models }}
{% for copy in includes -%}
.include {{ copy }}
{% endfor -%}
.temp {{ temperature | num }}
.options method={{ method }} reltol={{ reltol | num }} chgtol={{ chgtol | num }} trtol={{ trtol | num }}

* supplies
{% for port, level in supplies -%}
v{{ port }} {{ port }} 0 {{ level | num }}
{% endfor %}
* input: one ramp a run; side inputs held at their stated levels
.param osric_from=0 osric_to={{ vdd | num }} osric_ramp_end={{ (start + runs[0].ramp) | num }}
vin in 0 pwl(0 {osric_from} {{ start | num }} {osric_from} {osric_ramp_end} {osric_to})
{% for side, level in sides -%}
vside_{{ side }} side_{{ side }} 0 {{ level | num }}
{% endfor %}
{% for copy in copies %}
* copy {{ copy.name }}: {{ copy.about }}
xdriver_{{ copy.name }} {{ copy.driver_ports | join(" ") }} {{ driver }}
{% for name, a, b, value in copy.resistors -%}
r{{ name }} {{ a }} {{ b }} {{ value | num }}k
{% endfor -%}
{% for name, node, value in copy.capacitors -%}
c{{ name }} {{ node }} 0 {{ value | num }}f
{% endfor -%}
{% for name, ports in copy.receivers -%}
x{{ name }} {{ ports | join(" ") }} {{ receiver }}
{% endfor %}
{% endfor %}
.control
{% for run in runs %}
{% set r = loop.index0 %}
* run {{ run.key }}: input {{ run.input }}s over {{ run.ramp | num }} s, outputs {{ run.output }}
alterparam osric_from={{ run.levels[0] | num }}
alterparam osric_to={{ run.levels[1] | num }}
alterparam osric_ramp_end={{ (start + run.ramp) | num }}
reset
tran {{ run.step | num }} {{ run.stop | num }} 0 {{ run.step | num }}
let osric_points = length(time)
echo "osric {{ run.key }} points $&osric_points"
{% for copy in copies %}
{% for label, node in copy.measured %}
meas tran r{{ r }}_{{ copy.name }}_{{ label }}_delay trig v(in) val={{ run.input_level | num }} {{ run.input }}=1 targ v({{ node }}) val={{ run.output_level | num }} {{ run.output }}=1
meas tran r{{ r }}_{{ copy.name }}_{{ label }}_slew trig v({{ node }}) val={{ run.slew_from | num }} {{ run.output }}=1 targ v({{ node }}) val={{ run.slew_to | num }} {{ run.output }}=1
echo "osric {{ run.key }}/{{ copy.name }}/{{ label }} delay $&r{{ r }}_{{ copy.name }}_{{ label }}_delay"
echo "osric {{ run.key }}/{{ copy.name }}/{{ label }} slew $&r{{ r }}_{{ copy.name }}_{{ label }}_slew"
{% endfor %}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
