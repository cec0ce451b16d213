* OSRIC input capacitance of {{ cell }} pin {{ pin }}{% if sense %} through a sense source{% endif %}, {{ corner }}
{% include "cell.sp.j2" %}
* pin rises, then falls
{% if sense -%}
v{{ pin }} osric_drive 0 pwl(0 0 {{ point.rise_start | num }} 0 {{ point.rise_end | num }} {{ vdd | num }} {{ point.fall_start | num }} {{ vdd | num }} {{ point.fall_end | num }} 0)
vsense osric_drive {{ pin }} 0
{% else -%}
v{{ pin }} {{ pin }} 0 pwl(0 0 {{ point.rise_start | num }} 0 {{ point.rise_end | num }} {{ vdd | num }} {{ point.fall_start | num }} {{ vdd | num }} {{ point.fall_end | num }} 0)
{% endif -%}
{% for side, level in side_inputs -%}
v{{ side }} {{ side }} 0 {{ level | num }}
{% endfor -%}
cload {{ output }} 0 {{ point.load | num }}

.control
tran {{ point.step | num }} {{ point.stop | num }} 0 {{ point.step | num }}
meas tran pin_charge_rise integ i({{ measured }}) from={{ (point.rise_start - lead) | num }} to={{ (point.fall_start - lead) | num }}
meas tran pin_charge_fall integ i({{ measured }}) from={{ (point.fall_start - lead) | num }} to={{ point.end | num }}
{% for name in ("charge_rise", "charge_fall") -%}
echo "osric pin {{ name }} $&pin_{{ name }}"
{% endfor -%}
quit
.endc
.end
