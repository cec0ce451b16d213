puts "osric calculators [sta::delay_calc_names]"
