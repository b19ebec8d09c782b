source [file join [file dirname [info script]] .. benches measure.tcl]
source [file join [file dirname [info script]] extraction.tcl]

set root [pwd]
set directory $env(SIGNOFF_DIR)
set speed [expr {[info exists env(SIGNOFF_SPEED)] ? $env(SIGNOFF_SPEED) : 1}]
set supply $env(SIGNOFF_VDD)
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice exits 0 after many failures, so its log is read as well
proc simulate {name body} {
    global directory speed
    write_file [file join $directory $name.sp] [join [list "$name of the atrestboost core" \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        ".param speed=$speed" $body] \n]
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1}]} {
        error "ngspice failed on $name.sp, see [file join $directory $name.log]"
    }
    set log [read_file [file join $directory $name.log]]
    if {[regexp -line {^.*(Error|error:|Timestep too small|singular matrix|simulation\(s\) aborted).*$} $log line]} {
        error "$name.sp: $line"
    }
}

cd $directory
write_file .spiceinit [join [list "set num_threads=1" "set ng_nomodcheck" \
    {*}[lmap library {psp103 psp103_nqs r3_cmc mosvar} {
        string cat "osdi " [file join $kit ihp-sg13g2 libs.tech ngspice osdi $library.osdi]
    }]] \n]\n

# miller capacitors: the cmim units whose top plate is gp or gn, in the flat extracted core or
# in the output cell of the schematic
set units {}
foreach line [split [read_file $env(SIGNOFF_NETLIST)] \n] {
    if {[regexp {^X\S+\s+(gp|gn)\s+\S+\s+cap_cmim\s+(.*)$} $line -> plate sizes]} {
        lappend units "xunit[llength $units] plate 0 cap_cmim $sizes"
    }
}
if {[llength $units] == 0} {
    error "no miller capacitor on gp or gn in $env(SIGNOFF_NETLIST)"
}
simulate capacitance [join [list "vplate plate 0 dc 0 ac 1" {*}$units ".control" \
    "set num_threads=1" "ac lin 1 1meg 1meg" \
    "let capacitance = abs(imag(i(vplate)))/(2*pi*1e6)" "print capacitance" ".endc" ".end"] \n]
if {![regexp -line {^capacitance\s*=\s*(\S+)\s*$} [read_file capacitance.log] -> capacitance]} {
    error "capacitance.log holds no capacitance"
}
set capacitance [measure::number $capacitance]

# parameters of the block at this corner
simulate parameters [read_file [file join $root model parameters.sp]]
set extracted [extraction::extract [measure::data_file parameters.dat] $capacitance $supply $speed]
dict with extracted {}

set range [expr {$speed > 0.5 ? "FAST" : "LOWPOWER"}]
set parameters [list CAPACITANCE $capacitance GM_$range $gm TAIL_$range $tail BOOST_$range $boost \
    BOOST_GM_$range $boost_gm \
    DEAD_ZONE_$range $dead_zone DELAY_$range $delay ATTACK_$range $attack DECAY_$range $decay \
    GM_OUTPUT_$range $gm_output BOOST_OUTPUT_$range $boost_output SUPPLY $supply]
foreach {name value} $parameters {
    measure::figure [string tolower $name] $value
}

proc settle_times {path} {
    set table [measure::read_table $path {time v(drive) v(out)}]
    return [measure::step_settling [dict get $table time] [dict get $table v(drive)] [dict get $table v(out)]]
}

# transistor follower
simulate follower [read_file [file join $root model follower.sp]]
lassign [settle_times [measure::data_file follower.dat]] rise_transistor fall_transistor

# model on the same step; both ranges take the parameters of the range under test, so the step
# bench's range ramp moves nothing
set arguments [list -g2012 -o step.vvp -Pstep.SPEED=$speed]
foreach {name value} $parameters {
    if {[string match *_$range $name]} {
        foreach other {FAST LOWPOWER} {
            lappend arguments -Pstep.[string range $name 0 end-[string length $range]]$other=$value
        }
    } else {
        lappend arguments -Pstep.$name=$value
    }
}
if {[catch {exec iverilog {*}$arguments [file join $root model atrestboost.sv] \
        [file join $root model step.sv] 2>@1} message]} {
    error "iverilog failed: $message"
}
if {[catch {exec vvp -n step.vvp > step.log 2>@1} message]} {
    error "vvp failed: $message"
}
lassign [settle_times [file join $directory model.dat]] rise_model fall_model

measure::figure transistor_rise_us [expr {$rise_transistor * 1e6}]
measure::figure transistor_fall_us [expr {$fall_transistor * 1e6}]
measure::figure model_rise_us [expr {$rise_model * 1e6}]
measure::figure model_fall_us [expr {$fall_model * 1e6}]
measure::figure rise_error_pct [expr {100 * abs($rise_model - $rise_transistor) / $rise_transistor}]
measure::figure fall_error_pct [expr {100 * abs($fall_model - $fall_transistor) / $fall_transistor}]
