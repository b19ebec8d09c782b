source [file join [file dirname [info script]] measure.tcl]

set supply [measure::check_operating_point [measure::read_pairs [measure::data_file op.dat]] 1]

set table [measure::read_table [measure::data_file stability_boost.dat] {frequency gain phase}]
measure::figure pm_deg [measure::phase_margin [dict get $table frequency] [dict get $table gain] [dict get $table phase]]

set margins [measure::read_pairs [measure::data_file fold.dat]]
measure::figure fold_margin_mv [expr {[lindex [measure::least_of $margins] 1] * 1e3}]
measure::figure supply_ua $supply
