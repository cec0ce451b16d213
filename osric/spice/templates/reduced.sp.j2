* OSRIC reduced model of net {{ net }}, {{ method }} projection, order {{ order }}{% if target %}, built for {{ target }}{% endif %}
.param tfull={{ points[0].full_ramp | num }} v0={{ points[0].start | num }} v1={{ points[0].end | num }}
vin in 0 pwl(0 {v0} {tfull*1p} {v1})

* states, each on 1 pF so that a transconductance in S is a rate in 1/ps
{% for state in states -%}
cz{{ state.index }} z{{ state.index }} 0 1p
{% for column, value in state.couplings -%}
gz{{ state.index }}_{{ column }} 0 z{{ state.index }} z{{ column }} 0 {{ value | num }}
{% endfor -%}
gz{{ state.index }}_in 0 z{{ state.index }} in 0 {{ state.input | num }}
{% endfor %}
* outputs as transconductance sums into 1 Ohm
{% for output in outputs -%}
{% for column, value in output.weights -%}
gy{{ output.name }}_{{ column }} 0 {{ output.name }} z{{ column }} 0 {{ value | num }}
{% endfor -%}
ry{{ output.name }} {{ output.name }} 0 1
{% endfor %}
{% include "control.sp.j2" %}
.end
