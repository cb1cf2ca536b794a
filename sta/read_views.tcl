# Read check of a design's Verilog and SDF

proc fail {message} {
    global design
    puts "read_views: $design: $message"
    exit 1
}

# Take one input from the environment
proc input {name} {
    if {![info exists ::env(KEPT_VIEWS_$name)] || $::env(KEPT_VIEWS_$name) eq ""} {
        fail "KEPT_VIEWS_$name is not set"
    }
    return $::env(KEPT_VIEWS_$name)
}

# Run OpenSTA commands with their output caught, echo it and fail on any message
#
# OpenSTA prints a warning and goes on (an SDF arc it cannot match, a cell it turns into a black box), so every line of
# Warning or Error fails. with_output_to_variable is not used because it swallows the Tcl error of its commands.
proc step {label body} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $body} message]
    set text [sta::redirect_string_end]
    puts -nonewline $text
    if {$failed} {
        fail "$label failed: $message"
    }
    set messages [regexp -all -line -inline {^[ \t]*(?:Warning|Error)\M.*$} $text]
    if {[llength $messages] > 0} {
        fail "$label printed [llength $messages] warning or error line(s), first: [lindex $messages 0]"
    }
    return $text
}

# Take the inputs
set design "?"
set design [input TOP]
set liberty [input LIBERTY]
set verilog [input VERILOG]
set sdf [input SDF]
foreach file [list $liberty $verilog $sdf] {
    if {![file isfile $file] || ![file readable $file]} {
        fail "cannot read $file"
    }
}

# Take the SPEF and its figures, which come as a pair
set spef ""
set wires ""
if {[info exists env(KEPT_VIEWS_SPEF)]} {
    set spef $env(KEPT_VIEWS_SPEF)
}
if {[info exists env(KEPT_VIEWS_WIRES)]} {
    set wires $env(KEPT_VIEWS_WIRES)
}
if {($spef eq "") != ($wires eq "")} {
    fail "a SPEF and its wires CSV must be given together"
}
foreach file [list $spef $wires] {
    if {$file ne "" && (![file isfile $file] || ![file readable $file])} {
        fail "cannot read $file"
    }
}

# Read the views
puts "read_views: $design: reading [file tail $liberty], [file tail $verilog] and [file tail $sdf]"
step "read_liberty" {read_liberty $liberty}
step "read_verilog" {read_verilog $verilog}
step "link_design" {link_design -no_black_boxes $design}
step "read_sdf" {read_sdf $sdf}

# Report every cell and net arc left without a delay
set report [step "report_annotated_delay" {
    report_annotated_delay -cell -net -from_in_ports -to_out_ports -report_unannotated
}]

