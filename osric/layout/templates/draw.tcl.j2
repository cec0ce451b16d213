# Net {{ cell }} on {{ kit }}, drawn for osric
load {{ cell }} -silent

# wire
{% for layer, box in boxes %}
box {{ box[0] | um }} {{ box[1] | um }} {{ box[2] | um }} {{ box[3] | um }}
paint {{ layer }}
{% endfor %}

# driver port, then plain labels
{% for name, layer, box in labels %}
box {{ box[0] | um }} {{ box[1] | um }} {{ box[2] | um }} {{ box[3] | um }}
label {{ name }} c {{ layer }}
{% if loop.first %}
port make
{% endif %}
{% endfor %}

# design rules
select top cell
drc check
drc catchup
puts "osric drc [drc list count total]"

save {{ cell }}
puts "osric done"
quit -noprompt
