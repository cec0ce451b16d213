* OSRIC logic of {{ cell }}, {{ corner }}
{% include "cell.sp.j2" %}
* inputs, and a weak pull on the output
{% for pin in inputs -%}
v{{ pin }} {{ pin }} 0 dc 0
{% endfor -%}
rpull {{ output }} osric_pull {{ pull | num }}
vpull osric_pull 0 dc 0

.control
{% for vector in vectors -%}
{% set tag = "v" ~ loop.index0 -%}
* {{ vector.when }}
{% for pin, level in vector.levels -%}
alter v{{ pin }} dc={{ level | num }}
{% endfor -%}
{% for name, level in (("down", 0), ("up", vdd)) -%}
alter vpull dc={{ level | num }}
op
let {{ tag }}_{{ name }} = v({{ output }})
echo "osric {{ tag }} {{ name }} $&{{ tag }}_{{ name }}"
destroy all
{% endfor -%}
{% endfor -%}
quit
.endc
.end
