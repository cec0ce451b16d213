* OSRIC leakage of {{ cell }}, {{ corner }}
{% include "cell.sp.j2" %}
* inputs
{% for pin in inputs -%}
v{{ pin }} {{ pin }} 0 dc 0
{% endfor %}
.control
{% for vector in vectors -%}
{% set tag = "v" ~ loop.index0 -%}
* {{ vector.when }}
{% for pin, level in vector.levels -%}
alter v{{ pin }} dc={{ level | num }}
{% endfor -%}
op
{% for source in sources -%}
let {{ tag }}_{{ source | lower }} = i(v{{ source }})
echo "osric {{ tag }} {{ source | lower }} $&{{ tag }}_{{ source | lower }}"
{% endfor -%}
destroy all
{% endfor -%}
quit
.endc
.end
