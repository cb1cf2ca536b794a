# Delay calculator comparison on driven nets

set calculators {dmp_ceff_elmore dmp_ceff_two_pole arnoldi prima}

proc fail {message} {
    global net
    puts "compare_dcalc: $net: $message"
    exit 1
}

# Take one input from the environment
proc input {name} {
    if {![info exists ::env(KEPT_DCALC_$name)] || $::env(KEPT_DCALC_$name) eq ""} {
        fail "KEPT_DCALC_$name is not set"
    }
    return $::env(KEPT_DCALC_$name)
}

# Run OpenSTA commands with their output caught and fail on any message
#
# OpenSTA prints a warning and goes on (a SPEF name it cannot find, a pin that does not exist), so every line of
# Warning or Error fails. The caught text is returned and not echoed, because it holds the JSON reports.
proc step {label body} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $body} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        puts -nonewline $text
        fail "$label failed: $message"
    }
    set messages [regexp -all -line -inline {^[ \t]*(?:Warning|Error)\M.*$} $text]
    if {[llength $messages] > 0} {
        puts -nonewline $text
        fail "$label printed [llength $messages] warning or error line(s), first: [lindex $messages 0]"
    }
    return $text
}

# Take a file named in the manifest, relative to the manifest
proc manifest_file {path} {
    global manifest
    set file [file join [file dirname $manifest] $path]
    if {![file isfile $file] || ![file readable $file]} {
        fail "cannot read $file"
    }
    return $file
}

proc is_name {text} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $text]
}

proc is_positive {text} {
    return [expr {[string is double -strict $text] && $text > 0}]
}

# Take the inputs
set net "?"
set manifest [input MANIFEST]
set liberty [input LIBERTY]
set out_file [input OUT]
set repeats [input REPEATS]
foreach file [list $manifest $liberty] {
    if {![file isfile $file] || ![file readable $file]} {
        fail "cannot read $file"
    }
}
if {![string is integer -strict $repeats] || $repeats < 1} {
    fail "the repeat count '$repeats' is not a positive integer"
}

# Parse the manifest, refusing any line it does not know
set file [open $manifest]
set text [read $file]
close $file
regsub {\n$} $text "" text
set lines [expr {$text eq "" ? {} : [split $text "\n"]}]
set nets {}
array set seen {}
set line_number 0
foreach line $lines {
    incr line_number
    set where "[file tail $manifest] line $line_number"
    set fields [split $line "\t"]
    if {[llength $fields] != 8} {
        fail "$where has [llength $fields] fields, and 8 are needed: '$line'"
    }
    lassign $fields name top verilog spef edge transition constants sinks
    if {![regexp {^[A-Za-z0-9_.\[\]-]+$} $name]} {
        fail "$where has a bad net name '$name'"
    }
    if {[info exists seen($name)]} {
        fail "$where repeats net $name"
    }
    set seen($name) 1
    if {![is_name $top]} {
        fail "$where has a bad module name '$top'"
    }
    if {$edge ne "rise" && $edge ne "fall"} {
        fail "$where has the edge '$edge', and rise or fall is needed"
    }
    if {![is_positive $transition]} {
        fail "$where has the transition '$transition', and a positive number of ps is needed"
    }

    # Parse the constants
    set cases {}
    if {$constants ne "-"} {
        foreach item [split $constants ","] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([01])$} $item -> port value]} {
                fail "$where has a bad constant '$item'"
            }
            lappend cases $port $value
        }
    }

    # Parse the sinks, each a receiver pin with the port after it, or a port with its load in fF
    set sink_list {}
    if {$sinks eq ""} {
        fail "$where has no sink"
    }
    foreach item [split $sinks ","] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*/[A-Za-z_][A-Za-z0-9_]*)>(o[0-9]+)$} $item -> pin port]} {
            lappend sink_list [list pin $pin $port]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $item -> port load] && [is_positive $load]} {
            lappend sink_list [list port $port $load]
        } else {
            fail "$where has a bad sink '$item'"
        }
    }
    lappend nets [list $name $top [manifest_file $verilog] [manifest_file $spef] $edge $transition $cases $sink_list]
}
if {[llength $nets] == 0} {
    fail "the manifest $manifest lists no net"
}

# Read the library once and give every command value in ps and fF
puts "compare_dcalc: [llength $nets] nets from [file tail $manifest], $repeats timing repeats"
step "read_liberty" {read_liberty $liberty}
step "set_cmd_units" {set_cmd_units -time ps -capacitance fF}
set out [open $out_file w]
set path_count 0