# Parse the report, refusing any line it does not know
array set rows {}
set total ""
set listing 0
set unannotated {}
foreach line [split $report "\n"] {
    if {$listing} {
        if {[regexp {^\s*$} $line]} {
            continue
        }
        if {![regexp {^ (delay|internal net|primary input net|primary output net)\s+(\S+) -> (\S+)\s*(.*?)\s*$} \
                  $line -> role from to cond]} {
            fail "unparsed line in the list of unannotated arcs: '$line'"
        }
        if {$role eq "delay"} {
            set role "cell"
        }
        set arc "$role arc $from -> $to"
        if {$cond ne ""} {
            append arc " COND $cond"
        }
        lappend unannotated $arc
        continue
    }
    if {[regexp {^\s*$} $line] || [regexp {^-+$} $line] || [regexp {^\s+Not\s*$} $line]
        || [regexp {^Delay type\s+Total\s+Annotated\s+Annotated\s*$} $line]} {
        continue
    }
    if {[regexp {^(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)\s+(\d+)\s+(\d+)\s+(\d+)\s*$} \
             $line -> title count annotated missing]} {
        if {[info exists rows($title)]} {
            fail "the report has the row '$title' twice"
        }
        if {$count != $annotated + $missing} {
            fail "the row '$title' does not add up: '$line'"
        }
        set rows($title) [list $count $annotated $missing]
        continue
    }
    if {[regexp {^\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $line -> count annotated missing]} {
        set total [list $count $annotated $missing]
        continue
    }
    if {$line eq "Unannotated Arcs"} {
        set listing 1
        continue
    }
    fail "unparsed line in the annotation report: '$line'"
}

# Check the report is whole
set titles [list "cell arcs" "internal net arcs" "net arcs from primary inputs" "net arcs to primary outputs"]
set sum {0 0 0}
foreach title $titles {
    if {![info exists rows($title)]} {
        fail "the annotation report has no row '$title'"
    }
    set sum [lmap a $sum b $rows($title) {expr {$a + $b}}]
}
if {$total eq ""} {
    fail "the annotation report has no total row"
}
if {$sum ne $total} {
    fail "the annotation rows add up to '$sum', and the total row says '$total'"
}
if {!$listing} {
    fail "the annotation report has no list of unannotated arcs"
}
set missing [lindex $total 2]
if {[llength $unannotated] != $missing} {
    fail "the report counts $missing unannotated arcs and lists [llength $unannotated]"
}

# Add up the cell and net arcs
lassign $rows(cell arcs) cell_count cell_annotated
set net_count 0
set net_annotated 0
foreach title [lrange $titles 1 end] {
    incr net_count [lindex $rows($title) 0]
    incr net_annotated [lindex $rows($title) 1]
}
if {$cell_count == 0 || $net_count == 0} {
    fail "the design has $cell_count cell arcs and $net_count net arcs, so there is nothing to check"
}

# Fail on any unannotated arc
foreach arc $unannotated {
    puts "read_views: $design: not annotated: $arc"
}
if {$missing > 0} {
    fail "$cell_annotated of $cell_count cell arcs and $net_annotated of $net_count net arcs annotated"
}

# Match the SDF's entries one to one with the arcs
#
# An IOPATH without COND annotates every timing group of its pins, so a missing COND would still leave every arc
# annotated. The entries are counted to catch it, and a second entry for the same arc as well.
set file [open $sdf]
set text [read $file]
close $file
set iopaths [regexp -all {\(\s*IOPATH\s} $text]
set interconnects [regexp -all {\(\s*INTERCONNECT\s} $text]
if {$iopaths != $cell_count} {
    fail "the SDF has $iopaths IOPATH entries for $cell_count cell arcs"
}
if {$interconnects != $net_count} {
    fail "the SDF has $interconnects INTERCONNECT entries for $net_count net arcs"
}
set summary "$cell_annotated of $cell_count cell arcs and $net_annotated of $net_count net arcs annotated"
if {$spef eq ""} {
    puts "read_views: $design: $summary, no warning"
    exit 0
}

# Read the parasitics
puts "read_views: $design: reading [file tail $spef] and [file tail $wires]"
step "read_spef" {read_spef $spef}
set report [step "report_parasitic_annotation" {report_parasitic_annotation -report_unannotated}]

# Parse the annotation report, refusing any line it does not know
set found {}
set notes {}
set listed {}
foreach line [split $report "\n"] {
    if {[regexp {^\s*$} $line]} {
        continue
    }
    if {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line -> count kind]} {
        lappend found $kind $count
        set listed $kind
        continue
    }
    if {$listed eq "unannotated" && [regexp {^ (\S+)$} $line -> pin]} {
        lappend notes "not annotated: driver $pin"
        continue
    }
    if {$listed eq "partially unannotated" && [regexp {^ (\S+)$} $line -> pin]} {
        lappend notes "partly annotated: driver $pin"
        continue
    }
    if {$listed eq "partially unannotated" && [regexp {^  (\S+)$} $line -> pin]} {
        lappend notes "  without load $pin"
        continue
    }
    fail "unparsed line in the parasitic annotation report: '$line'"
}
if {[llength $found] != 4 || [lindex $found 0] ne "unannotated" || [lindex $found 2] ne "partially unannotated"} {
    fail "the parasitic annotation report lacks its count of unannotated or partially unannotated drivers"
}
foreach line $notes {
    puts "read_views: $design: $line"
}
if {[lindex $found 1] > 0 || [lindex $found 3] > 0} {
    fail "[lindex $found 1] drivers without parasitics and [lindex $found 3] drivers with some loads outside\
          the SPEF"
}

# Read the wires CSV, refusing any line it does not know
set file [open $wires]
set lines [split [read $file] "\n"]
close $file
if {[lindex $lines end] eq ""} {
    set lines [lrange $lines 0 end-1]
}
set header "net,driver,sink,wire_capacitance_ff,b1_wire_ps,b1_rise_ps,b1_fall_ps"
if {[lindex $lines 0] ne $header} {
    fail "[file tail $wires] does not begin with the header '$header'"
}
set wire_rows {}
set capacitances [dict create]
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set fields [split $line ","]
    if {[llength $fields] != 7} {
        fail "unparsed line $number of [file tail $wires]: '$line'"
    }
    lassign $fields net driver sink capacitance wire rise fall
    if {$net eq "" || $driver eq "" || $sink eq ""} {
        fail "unparsed line $number of [file tail $wires]: '$line'"
    }
    foreach value [list $capacitance $wire $rise $fall] {
        if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {
            fail "unparsed line $number of [file tail $wires]: '$line'"
        }
        if {$value <= 0} {
            fail "line $number of [file tail $wires] has a figure that is not positive: '$line'"
        }
    }
    if {[dict exists $capacitances $net] && [dict get $capacitances $net] != $capacitance} {
        fail "line $number of [file tail $wires] gives net $net a second wire capacitance, $capacitance fF"
    }
    dict set capacitances $net $capacitance
    lappend wire_rows [list $number $net $driver $sink $wire $rise $fall]
}
if {[llength $wire_rows] == 0} {
    fail "[file tail $wires] has no rows"
}

# Compute the delays
#
# OpenSTA reduces each net to its pi and Elmore model only when it computes delays, and find_elmore returns 0 until
# then.
step "find_delays" {sta::find_delays}
set scene [sta::cmd_scene]

# Collect every net with its drivers and loads
set nets [dict create]
foreach net [get_nets *] {
    set name [get_full_name $net]
    set drivers [dict create]
    set loads [dict create]
    set pins [$net connected_pin_iterator]
    while {[$pins has_next]} {
        set pin [$pins next]
        if {[$pin is_driver]} {
            dict set drivers [get_full_name $pin] $pin
        }
        if {[$pin is_load]} {
            dict set loads [get_full_name $pin] [list $pin [$pin is_top_level_port]]
        }
    }
    $pins finish
    dict set nets $name [dict create net $net drivers $drivers loads $loads]
}

# Hold every net's wire capacitance to the CSV within 0.1%
set worst_capacitance [list 0 ""]
set capacitance_misses 0
dict for {name value} $capacitances {
    if {![dict exists $nets $name]} {
        fail "the CSV's net $name is not in the design"
    }
    set net [dict get $nets $name net]
    foreach min_max {max min} {
        set measured [expr {[$net wire_capacitance $scene $min_max] * 1e15}]
        set error [expr {($measured - $value) / $value}]
        if {abs($error) > abs([lindex $worst_capacitance 0])} {
            set worst_capacitance [list $error $name]
        }
        if {abs($error) > 0.001} {
            puts [format "read_views: %s: wire capacitance of net %s (%s): OpenSTA %.6g fF, CSV %.6g fF (%+.3f%%)" \
                      $design $name $min_max $measured $value [expr {$error * 100}]]
            incr capacitance_misses
        }
    }
}
dict for {name item} $nets {
    if {![dict exists $capacitances $name]} {
        fail "net $name has no row in [file tail $wires]"
    }
}

# Hold every sink's Elmore delay to KEPT's b1 within 1%
#
# OpenSTA's Elmore delay at a cell pin includes that pin's Liberty capacitance for the edge (rise_capacitance or
# fall_capacitance), so a pin is held to b1_rise_ps and b1_fall_ps. At a port it includes only a load set with
# set_load, and the check sets none, so a port is held to b1_wire_ps.
set worst_elmore [list 0 ""]
set elmore_misses 0
set checked [dict create]
foreach row $wire_rows {
    lassign $row number name driver sink wire rise fall
    set loads [dict get $nets $name loads]
    if {![dict exists [dict get $nets $name drivers] $driver]} {
        fail "line $number of [file tail $wires]: $driver is not a driver of net $name"
    }
    if {![dict exists $loads $sink]} {
        fail "line $number of [file tail $wires]: $sink is not a load of net $name"
    }
    if {[dict exists $checked $name $sink]} {
        fail "line $number of [file tail $wires]: a second row for $sink on net $name"
    }
    dict set checked $name $sink 1
    lassign [dict get $loads $sink] load port
    set driver_pin [dict get $nets $name drivers $driver]
    foreach edge {rise fall} kept [list $rise $fall] {
        if {$port} {
            set kept $wire
        }
        set elmore [expr {[sta::find_elmore $driver_pin $load $edge max] * 1e12}]
        if {$elmore <= 0} {
            fail "OpenSTA has no Elmore delay from $driver to $sink ($edge)"
        }
        set error [expr {($elmore - $kept) / $kept}]
        if {abs($error) > abs([lindex $worst_elmore 0])} {
            set worst_elmore [list $error "$driver -> $sink $edge"]
        }
        if {abs($error) > 0.01} {
            puts [format "read_views: %s: Elmore delay %s -> %s %s: OpenSTA %.6g ps, KEPT b1 %.6g ps (%+.2f%%)" \
                      $design $driver $sink $edge $elmore $kept [expr {$error * 100}]]
            incr elmore_misses
        }
    }
}

# Count the nets and sinks, each of which must have been checked
set sink_count 0
dict for {name item} $nets {
    dict for {sink load} [dict get $item loads] {
        if {![dict exists $checked $name $sink]} {
            fail "load $sink of net $name has no row in [file tail $wires]"
        }
        incr sink_count
    }
}
if {$sink_count != [llength $wire_rows]} {
    fail "the design has $sink_count sinks and [file tail $wires] has [llength $wire_rows] rows"
}
if {$capacitance_misses > 0 || $elmore_misses > 0} {
    fail "$capacitance_misses wire capacitances differ from the CSV by more than 0.1% and $elmore_misses Elmore\
          delays from KEPT's b1 by more than 1%"
}
puts [format "read_views: %s: largest differences from the CSV: %+.2g%% in wire capacitance (net %s), %+.2g%% in\
              Elmore delay (%s)" $design [expr {[lindex $worst_capacitance 0] * 100}] [lindex $worst_capacitance 1] \
          [expr {[lindex $worst_elmore 0] * 100}] [lindex $worst_elmore 1]]
puts "read_views: $design: $summary, [dict size $nets] nets and $sink_count sinks of the SPEF within 0.1% and 1%,\
      no warning"
