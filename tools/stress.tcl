#!/usr/bin/env tclsh
# Stress of the kit primitives in an ngspice deck, from the deck's own
# .control section:
#
#   save <the deck's own vectors>
#   shell tclsh $ROOT/tools/stress.tcl plan run.sp stress vin
#   source stress.run
#
# A deck that sweeps its supply in a DC analysis names the sweep's scale as a
# fourth argument (plan run.sp stress vin v-sweep); the worst point is then
# given at that scale's value instead of a time.
#
# With a rail node named (vin above), every node of the kit primitives must
# start between -0.5 V and the rail's first value + 0.5 V, or the run fails:
# a deck that starts from a state reached physically never trips it, while an
# operating point rescued onto a false branch or with floating stack nodes
# does.
#
# stress.run saves the nodes of the kit primitives, runs the deck's analysis
# and sources stress.eval, which prints stress_v.  A deck that runs its own
# analysis saves the nodes listed in stress.save instead:
#
#   foreach stress_node `cat stress.save`
#   save $stress_node
#   end
#   tran 1n 10u
#   source stress.eval
#
# When a sourced script returns, ngspice 45 forgets every save made so far,
# the deck's own too, so no script may be sourced between the saves and the
# run.  The scripts begin with *ng_script, which keeps ngspice from loading
# them as a new, empty circuit.  After an error stress.run and stress.eval
# print it and quit ngspice with status 1.

namespace eval stress {
    variable kit sky130_fd_pr__
    # ngspice resolves these names to its own vectors, so a missing node
    # vector with such a name would pass unnoticed
    variable reserved {all allv alli allcur boltz c e echarge false i kelvin
        no pi planck time true yes}
    variable subckts [dict create]
    variable open {}
    variable bodies
    array set bodies {}
    variable top {}
    variable globals {}
    variable including {}
    variable primitives {}
    variable pairs [dict create]
}

proc stress::fail {message} {
    return -code error -errorcode {STRESS} $message
}

# reading

