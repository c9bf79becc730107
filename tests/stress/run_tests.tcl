#!/usr/bin/env tclsh
# Each case runs in a folder of its own under $TMPDIR (default /tmp), which is
# kept when the case fails.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases_dir [file join $root tests cases stress]
set tool [file join $root tools stress.tcl]

# name, files copied into the run folder (source and target), expectation
set cases {
    known {{known.sp run.sp}}
        {value 1.50 device xm1 terminals d-b at 1.0}
    negative {{negative.sp run.sp}}
        {value 1.70 device xm1 terminals d-s at 1.0}
    timing_late {{timing_late.sp run.sp}}
        {value 1.80 device xlate terminals d-g at 1.5}
    timing_early {{timing_early.sp run.sp}}
        {value 1.80 device xearly terminals d-g at 0.5}
    first_point {{first_point.sp run.sp}}
        {value 2.20 device xm1 terminals d-s at 0.0}
    first_point_high {{first_point_high.sp run.sp}}
        {fail "node d starts at 2.4"}
    first_point_low {{first_point_low.sp run.sp}}
        {fail "node d starts at -0.6"}
    first_point_norail {{first_point_norail.sp run.sp}}
        {fail "rail vnone is no node"}
    sweep {{sweep.sp run.sp}}
        {value 1.80 device xm1 terminals d-s at 1.0}
    sweep_as_time {{sweep_as_time.sp run.sp}}
        {fail "not a transient run"}
    order_low_first {{order_low_first.sp run.sp}}
        {value 1.60 device xhigh terminals d-g}
    order_high_first {{order_high_first.sp run.sp}}
        {value 1.60 device xhigh terminals d-g}
    shared {{shared.sp run.sp}}
        {value 1.70 device xsecond terminals d-s}
    wireload {{wireload.sp run.sp}}
        {value 2.00 device xc1 terminals c0-c1}
    resbody {{resbody.sp run.sp}}
        {value 1.80 device xr1 terminals r1-b}
    resbody_high {{resbody_high.sp run.sp}}
        {value 1.90 device xr1 terminals r1-b}
    hierarchy {{hierarchy.sp run.sp} {hier/cells.spice hier/cells.spice}
            {hier/leaf.spice hier/leaf.spice}}
        {value 1.80 device x2.xinner.xm1 terminals d-g}
    names {{names.sp run.sp}}
        {value 1.40 device xm1 terminals d-s}
    syntax {{syntax.sp run.sp} {syntax.lib syntax.lib}
            {syntax_cells.spice syntax_cells.spice}}
        {value 1.30 device xu1.xm1 terminals d-g}
    saves_run {{saves_run.sp run.sp}}
        {value 1.20 device xm1 terminals d-b vectors {d mine s}}
    saves_own {{saves_own.sp run.sp}}
        {value 1.20 device xm1 terminals d-b vectors {d mine s}}
    kit {{kit.sp run.sp} {kit_cells.spice cells.spice}}
        {range {1.79 1.95} primitives 6 inside x2.*}
    missing_deck {{other.sp run.sp}}
        {fail "no such file"}
    unterminated {{other.sp run.sp} {unterminated.cir netlist.cir}}
        {fail "unterminated .subckt cell"}
    undefined {{other.sp run.sp} {undefined.cir netlist.cir}}
        {fail "subcircuit nosuchcell of x1 is not defined"}
    port_count {{other.sp run.sp} {ports.cir netlist.cir}}
        {fail "x1 connects 3 nodes but cell has 2 ports"}
    no_primitives {{nokit.sp run.sp}}
        {fail "no kit primitives"}
    missing_vector {{unsaved.sp run.sp}}
        {fail "missing after the run"}
}

proc copy_case {files folder} {
    global cases_dir root
    foreach pair [linsert $files 0 {standins.spice standins.spice}] {
        lassign $pair source target
        set target [file join $folder $target]
        file mkdir [file dirname $target]
        set channel [open [file join $cases_dir $source] r]
        set text [read $channel]
        close $channel
        set channel [open $target w]
        puts -nonewline $channel [string map [list {$ROOT} $root] $text]
        close $channel
    }
}

