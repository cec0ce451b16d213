{% include "stage_setup.tcl.j2" %}

# Without -from, an uncased stage reports the slower path from a side input.
{% for transition in transitions %}
set_input_transition {{ transition }} [get_ports {{ input_port | tcl }}]
{% set index = loop.index0 %}
{% for sink, pin in sinks %}
{% for edge in ("rise", "fall") %}
puts "osric path {{ index }} {{ edge }} {{ sink }}"
report_checks -unconstrained -from [get_ports {{ input_port | tcl }}] -{{ edge }}_through [get_pins {{ pin | tcl }}] -fields {slew cap input_pins} -digits {{ digits }}
{% endfor %}
{% endfor %}

{% endfor %}
puts "osric done"
