# ---------------------------------------------------------------------------
# annotate.tcl
# Reads a netlist's SPEF and SDF and checks annotation
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] annotate_reports.tcl]

# Paths come through the environment, since `sta -exit` passes no arguments
# to the script.
proc annotate_env {name} {
    if {[info exists ::env($name)]} {
        return [string trim $::env($name)]
    }
    return ""
}

# OpenSTA's annotation reports only print, so their text is captured for
# the parsers and echoed into the log.
proc annotate_capture {command} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $command} message]
    set text [sta::redirect_string_end]
    puts -nonewline $text
    if {$status} {
        annotate_fail "$command: $message"
    }
    return $text
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

set libraries [annotate_env YOKE_LIBS]
set netlist   [annotate_env YOKE_VERILOG]
set top       [annotate_env YOKE_TOP]
set spef      [annotate_env YOKE_SPEF]
set sdf       [annotate_env YOKE_SDF]

foreach {name value} [list YOKE_LIBS $libraries YOKE_VERILOG $netlist \
                          YOKE_TOP $top YOKE_SPEF $spef YOKE_SDF $sdf] {
    if {$value eq ""} {
        annotate_fail "$name is not set"
    }
}
foreach path [concat $libraries [list $netlist $spef $sdf]] {
    if {![file readable $path]} {
        annotate_fail "$path cannot be read"
    }
}

# ---------------------------------------------------------------------------
# Libraries and netlist
# ---------------------------------------------------------------------------

foreach library $libraries {
    if {[catch {read_liberty $library} message]} {
        annotate_fail "read_liberty $library: $message"
    }
    puts "read $library"
}

if {[catch {read_verilog $netlist} message]} {
    annotate_fail "read_verilog $netlist: $message"
}
if {[catch {link_design $top} message]} {
    annotate_fail "link_design $top: $message"
}
puts "linked $top"

# Nets without a driver
# report_parasitic_annotation goes by drivers, so a net that nothing drives
# would pass it unseen and is refused here instead.
set nets [get_nets *]
if {[llength $nets] == 0} {
    annotate_fail "$top has no net"
}
set missing 0
foreach net $nets {
    set drivers 0
    foreach pin [get_pins -quiet -of_objects $net] {
        if {[get_property $pin direction] ne "input"} {
            incr drivers
        }
    }
    foreach port [get_ports -quiet -of_objects $net] {
        if {[get_property $port direction] ne "output"} {
            incr drivers
        }
    }
    if {$drivers == 0} {
        puts "Error: net [get_full_name $net] of $top has no driver"
        incr missing
    }
}

# ---------------------------------------------------------------------------
# SPEF
# ---------------------------------------------------------------------------

if {[catch {read_spef $spef} message]} {
    annotate_fail "read_spef $spef: $message"
}
set text [annotate_capture {report_parasitic_annotation -report_unannotated}]
incr missing [annotate_parasitics $text $spef]
puts "parasitics [llength $nets] nets"

# ---------------------------------------------------------------------------
# SDF
# ---------------------------------------------------------------------------

if {[catch {read_sdf $sdf} message]} {
    annotate_fail "read_sdf $sdf: $message"
}

# Delay arcs
# Arcs from input ports, to output ports and of constant pins are counted
# too, so that the SDF must cover every arc of the design.
set text [annotate_capture {report_annotated_delay -cell -net -from_in_ports \
                                -to_out_ports -constant_arcs -report_unannotated}]
lassign [annotate_table $text report_annotated_delay] rows names
set cell_arcs ""
set net_arcs  0
foreach row $rows {
    lassign $row name count done undone
    switch -- $name {
        "cell arcs" {
            set cell_arcs $count
        }
        "internal net arcs" -
        "net arcs from primary inputs" -
        "net arcs to primary outputs" {
            incr net_arcs $count
        }
    }
}
if {$cell_arcs eq ""} {
    annotate_fail "report_annotated_delay gave no row of cell arcs"
}
if {$cell_arcs == 0} {
    annotate_fail "$top has no cell arc to annotate"
}
foreach name $names {
    puts "Error: SDF $sdf does not annotate $name"
    incr missing
}

# Timing checks
set text [annotate_capture {report_annotated_check -constant_arcs -report_unannotated}]
lassign [annotate_table $text report_annotated_check] rows names
set checks [lindex [lsearch -inline -index 0 $rows total] 1]
foreach name $names {
    puts "Error: SDF $sdf does not annotate timing check $name"
    incr missing
}

if {$missing > 0} {
    exit 1
}
puts "annotated $cell_arcs cell arcs $net_arcs net arcs $checks checks"
exit 0
