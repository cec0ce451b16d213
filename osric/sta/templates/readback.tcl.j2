# SPEF read-back of the wire bench on {{ kit }}, one design per net
read_liberty {{ liberty | tcl }}
puts "osric liberty"

{% for net, receivers in nets %}
puts "osric net {{ net }}"
read_verilog {{ net }}.v
link_design {{ net }}
read_spef {{ net }}.spef
# wire_capacitance is in farads whatever the Liberty's capacitive_load_unit, so scale it to fF here
set farads [[get_nets {{ net }}] wire_capacitance [sta::cmd_scene] max]
puts "osric cap {{ net }} [format %.10e [expr {$farads * 1e15}]]"

# Elmore delay to each receiver pin in ps. find_elmore gives seconds, and 0 until a timing
# update has reduced the parasitics, which report_checks does.
report_checks -unconstrained > {{ net }}.checks
{% for receiver in receivers %}
puts "osric elmore {{ net }} {{ receiver }} [format %.10e [expr {[sta::find_elmore [get_pins {{ driver }}] [get_pins {{ receiver }}] rise max] * 1e12}]] [format %.10e [expr {[sta::find_elmore [get_pins {{ driver }}] [get_pins {{ receiver }}] fall max] * 1e12}]]"
{% endfor %}
puts "osric annotation {{ net }}"
report_parasitic_annotation -report_unannotated
puts "osric end {{ net }}"

{% endfor %}
puts "osric done"
