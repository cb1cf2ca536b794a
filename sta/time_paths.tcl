# Path timing on KEPT's SDF and on dmp_ceff_elmore

proc fail {message} {
    global where
    puts "time_paths: $where: $message"
    exit 1
}

# Take one input from the environment
proc input {name} {
    if {![info exists ::env(KEPT_PATHS_$name)] || $::env(KEPT_PATHS_$name) eq ""} {
        fail "KEPT_PATHS_$name is not set"
    }
    return $::env(KEPT_PATHS_$name)
}

# Run OpenSTA commands with their output caught and fail on any message
#
# OpenSTA prints a warning and goes on (a pin it cannot find, an SDF arc it cannot match), so every line of Warning
# or Error fails. The caught text is returned and not echoed, because it holds the JSON reports.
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

proc is_port {text} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $text]
}

proc is_pin {text} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*/[A-Za-z_][A-Za-z0-9_]*$} $text]
}

proc is_number {text} {
    return [expr {[string is double -strict $text] && [regexp {^[0-9.eE+-]+$} $text]}]
}

# Count the annotated and unannotated arcs from the total row of report_annotated_delay
proc annotation {} {
    set report [step "report_annotated_delay" {
        report_annotated_delay -cell -net -from_in_ports -to_out_ports
    }]
    set totals [regexp -all -line -inline {^\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $report]
    if {[llength $totals] != 4} {
        puts -nonewline $report
        fail "the annotation report has no single total row"
    }
    lassign $totals -> count annotated missing
    if {$count != $annotated + $missing} {
        fail "the annotation total row does not add up: '[string trim [lindex $totals 0]]'"
    }
    return [list $count $annotated $missing]
}

# Set the constants, the start transitions and the output loads
#
# link_design drops every constraint of the last design, so this runs after each link.
proc constrain {} {
    global cases transitions loads
    step "constraints" {
        foreach {port value} $cases {
            set_case_analysis $value [get_ports $port]
        }
        dict for {key transition} $transitions {
            lassign $key port edge
            set_input_delay 0 [get_ports $port]
            set_input_transition -$edge $transition [get_ports $port]
        }
        dict for {port load} $loads {
            set_load $load [get_ports $port]
        }
    }
}

# Report every path and start edge and write its JSON
proc report_paths {label} {
    global out where paths
    foreach entry $paths {
        lassign $entry name edge from to through transition
        set where "$label $name $edge"
        set report [step "report_checks" {
            set command [list report_checks -${edge}_from [get_ports $from]]
            foreach pin $through {
                lappend command -through [get_pins $pin]
            }
            lappend command -to [get_ports $to] -unconstrained -path_delay max -format json -fields {slew}
            {*}$command
        }]
        set json [string map {"\n" ""} $report]

        # Check the report holds exactly the path
        if {![string match {\{"checks": \[*\]*\}} $json]} {
            fail "the report is not a JSON path report: '[string range $json 0 200]'"
        }
        set count [regexp -all {"startpoint":} $json]
        if {$count != 1} {
            fail "the report holds $count paths, and 1 is needed"
        }
        if {[string first "\"startpoint\": \"$from\"," $json] < 0 || [string first "\"endpoint\": \"$to\"," $json] < 0} {
            fail "the report does not run from $from to $to"
        }
        set pins [lmap {match pin} [regexp -all -inline {"pin": "([^"]*)"} $json] {set pin}]
        set expected [concat [list $from] $through [list $to]]
        if {$pins ne $expected} {
            fail "the report passes '[join $pins ,]', and '[join $expected ,]' is needed"
        }
        if {[string first "\t" $json] >= 0} {
            fail "the report holds a tab"
        }

        # Check the start slew and take the end arrival
        set slews [regexp -all -inline {"slew": ([-+0-9.e]+)} $json]
        set arrivals [regexp -all -inline {"arrival": ([-+0-9.e]+)} $json]
        if {[llength $slews] != 2 * [llength $pins] || [llength $arrivals] != 2 * [llength $pins]} {
            fail "the report lacks a slew or an arrival at some pin"
        }
        set slew [expr {[lindex $slews 1] * 1e12}]
        if {abs($slew - $transition) > 1e-3 * $transition} {
            fail "the slew at $from is $slew ps, and the input transition is $transition ps"
        }
        set arrival [expr {[lindex $arrivals end] * 1e12}]

        puts $out "$label\t$name\t$edge\t$json"
        puts [format "time_paths: %s %s %s: %s to %s, %d pins, arrival %.4g ps" \
                  $label $name $edge $from $to [llength $through] $arrival]
    }
    flush $out
}

# Take the inputs
set where "?"
set liberty [input LIBERTY]
set verilog [input VERILOG]
set sdf [input SDF]
set spef [input SPEF]
set top [input TOP]
set paths_file [input PATHS]
set out_file [input OUT]
set where $top
foreach file [list $liberty $verilog $sdf $spef $paths_file] {
    if {![file isfile $file] || ![file readable $file]} {
        fail "cannot read $file"
    }
}

# Parse the paths, refusing any line it does not know
set file [open $paths_file]
set text [read $file]
close $file
regsub {\n$} $text "" text
set lines [expr {$text eq "" ? {} : [split $text "\n"]}]
set paths {}
set seen [dict create]
set transitions [dict create]
set line_number 0
foreach line $lines {
    incr line_number
    set where "$top: [file tail $paths_file] line $line_number"
    set fields [split $line "\t"]
    if {[llength $fields] != 8} {
        fail "[llength $fields] fields, and 8 are needed: '$line'"
    }
    lassign $fields name edge from to through_text transition constants load_text
    if {![regexp {^[A-Za-z0-9_.\[\]-]+$} $name]} {
        fail "bad path name '$name'"
    }
    if {$edge ne "rise" && $edge ne "fall"} {
        fail "the edge '$edge', and rise or fall is needed"
    }
    if {[dict exists $seen $name $edge]} {
        fail "path $name $edge is given twice"
    }
    dict set seen $name $edge 1
    if {![is_port $from] || ![is_port $to]} {
        fail "bad start or end port '$from' '$to'"
    }
    if {![is_number $transition] || $transition <= 0} {
        fail "the transition '$transition', and a positive number of ps is needed"
    }
    if {[dict exists $transitions [list $from $edge]] && [dict get $transitions [list $from $edge]] != $transition} {
        fail "a second $edge transition for $from, $transition ps"
    }
    dict set transitions [list $from $edge] $transition

    # Parse the pins in path order
    set through [split $through_text ","]
    if {[llength $through] == 0} {
        fail "no pin to pass"
    }
    foreach pin $through {
        if {![is_pin $pin]} {
            fail "bad pin '$pin'"
        }
    }

    # Parse the constants and loads, which hold for the whole design
    if {$line_number == 1} {
        set first_constants $constants
        set first_loads $load_text
    } elseif {$constants ne $first_constants || $load_text ne $first_loads} {
        fail "the constants or loads differ from line 1"
    }
    lappend paths [list $name $edge $from $to $through $transition]
}
if {[llength $paths] == 0} {
    set where $top
    fail "[file tail $paths_file] lists no path"
}
set cases {}
if {$first_constants ne "-"} {
    foreach item [split $first_constants ","] {
        if {![regexp {^([^=]+)=([01])$} $item -> port value] || ![is_port $port]} {
            fail "bad constant '$item'"
        }
        lappend cases $port $value
    }
}
set loads [dict create]
foreach item [split $first_loads ","] {
    if {![regexp {^([^=]+)=(.+)$} $item -> port load] || ![is_port $port] || ![is_number $load] || $load < 0} {
        fail "bad load '$item'"
    }
    if {[dict exists $loads $port]} {
        fail "a second load for $port"
    }
    dict set loads $port $load
}
set where $top

# Read the library and the netlist, with every command value in ps and fF
puts "time_paths: $top: [llength $paths] paths and edges from [file tail $paths_file]"
step "read_liberty" {read_liberty $liberty}
step "set_cmd_units" {set_cmd_units -time ps -capacitance fF}
step "read_verilog" {read_verilog $verilog}
step "link_design" {link_design -no_black_boxes $top}

# Check the ports of the constants, path ends and loads
step "find the ports" {
    set inputs [lmap port [get_ports -filter "direction == input" *] {get_full_name $port}]
    set outputs [lmap port [get_ports -filter "direction == output" *] {get_full_name $port}]
}
foreach {port value} $cases {
    if {[lsearch -exact $inputs $port] < 0} {
        fail "the constant $port is not an input port"
    }
}
foreach entry $paths {
    lassign $entry name edge from to
    if {[lsearch -exact $inputs $from] < 0 || [lsearch -exact $outputs $to] < 0} {
        fail "path $name runs from $from to $to, and an input port to an output port is needed"
    }
}
foreach port $outputs {
    if {![dict exists $loads $port]} {
        fail "output port $port has no load"
    }
}
dict for {port load} $loads {
    if {[lsearch -exact $outputs $port] < 0} {
        fail "the load on $port is not on an output port"
    }
}

# Time on KEPT's SDF
step "read_sdf" {read_sdf $sdf}
lassign [annotation] count annotated missing
if {$annotated == 0 || $missing > 0} {
    fail "the SDF annotates $annotated of $count arcs"
}
constrain
set out [open $out_file w]
puts "time_paths: $top: [file tail $sdf] annotates $annotated of $count arcs"
report_paths sdf

# Link again to drop the SDF, and check none of it is left
#
# The Verilog is read again before the link, because link_design consumes the modules read so far.
step "read_verilog" {read_verilog $verilog}
step "link_design" {link_design -no_black_boxes $top}
lassign [annotation] count annotated missing
if {$annotated > 0} {
    fail "$annotated of $count arcs keep an SDF delay after the second link"
}

# Time on the SPEF with dmp_ceff_elmore
step "read_spef" {read_spef $spef}
set report [step "report_parasitic_annotation" {report_parasitic_annotation -report_unannotated}]
if {![regexp -line {^Found (\d+) unannotated drivers\.$} $report -> unannotated_count]
    || ![regexp -line {^Found (\d+) partially unannotated drivers\.$} $report -> partial_count]} {
    fail "unparsed parasitic annotation report: '$report'"
}
if {$unannotated_count > 0 || $partial_count > 0} {
    puts -nonewline $report
    fail "the SPEF leaves $unannotated_count drivers unannotated and $partial_count partially annotated"
}
constrain
step "set_delay_calculator" {set_delay_calculator dmp_ceff_elmore}
puts "time_paths: $top: [file tail $spef] annotates every driver, no SDF delay left"
report_paths elmore

# Close the output with the line count of the paths
puts $out "done\t[llength $paths]"
close $out
puts "time_paths: [llength $paths] paths and edges, SDF and dmp_ceff_elmore, no warning"
