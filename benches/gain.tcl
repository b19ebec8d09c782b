source [file join [file dirname [info script]] measure.tcl]

measure::check_operating_point [measure::read_pairs [measure::data_file op.dat]] 0

set table [measure::read_table [measure::data_file gain.dat] {frequency gain}]
measure::figure gain_db [measure::dc_gain [dict get $table frequency] [dict get $table gain]]
