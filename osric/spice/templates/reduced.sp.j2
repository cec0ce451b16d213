* OSRIC reduced model{% if models | length > 1 %}s{% endif %} of net {{ net }}, {{ method }} projection, order {{ order }}{% if targets %}, built for {{ targets | join(", ") }}{% endif %}
.param tfull={{ points[0].full_ramp | num }} v0={{ points[0].start | num }} v1={{ points[0].end | num }}
vin in 0 pwl(0 {v0} {tfull*1p} {v1})

* states, each on 1 pF so that a transconductance in S is a rate in 1/ps
{% for model in models -%}
{% set s = model.suffix -%}
{% for state in model.states -%}
cz{{ state.index }}{{ s }} z{{ state.index }}{{ s }} 0 1p
{% for column, value in state.couplings -%}
gz{{ state.index }}_{{ column }}{{ s }} 0 z{{ state.index }}{{ s }} z{{ column }}{{ s }} 0 {{ value | num }}
{% endfor -%}
gz{{ state.index }}_in{{ s }} 0 z{{ state.index }}{{ s }} in 0 {{ state.input | num }}
{% endfor -%}
{% endfor %}
* outputs as transconductance sums into 1 Ohm
{% for model in models -%}
{% set s = model.suffix -%}
{% for output in model.outputs -%}
{% for column, value in output.weights -%}
gy{{ output.name }}_{{ column }} 0 {{ output.name }} z{{ column }}{{ s }} 0 {{ value | num }}
{% endfor -%}
ry{{ output.name }} {{ output.name }} 0 1
{% endfor -%}
{% endfor %}
{% include "control.sp.j2" %}
.end
