source [file join [file dirname [info script]] measure.tcl]

measure::check_operating_point [measure::read_pairs [measure::data_file op.dat]] 0

set table [measure::read_table [measure::data_file noise.dat] {frequency onoise_spectrum}]
set rms [measure::noise_rms [dict get $table frequency] [dict get $table onoise_spectrum] 10 1e6]
measure::figure noise_uvrms [expr {$rms * 1e6}]
