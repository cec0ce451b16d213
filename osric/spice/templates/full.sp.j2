* OSRIC full RC network of net {{ net }}
.param tfull={{ points[0].full_ramp | num }} v0={{ points[0].start | num }} v1={{ points[0].end | num }}
vin in 0 pwl(0 {v0} {tfull*1p} {v1})

* wire
{% for name, a, b, value in resistors -%}
r{{ name }} {{ a }} {{ b }} {{ value | num }}k
{% endfor -%}
{% for name, node, value in capacitors -%}
c{{ name }} {{ node }} 0 {{ value | num }}f
{% endfor %}
{% include "control.sp.j2" %}
.end