proc run_ngspice {folder} {
    set here [pwd]
    cd $folder
    set status 0
    if {[catch {exec ngspice -b run.sp >& run.log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    cd $here
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    return [list $status $log]
}

# Returns an empty string when the run meets the expectation, else the reason.
proc judge {expect status log} {
    set figures [regexp -all -inline -line {^stress_v = .*$} $log]
    set errors [regexp -all -inline -line {^stress error: .*$} $log]
    if {[dict exists $expect fail]} {
        set text [dict get $expect fail]
        if {$status == 0} {
            return "ngspice exited with 0"
        }
        if {[llength $figures] > 0} {
            return "a figure was printed: [lindex $figures 0]"
        }
        if {[string first stress_v $log] >= 0} {
            return "stress_v appears in the log"
        }
        if {[string first $text [join $errors \n]] < 0} {
            return "no error naming '$text'"
        }
        return ""
    }

    if {$status != 0} {
        return "ngspice exited with $status"
    }
    if {[llength $errors] > 0} {
        return [lindex $errors 0]
    }
    if {[llength $figures] != 1} {
        return "[llength $figures] stress_v lines"
    }
    set value [lindex [lindex $figures 0] 2]
    if {![string is double -strict $value]} {
        return "figure $value is not a number"
    }
    if {![regexp -line {^stress worst: (\S+) (\S+) (\S+) .* at (\S+) ns$} $log line device cell terminals at]
        && ![regexp -line {^stress worst: (\S+) (\S+) (\S+) .* at v-sweep (\S+)$} $log line device cell terminals at]} {
        return "no line naming the worst device and its time"
    }
    if {[dict exists $expect primitives]} {
        if {![regexp -line {^stress plan: (\d+) primitives} $log - count]} {
            return "no plan line"
        }
        if {$count != [dict get $expect primitives]} {
            return "$count primitives, expected [dict get $expect primitives]"
        }
    }
    if {[dict exists $expect inside] && ![string match [dict get $expect inside] $device]} {
        return "worst device $device is not inside [dict get $expect inside]"
    }
    if {[string first " = " $line] >= 0} {
        return "the device line reads as a figure"
    }
    if {[dict exists $expect range]} {
        lassign [dict get $expect range] low high
        if {$value < $low || $value > $high} {
            return "stress_v $value outside $low to $high"
        }
        return ""
    }
    if {abs($value - [dict get $expect value]) > 1e-3} {
        return "stress_v $value, expected [dict get $expect value]"
    }
    set wanted "[dict get $expect device] [dict get $expect terminals]"
    if {"$device $terminals" ne $wanted} {
        return "worst $device $terminals, expected $wanted"
    }
    if {[dict exists $expect at] && abs($at - [dict get $expect at]) > 0.02} {
        return "worst point at $at ns, expected [dict get $expect at] ns"
    }
    if {[dict exists $expect vectors]} {
        set kept {}
        foreach {- name} [regexp -all -inline -line {^\s+(\S+)\s+: (?:voltage|current)} $log] {
            if {![string match stress_* $name]} {
                lappend kept $name
            }
        }
        if {[lsort $kept] ne [lsort [dict get $expect vectors]]} {
            return "vectors kept: [lsort $kept]"
        }
    }
    return ""
}

# the tool alone, so that its exit status is checked too
proc tool_case {base} {
    global tool
    set folder [file join $base tool_exit]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec tclsh $tool plan nodeck.sp stress 2>@1} output options]
    cd $here
    if {!$failed} {
        return "plan of a missing deck exited with 0"
    }
    if {[string first stress_v $output] >= 0} {
        return "stress_v in the plan output"
    }
    foreach script {stress.run stress.eval} {
        set channel [open [file join $folder $script] r]
        set text [read $channel]
        close $channel
        if {[string first "quit 1" $text] < 0} {
            return "$script does not quit ngspice"
        }
    }
    return ""
}

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set base [file join $tmp stress-tests-[pid]]
file delete -force $base
file mkdir $base

set passed 0
set failed 0
foreach {name files expect} $cases {
    set folder [file join $base $name]
    file mkdir $folder
    set start [clock milliseconds]
    copy_case $files $folder
    lassign [run_ngspice $folder] status log
    set reason [judge $expect $status $log]
    set seconds [format %.2f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$reason eq ""} {
        set detail "$seconds s"
        if {[regexp -line {^stress_v = (\S+)$} $log - figure]} {
            set detail "$figure V, $detail"
        }
        puts "ok   $name ($detail)"
        incr passed
        file delete -force $folder
    } else {
        puts "FAIL $name: $reason (see $folder)"
        incr failed
    }
}

set reason [tool_case $base]
if {$reason eq ""} {
    puts "ok   tool_exit"
    incr passed
    file delete -force [file join $base tool_exit]
} else {
    puts "FAIL tool_exit: $reason (see [file join $base tool_exit])"
    incr failed
}

if {$failed == 0} {
    file delete -force $base
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
