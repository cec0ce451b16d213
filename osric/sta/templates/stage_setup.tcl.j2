# stage {{ stage }} under {{ calculator }}
read_liberty {{ liberty | tcl }}
read_verilog {{ verilog | tcl }}
link_design {{ stage | tcl }}
read_spef {{ spef | tcl }}

# Our Liberty counts time in ns, so without this a transition of 50 would be read as 50 ns.
# Every time and capacitance below, given or reported, is in ps and fF.
set_cmd_units -time ps -capacitance fF
puts "osric units [format %.6e [sta::unit_scale time]] [format %.6e [sta::unit_scale capacitance]]"

{% for port, level in sides %}
set_case_analysis {{ level }} [get_ports {{ port | tcl }}]
{% endfor %}
set_input_delay 0 [get_ports {{ input_port | tcl }}]

set_delay_calculator {{ calculator }}
{% if prima_order is not none %}
# a no-op before set_delay_calculator
sta::set_prima_reduce_order {{ prima_order }}
{% endif %}
puts "osric calculator {{ calculator }}"