proc stress::read_lines {path} {
    if {![file isfile $path]} {
        fail "no such file $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return [split [string map [list \r {}] $text] \n]
}

proc stress::strip {text} {
    set cut [string first ";" $text]
    if {$cut >= 0} {
        set text [string range $text 0 [expr {$cut - 1}]]
    }
    regsub {(^|\s)\$(\s.*)?$} $text {} text
    return [string trim $text]
}

# Returns a flat list of line number and text, with continuations joined and
# comments, .control blocks, library sections and .end dropped.
proc stress::logical_lines {path is_deck} {
    set result {}
    set number 0
    set in_control 0
    set in_library 0
    foreach raw [read_lines $path] {
        incr number
        if {$is_deck && $number == 1} {
            continue
        }
        set text [string trim $raw]
        set key [string tolower [lindex [split $text] 0]]
        if {$in_control} {
            if {$key eq ".endc"} {
                set in_control 0
            }
            continue
        }
        if {[string index $text 0] eq "*"} {
            continue
        }
        set text [strip $text]
        if {$text eq ""} {
            continue
        }
        set key [string tolower [lindex [split $text] 0]]
        if {$key eq ".control"} {
            set in_control $number
            continue
        }
        if {$in_library} {
            if {$key eq ".endl"} {
                set in_library 0
            }
            continue
        }
        if {$key eq ".lib" && [llength [regexp -all -inline {\S+} $text]] == 2} {
            set in_library $number
            continue
        }
        # ngspice 45 reads on past .end, in the deck and in included files
        if {$key eq ".end"} {
            continue
        }
        if {[string index $text 0] eq "+"} {
            if {$result eq ""} {
                fail "continuation line without a line to continue ($path:$number)"
            }
            lset result end "[lindex $result end] [string range $text 1 end]"
            continue
        }
        lappend result $number $text
    }
    if {$in_control} {
        fail ".control without .endc ($path:$in_control)"
    }
    if {$in_library} {
        fail ".lib section without .endl ($path:$in_library)"
    }
    return $result
}

# parsing

proc stress::parse {path is_deck} {
    variable open
    variable bodies
    variable top
    variable globals
    variable including

    set path [file normalize $path]
    if {$path in $including} {
        fail "$path includes itself"
    }
    lappend including $path

    foreach {number text} [logical_lines $path $is_deck] {
        set where "$path:$number"
        set key [string tolower [lindex [split $text] 0]]
        switch -glob -- $key {
            .inc - .include {
                set name [string trim [string range $text [string length $key] end]]
                set name [string trim $name "\"'"]
                if {$name eq ""} {
                    fail "include without a file name ($where)"
                }
                set name [file join [file dirname $path] $name]
                if {"libs.tech" ni [file split $name]} {
                    parse $name 0
                }
                continue
            }
            .if - .elseif - .else - .endif {
                fail "conditional netlists are not supported ($where)"
            }
        }

        regsub -all {\s*=\s*} [string tolower $text] = text
        set tokens [regexp -all -inline {\S+} $text]
        switch -glob -- $key {
            .subckt {
                set name [lindex $tokens 1]
                if {$name eq ""} {
                    fail ".subckt without a name ($where)"
                }
                set ports {}
                foreach token [lrange $tokens 2 end] {
                    if {$token eq "params:" || [string first = $token] >= 0} {
                        break
                    }
                    lappend ports $token
                }
                lappend open [list $name $ports $where]
                set bodies([llength $open]) {}
            }
            .ends {
                if {$open eq ""} {
                    fail ".ends without .subckt ($where)"
                }
                lassign [lindex $open end] name ports where
                define $name $ports $bodies([llength $open]) $where
                set open [lrange $open 0 end-1]
            }
            .global {
                lappend globals {*}[lrange $tokens 1 end]
            }
            x* {
                set end [llength $tokens]
                for {set index 1} {$index < [llength $tokens]} {incr index} {
                    set token [lindex $tokens $index]
                    if {$token eq "params:" || [string first = $token] >= 0} {
                        set end $index
                        break
                    }
                }
                if {$end < 2} {
                    fail "instance [lindex $tokens 0] names no subcircuit ($where)"
                }
                set instance [list [lindex $tokens 0] \
                    [lrange $tokens 1 [expr {$end - 2}]] \
                    [lindex $tokens [expr {$end - 1}]] $where]
                if {$open eq ""} {
                    lappend top $instance
                } else {
                    lappend bodies([llength $open]) $instance
                }
            }
        }
    }

    set including [lrange $including 0 end-1]
}

proc stress::define {name ports instances where} {
    variable subckts
    if {[dict exists $subckts $name]} {
        set other [dict get $subckts $name]
        set same_ports [expr {[dict get $other ports] eq $ports}]
        set old_body {}
        foreach instance [dict get $other instances] {
            lappend old_body [lrange $instance 0 2]
        }
        set new_body {}
        foreach instance $instances {
            lappend new_body [lrange $instance 0 2]
        }
        if {!$same_ports || $old_body ne $new_body} {
            fail "subcircuit $name is defined twice and differently\
                ([dict get $other where], $where)"
        }
        return
    }
    dict set subckts $name [dict create ports $ports instances $instances where $where]
}

# flattening

proc stress::net {node prefix ports} {
    variable globals
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    if {$node in $globals || $prefix eq ""} {
        return $node
    }
    return $prefix.$node
}

proc stress::flatten {instances prefix ports chain} {
    variable kit
    variable subckts
    foreach instance $instances {
        lassign $instance name nodes cell where
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        set nets {}
        foreach node $nodes {
            lappend nets [net $node $prefix $ports]
        }
        if {[string match $kit* $cell]} {
            primitive $path $cell $nets $where
            continue
        }
        if {![dict exists $subckts $cell]} {
            fail "subcircuit $cell of $path is not defined ($where)"
        }
        set formal [dict get $subckts $cell ports]
        if {[llength $formal] != [llength $nets]} {
            fail "$path connects [llength $nets] nodes but $cell has\
                [llength $formal] ports ($where)"
        }
        if {$cell in $chain} {
            fail "subcircuit $cell instantiates itself ($where)"
        }
        set inner [dict create]
        foreach port $formal net $nets {
            dict set inner $port $net
        }
        flatten [dict get $subckts $cell instances] $path $inner [linsert $chain end $cell]
    }
}

proc stress::terminals {cell count where} {
    variable subckts
    variable kit
    set kind [string range $cell [string length $kit] end]
    set names {}
    set expected {}
    if {[regexp {^(special_|esd_)?[np]fet} $kind]} {
        set names {d g s b}
    } elseif {[string match cap_mim* $kind]} {
        set names {c0 c1}
    } elseif {[string match res_* $kind]} {
        set names [lrange {r0 r1 b} 0 [expr {$count - 1}]]
    }
    if {[dict exists $subckts $cell]} {
        set expected [llength [dict get $subckts $cell ports]]
        if {$names eq ""} {
            set names [dict get $subckts $cell ports]
        }
    } elseif {$names ne "" && ![string match res_* $kind]} {
        set expected [llength $names]
    }
    if {$expected ne "" && $expected != $count} {
        fail "$cell has $expected terminals but an instance connects $count ($where)"
    }
    if {[llength $names] != $count} {
        set names {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend names t$index
        }
    }
    return $names
}

proc stress::primitive {path cell nets where} {
    variable primitives
    variable pairs
    set names [terminals $cell [llength $nets] $where]
    lappend primitives $path
    for {set first 0} {$first < [llength $nets]} {incr first} {
        for {set second [expr {$first + 1}]} {$second < [llength $nets]} {incr second} {
            set one [lindex $nets $first]
            set two [lindex $nets $second]
            if {$one eq $two} {
                continue
            }
            set key [lsort [list $one $two]]
            if {[dict exists $pairs $key]} {
                dict set pairs $key count [expr {[dict get $pairs $key count] + 1}]
            } else {
                dict set pairs $key [dict create device $path cell $cell \
                    terminals "[lindex $names $first]-[lindex $names $second]" \
                    nets "$one, $two" count 1]
            }
        }
    }
}

# ngspice scripts

proc stress::quote {text} {
    return [string map [list \" ' \$ {} ` ' \\ / ";" , " = " =] $text]
}

# A quoted vector name also covers nodes such as net-1, d[3] or 1.  It is
# used bare, because v() copies the whole vector first, which made 500 pairs
# of 300k points about four times slower.
proc stress::vector {net} {
    variable reserved
    if {[regexp {["'`(),;=<>{}$\\@]} $net] || $net in $reserved} {
        fail "node $net cannot be named in an ngspice expression"
    }
    return "\"$net\""
}

proc stress::write_file {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc stress::write_scripts {prefix rail scale} {
    variable primitives
    variable pairs

    set nodes {}
    dict for {key info} $pairs {
        foreach net $key {
            if {$net ne "0"} {
                dict set nodes $net 1
            }
        }
    }
    set nodes [lsort [dict keys $nodes]]
    if {$rail ne "" && $rail ni $nodes} {
        fail "rail $rail is no node of a kit primitive"
    }

    # ngspice refuses a command of more than 1000 arguments
    set run [list "*ng_script"]
    for {set index 0} {$index < [llength $nodes]} {incr index 100} {
        lappend run "save [lrange $nodes $index [expr {$index + 99}]]"
    }
    lappend run "run" "source $prefix.eval"

    set eval [list "*ng_script"]
    set axis [expr {$scale eq "time" ? "time" : [vector $scale]}]
    set kind [expr {$scale eq "time" ? "a transient run" : "a sweep of $scale"}]
    lappend eval "let stress_points = 0" "let stress_points = length($axis)" \
        "if stress_points lt 2" \
        "echo \"stress error: the current plot is not [quote $kind]\"" \
        "quit 1" "end"

    # Freeing one 28 MB vector raises glibc's mmap and trim thresholds, so
    # the temporaries of each pair are reused instead of being mapped and
    # faulted in again.  9223 pairs of 300k points took 72 s without it and
    # 17 s with it.
    lappend eval "let stress_heap = vector(3500000)" "unlet stress_heap"

    # first point against the rail
    if {$rail ne ""} {
        lappend eval "let stress_high = [vector $rail]\[0\] + 0.5"
        foreach net $nodes {
            set text "stress error: node [quote $net] starts at \$&stress_first V,\
                outside -0.5 V to [quote $rail] + 0.5 V"
            lappend eval "let stress_first = [vector $net]\[0\]" \
                "if stress_first lt -0.5" "echo \"$text\"" "quit 1" "end" \
                "if stress_first gt stress_high" "echo \"$text\"" "quit 1" "end"
        }
    }

    lappend eval "let stress_end = vecmax($axis)" "let stress_at = 0"
    if {[dict size $pairs] == 0} {
        lappend eval "let stress_worst = 0" \
            "set stress_where = \"none, every primitive has its terminals on one net\""
    } else {
        lappend eval "let stress_worst = -1" "set stress_where = \"none\""
    }
    dict for {key info} $pairs {
        lassign $key one two
        if {$two ne "0" && $one ne "0"} {
            set expression "abs([vector $one]-[vector $two])"
        } elseif {$one eq "0"} {
            set expression "abs([vector $two])"
        } else {
            set expression "abs([vector $one])"
        }
        set where [quote [join [list [dict get $info device] [dict get $info cell] \
            [dict get $info terminals] "([dict get $info nets])"]]]
        if {[dict get $info count] > 1} {
            append where ", shared by [dict get $info count] devices"
        }
        # the time of the worst point is the first time the pair reaches it
        lappend eval "let stress_pair = -1" \
            "let stress_pair = vecmax($expression)" \
            "if stress_pair lt 0" \
            "echo \"stress error: vector of [quote $one] or [quote $two] missing after the run\"" \
            "quit 1" "end" \
            "if stress_pair gt stress_worst" \
            "let stress_worst = stress_pair" \
            "set stress_where = \"$where\"" \
            "let stress_late = ($expression ge stress_pair) * (stress_end - $axis)" \
            "let stress_at = stress_end - vecmax(stress_late)" "end"
    }
    if {$scale eq "time"} {
        lappend eval "let stress_at = 1e9 * stress_at" \
            "echo \"stress worst: \$stress_where, \$&stress_worst V at \$&stress_at ns\""
    } else {
        lappend eval "echo \"stress worst: \$stress_where, \$&stress_worst V at [quote $scale] \$&stress_at\""
    }
    lappend eval \
        "echo \"stress_v = \$&stress_worst\"" \
        "unlet stress_points stress_pair stress_end"

    write_file $prefix.save $nodes
    write_file $prefix.eval $eval
    write_file $prefix.run $run
    return [list [llength $primitives] [llength $nodes] [dict size $pairs]]
}

proc stress::plan {deck prefix rail scale} {
    variable open
    variable top
    variable primitives

    parse $deck 1
    if {$open ne ""} {
        lassign [lindex $open end] name - where
        fail "unterminated .subckt $name ($where)"
    }
    flatten $top "" [dict create] {}
    if {$primitives eq ""} {
        fail "no kit primitives in $deck"
    }
    lassign [write_scripts $prefix $rail $scale] devices nodes count
    puts "stress plan: $devices primitives, $nodes nodes, $count node pairs"
}

proc stress::main {arguments} {
    if {[llength $arguments] ni {3 4 5} || [lindex $arguments 0] ne "plan"} {
        puts stderr "usage: tclsh stress.tcl plan DECK PREFIX ?RAIL? ?SCALE?"
        exit 2
    }
    lassign $arguments - deck prefix rail scale
    if {$scale eq ""} {
        set scale time
    }
    file delete -force $prefix.run $prefix.save $prefix.eval
    if {[catch {plan $deck $prefix $rail $scale} message options]} {
        if {[dict get $options -errorcode] ne "STRESS"} {
            set message "internal error: $message"
        }
        puts stderr "stress error: [quote $message]"
        set script [list "*ng_script" "echo \"stress error: [quote $message]\"" "quit 1"]
        catch {
            write_file $prefix.run $script
            write_file $prefix.save {}
            write_file $prefix.eval $script
        }
        exit 1
    }
}

stress::main $argv
