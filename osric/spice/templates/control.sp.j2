.control
{% for point in points -%}
{% set p = loop.index -%}
alterparam tfull={{ point.full_ramp | num }}
alterparam v0={{ point.start | num }}
alterparam v1={{ point.end | num }}
reset
tran {{ point.step | num }}p {{ point.stop | num }}p 0 {{ point.step | num }}p
{% for label, node in measured -%}
meas tran d{{ p }}_{{ loop.index }} trig v(in) val={{ point.input_level | num }} {{ point.sense }}=1 targ v({{ node }}) val={{ point.output_level | num }} {{ point.sense }}=1
meas tran s{{ p }}_{{ loop.index }} trig v({{ node }}) val={{ point.slew_first | num }} {{ point.sense }}=1 targ v({{ node }}) val={{ point.slew_second | num }} {{ point.sense }}=1
echo "osric {{ point.key }} {{ label }} $&d{{ p }}_{{ loop.index }} $&s{{ p }}_{{ loop.index }}"
{% endfor -%}
{% endfor -%}
.endc
