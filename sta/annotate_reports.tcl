# ---------------------------------------------------------------------------
# annotate_reports.tcl
# Parsers of OpenSTA's annotation reports
# ---------------------------------------------------------------------------

# A failed step is printed as an Error line and ends the run with status 1,
# because a caught Tcl error would otherwise let the script carry on to exit 0.
proc annotate_fail {message} {
    puts "Error: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Parasitics
# ---------------------------------------------------------------------------

# report_parasitic_annotation -report_unannotated lists each driver without
# parasitics on a line of its own, and each partly annotated driver followed
# by its missing pins, indented once more. Returns the number of Error lines.
proc annotate_parasitics {text spef} {
    set section ""
    set driver  ""
    set missing 0
    set counted [dict create]
    set named   [dict create unannotated 0 "partially unannotated" 0]
    foreach line [split $text "\n"] {
        if {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line -> count kind]} {
            set section $kind
            dict set counted $kind $count
        } elseif {$section eq "unannotated" && [regexp {^ (\S+)$} $line -> driver]} {
            puts "Error: SPEF $spef has no parasitics for the net driven by $driver"
            dict incr named $section
            incr missing
        } elseif {$section eq "partially unannotated" && [regexp {^ (\S+)$} $line -> driver]} {
            dict incr named $section
        } elseif {$section eq "partially unannotated" && $driver ne ""
                  && [regexp {^  (\S+)$} $line -> pin]} {
            puts "Error: SPEF $spef leaves $pin off the net driven by $driver"
            incr missing
        } elseif {[string trim $line] ne ""} {
            annotate_fail "report_parasitic_annotation line not understood: $line"
        }
    }
    foreach kind {unannotated "partially unannotated"} {
        if {![dict exists $counted $kind]} {
            annotate_fail "report_parasitic_annotation gave no count of $kind drivers"
        }
        if {[dict get $counted $kind] != [dict get $named $kind]} {
            annotate_fail "report_parasitic_annotation counts [dict get $counted $kind]\
                           $kind drivers but names [dict get $named $kind]"
        }
    }
    return $missing
}

# ---------------------------------------------------------------------------
# Annotated arcs
# ---------------------------------------------------------------------------

# report_annotated_delay and report_annotated_check print a table whose rows
# hold total, annotated and not annotated counts (constant arcs rows hold the
# last two, the row after the second rule holds the sums), then a listing of
# every arc that is not annotated. Returns the rows and the listed arcs.
proc annotate_table {text what} {
    set rows    {}
    set names   {}
    set listing 0
    set total   0
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {$line eq "" || [string match {-*} $line]} {
            continue
        }
        if {$line eq "Unannotated Arcs"} {
            set listing 1
        } elseif {$listing} {
            lappend names [regsub -all {\s+} [string trim $line] " "]
        } elseif {[regexp {^(constant arcs)\s+(\d+)\s+(\d+)$} $line -> name done left]} {
            lappend rows [list $name "" $done $left]
        } elseif {[regexp {^(\S.*\S)\s+(\d+)\s+(\d+)\s+(\d+)$} $line -> name count done left]} {
            lappend rows [list $name $count $done $left]
        } elseif {[regexp {^\s+(\d+)\s+(\d+)\s+(\d+)$} $line -> count done left]} {
            lappend rows [list total $count $done $left]
            set total 1
        } elseif {![regexp {^\s*(Not|Delay type|Check type)\M} $line]} {
            annotate_fail "$what line not understood: $line"
        }
    }
    if {!$total} {
        annotate_fail "$what printed no total row"
    }
    if {!$listing} {
        annotate_fail "$what printed no list of arcs that are not annotated"
    }

    # Every arc counted as not annotated must be named below the table.
    set left 0
    foreach row $rows {
        lassign $row name count done undone
        if {$name ne "total"} {
            incr left $undone
        }
    }
    if {$left != [llength $names]} {
        annotate_fail "$what counts $left arcs not annotated but names [llength $names]"
    }
    return [list $rows $names]
}
