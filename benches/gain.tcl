source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [measure::data_file gain.dat] {frequency gain}]
measure::figure gain_db [measure::dc_gain [dict get $table frequency] [dict get $table gain]]
