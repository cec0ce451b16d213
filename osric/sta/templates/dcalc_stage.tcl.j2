{% include "stage_setup.tcl.j2" %}

# report_dcalc names no `when`, so its arc sets are listed first, walked in its own order
foreach from_vertex [[get_pins {{ from_pin | tcl }}] vertices] {
  foreach to_vertex [[get_pins {{ to_pin | tcl }}] vertices] {
    set edges [$from_vertex out_edge_iterator]
    while {[$edges has_next]} {
      set edge [$edges next]
      if { [$edge to] == $to_vertex } {
        puts "osric arcset [$edge is_disabled_constant] [$edge sim_timing_sense] [$edge cond]"
      }
    }
    $edges finish
  }
}

{% for transition in transitions %}
set_input_transition {{ transition }} [get_ports {{ input_port | tcl }}]
puts "osric transition {{ loop.index0 }}"
report_dcalc -from [get_pins {{ from_pin | tcl }}] -to [get_pins {{ to_pin | tcl }}] -digits {{ digits }}

{% endfor %}
puts "osric done"