foreach entry $nets {
    lassign $entry net top verilog spef edge transition cases sink_list

    # Link this net's design in place of the last one
    #
    # The Verilog is read again before every link, because link_design consumes the modules read so far. Linking a
    # new top drops the last design with its constraints and parasitics.
    step "read_verilog" {read_verilog $verilog}
    step "link_design" {link_design -no_black_boxes $top}
    step "read_spef" {read_spef $spef}

    # Check that the SPEF reaches the one driver of net w
    set drivers {}
    step "find net w" {
        foreach pin [get_pins -of_objects [get_nets w]] {
            if {[get_property $pin direction] eq "output"} {
                lappend drivers [get_full_name $pin]
            }
        }
    }
    if {[llength $drivers] != 1 || ![string match "u0/*" [lindex $drivers 0]]} {
        fail "net w has the drivers '$drivers', and one output of u0 is needed"
    }
    set driver [lindex $drivers 0]
    set annotation [step "report_parasitic_annotation" {report_parasitic_annotation -report_unannotated}]
    if {![regexp -line {^Found (\d+) unannotated drivers\.$} $annotation -> unannotated_count]
        || ![regexp -line {^Found (\d+) partially unannotated drivers\.$} $annotation -> partial_count]} {
        fail "unparsed parasitic annotation report: '$annotation'"
    }
    if {[lsearch -exact [regexp -all -line -inline {^ \S+$} $annotation] " $driver"] >= 0} {
        fail "the SPEF does not annotate net w driven by $driver"
    }
    if {$partial_count != 0} {
        fail "the SPEF leaves $partial_count driver(s) partially annotated"
    }

    # Constrain the stage
    step "constraints" {
        set_input_delay 0 [get_ports in]
        set_input_transition -$edge $transition [get_ports in]
        foreach port [get_ports *] {
            if {[regexp {^o[0-9]+$} [get_full_name $port]] && [get_property $port direction] eq "output"} {
                set_load 2 $port
            }
        }
        foreach {port value} $cases {
            set_case_analysis $value [get_ports $port]
        }
    }

    # Check every sink and set the loads of the port sinks
    step "find the loads of net w" {
        set loads [lmap pin [get_pins -of_objects [get_nets w]] {get_full_name $pin}]
        set load_ports [lmap port [get_ports -of_objects [get_nets w]] {get_full_name $port}]
    }
    foreach sink $sink_list {
        lassign $sink kind name value
        if {$kind eq "pin"} {
            if {[lsearch -exact $loads $name] < 0} {
                fail "sink $name is not on net w"
            }
        } else {
            if {[lsearch -exact $load_ports $name] < 0} {
                fail "sink port $name is not on net w"
            }
            step "find the direction of $name" {set direction [get_property [get_ports $name] direction]}
            if {$direction ne "output"} {
                fail "sink port $name is an $direction port, and an output is needed"
            }
            step "set_load $name" {set_load $value [get_ports $name]}
        }
    }

    set times {}
    foreach calculator $calculators {
        step "set_delay_calculator" {set_delay_calculator $calculator}

        # Report the path through each sink
        foreach sink $sink_list {
            lassign $sink kind name value
            if {$kind eq "pin"} {
                set endpoint $value
                set report [step "report_checks to $name" {
                    report_checks -unconstrained -path_delay max -${edge}_from [get_ports in] \
                        -through [get_pins $name] -to [get_ports $endpoint] \
                        -format json -fields {slew cap input_pins}
                }]
            } else {
                set endpoint $name
                set report [step "report_checks to $name" {
                    report_checks -unconstrained -path_delay max -${edge}_from [get_ports in] \
                        -to [get_ports $endpoint] -format json -fields {slew cap input_pins}
                }]
            }
            set json [string map {"\n" ""} $report]
            set label "$calculator report to $name"
            if {![string match {\{"checks": \[*\]*\}} $json]} {
                fail "$label is not a JSON path report: '[string range $json 0 200]'"
            }
            if {[regexp -all {"startpoint":} $json] != 1} {
                fail "$label holds [regexp -all {"startpoint":} $json] paths, and 1 is needed"
            }
            if {![string match {*"startpoint": "in",*} $json] || ![string match "*\"endpoint\": \"$endpoint\",*" $json]} {
                fail "$label does not run from in to $endpoint"
            }
            foreach pin [list $driver $name] {
                if {![string match "*\"pin\": \"$pin\",*" $json]} {
                    fail "$label does not pass $pin"
                }
            }
            if {[string first "\t" $json] >= 0} {
                fail "$label holds a tab"
            }
            puts $out "path\t$net\t$calculator\t$name\t$json"
            incr path_count
        }

        # Time the delay calculation alone
        #
        # find_delays does nothing while the delays are valid, so each run invalidates them first.
        step "find_delays" {
            set start [clock microseconds]
            for {set run 0} {$run < $repeats} {incr run} {
                sta::delays_invalid
                sta::find_delays
            }
            set elapsed [expr {[clock microseconds] - $start}]
        }
        set seconds [expr {$elapsed * 1e-6 / $repeats}]
        puts $out [format "time\t%s\t%s\t%.6e" $net $calculator $seconds]
        lappend times [format "%s %.1f us" $calculator [expr {$seconds * 1e6}]]
    }
    flush $out
    set count [llength $sink_list]
    puts "compare_dcalc: $net: $top, $edge at in, $count [expr {$count == 1 ? "sink" : "sinks"}], [join $times {, }]"
}

# Close the output with its net count
puts $out "done\t[llength $nets]"
close $out
puts "compare_dcalc: [llength $nets] nets, [llength $calculators] calculators, $path_count paths,\
      $repeats timing repeats, no warning"
