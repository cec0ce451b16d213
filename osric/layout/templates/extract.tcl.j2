# Net {{ cell }} on {{ kit }}, extracted for osric
load {{ cell }}

# extresist finds the cell through the box, which a fresh load leaves unset
select top cell
extract all
ext2sim labels on
ext2sim
extresist tolerance 0.0001
extresist all

puts "osric microns [cif scale out]"
puts "osric done"
quit -noprompt
