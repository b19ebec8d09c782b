source [file join [file dirname [info script]] .. benches measure.tcl]

set build build/plots
set images doc/img
set loads {10p 22p 47p 100p 200p 470p 1n}
file mkdir $build $images

# benches at tt on the extracted core, each run folder kept for the plots; signoff sim exits 1 when
# a row misses, as rows do at loads that the specification does not name, so its log is read instead
proc simulate {bench folder args} {
    global build
    set log [file join $build $folder.log]
    catch {exec signoff sim signoff/atrestboost.toml $bench --corner tt {*}$args \
        --out [file join $build $folder] > $log 2>@1}
    set text [measure_log $log]
    if {![string match "*Not a sign-off.*" $text]} {
        error "signoff sim $bench did not finish, see $log"
    }
    if {$bench ne "offset" && [regexp -line {^row .*not measured.*$} $text line]} {
        error "$bench: $line"
    }
}

proc measure_log {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc run_folder {folder bench where} {
    global build
    set path [file join $build $folder spec $bench $where]
    if {![file isdirectory $path]} {
        error "no run folder $path"
    }
    return $path
}

# a figure that a post printed in one run folder
proc printed {folder bench where name} {
    set log [measure_log [file join [run_folder $folder $bench $where] post.log]]
    if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
        error "$folder $where printed no $name"
    }
    return [measure::number $value]
}

proc gnuplot {name script} {
    global images
    set text "set terminal pngcairo size 720,440 font 'sans,10'\nset output '[file join $images $name.png]'\n$script\n"
    if {[catch {exec gnuplot << $text 2>@1} message]} {
        error "gnuplot failed on $name: $message"
    }
}

simulate settle settle --at speed=0,1
simulate settle settle_1n --at speed=0,1 --at cload=1n
simulate model model --at speed=0,1
simulate stability stability --at speed=0,1 --at cload=[join $loads ,]
simulate stability_boost stability_boost --at speed=0,1 --at cload=[join $loads ,]
simulate noise noise --at speed=0,1
# the 900 mismatch runs take about 15 minutes on 8 cores, so a finished set is kept; remove
# build/plots/mismatch to draw it again
if {![file isdirectory [file join $build mismatch spec offset]]} {
    simulate offset mismatch --samples 300 --schematic --at vcm=0.3,1.65,3.0 --at speed=1
}

# settling of the rising step, with the supply current
set low [run_folder settle settle tt_speed_0.0]/settle.dat
set fast [run_folder settle settle tt_speed_1.0]/settle.dat
gnuplot settle [subst {
set multiplot layout 2,1
set lmargin 10
set xrange \[-5:60\]
set ylabel 'out (V)'
set key bottom right
plot '$low' every ::1 using ((\$1 - 400e-6) * 1e6):3 with lines title 'low-power range', \\
     '$fast' every ::1 using ((\$1 - 200e-6) * 1e6):3 with lines title 'fast range'
set xlabel 'time after the rising step (us)'
set ylabel 'supply current (uA)'
set key top right
plot '$low' every ::1 using ((\$1 - 400e-6) * 1e6):(-\$4 * 1e6) with lines title 'low-power range', \\
     '$fast' every ::1 using ((\$1 - 200e-6) * 1e6):(-\$4 * 1e6) with lines title 'fast range'
unset multiplot
}]

# model against the transistors on the same step
set panels {}
foreach where {tt_speed_0.0 tt_speed_1.0} title {{low-power range} {fast range}} start {400e-6 200e-6} span {15 5} {
    set folder [run_folder model model $where]
    append panels [subst {
set xrange \[-0.5:$span\]
set title '$title'
plot '$folder/follower.dat' every ::1 using ((\$1 - $start) * 1e6):3 with lines lw 2 title 'transistors, extracted', \\
     '$folder/model.dat' every ::1 using ((\$1 - $start) * 1e6):3 with lines dt 2 lw 2 title 'model'
}]
}
gnuplot model [subst {
set multiplot layout 1,2
set xlabel 'time after the rising step (us)'
set ylabel 'out (V)'
set key bottom right
$panels
unset multiplot
}]

# phase margin against load
set table [open [file join $build margin.dat] w]
foreach load $loads {
    set row [list [expr {[string map {p e-12 n e-9} $load] * 1e12}]]
    foreach bench {stability stability_boost} {
        foreach speed {0.0 1.0} {
            lappend row [printed $bench $bench tt_cload_${load}_speed_$speed pm_deg]
        }
    }
    puts $table $row
}
close $table
gnuplot margin [subst {
set logscale x
set xlabel 'load capacitance (pF)'
set ylabel 'phase margin (deg)'
set yrange \[30:100\]
set key bottom left box opaque
set grid
plot '$build/margin.dat' using 1:2 with linespoints title 'low power, boost idle', \\
     '' using 1:3 with linespoints title 'fast, boost idle', \\
     '' using 1:4 with linespoints dt 2 title 'low power, boost held', \\
     '' using 1:5 with linespoints dt 2 title 'fast, boost held', \\
     55 with lines lc 'black' title 'limit, boost idle', 45 with lines lc 'gray' title 'limit, boost held'
}]

# loop gain and phase at 100 pF
set low [run_folder stability stability tt_cload_100p_speed_0.0]/stability.dat
set fast [run_folder stability stability tt_cload_100p_speed_1.0]/stability.dat
gnuplot loop [subst {
set multiplot layout 2,1
set lmargin 10
set logscale x
set grid
set xrange \[1e-3:1e8\]
set format x '10^{%L}'
set ylabel 'loop gain (dB)'
plot '$low' every ::1 using 1:2 with lines title 'low-power range', '$fast' every ::1 using 1:2 with lines title 'fast range'
set xlabel 'frequency (Hz)'
set ylabel 'loop phase (deg)'
plot '$low' every ::1 using 1:3 with lines title 'low-power range', '$fast' every ::1 using 1:3 with lines title 'fast range'
unset multiplot
}]

# output noise density
set low [run_folder noise noise tt_speed_0.0]/noise.dat
set fast [run_folder noise noise tt_speed_1.0]/noise.dat
gnuplot noise [subst {
set logscale xy
set format x '10^{%L}'
set grid
set xlabel 'frequency (Hz)'
set ylabel 'output noise (nV/sqrt(Hz))'
plot '$low' every ::1 using 1:(\$2 * 1e9) with lines title 'low-power range', \\
     '$fast' every ::1 using 1:(\$2 * 1e9) with lines title 'fast range'
}]

# offset of the 300 mismatch samples, fast range, schematic
set histogram {}
foreach vcm {0.3 1.65 3.0} {
    set path [file join $build offset_$vcm.dat]
    set table [open $path w]
    set count 0
    foreach folder [glob -nocomplain -directory [file join $build mismatch spec offset] tt_speed_1.0_vcm_${vcm}_sample_*] {
        if {![catch {printed mismatch offset [file tail $folder] offset_mv} value]} {
            puts $table $value
            incr count
        }
    }
    close $table
    if {$count < 290} {
        error "only $count of 300 samples at $vcm V gave an offset"
    }
    lappend histogram "'$path' using (0.5 * floor(\$1 / 0.5) + 0.25):(1) smooth frequency with steps title '$vcm V, $count samples'"
}
gnuplot offset [subst {
set xlabel 'input offset (mV), fast range, tt, schematic'
set ylabel 'samples per 0.5 mV'
set grid
plot [join $histogram {, }]
}]
