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

# Refuse a SPEF until its check is written
if {[info exists env(KEPT_VIEWS_SPEF)] && $env(KEPT_VIEWS_SPEF) ne ""} {
    fail "a SPEF was given, and reading a SPEF is not checked yet"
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
puts "read_views: $design: $cell_annotated of $cell_count cell arcs and $net_annotated of $net_count net arcs annotated,\
      no warning"
