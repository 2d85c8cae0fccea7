# ---------------------------------------------------------------------------
# paths.tcl
# Times the opened ring from SPEF or SDF
# ---------------------------------------------------------------------------

# A failed step is printed as an Error line and ends the run with status 1,
# because a caught Tcl error would otherwise let the script carry on to exit 0.
proc paths_fail {message} {
    puts "Error: $message"
    exit 1
}

# Paths and values come through the environment, since `sta -exit` passes no
# arguments to the script.
proc paths_env {name} {
    if {[info exists ::env($name)]} {
        return [string trim $::env($name)]
    }
    return ""
}

proc paths_step {description command} {
    if {[catch {uplevel 1 $command} message]} {
        paths_fail "$description: $message"
    }
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

set source     [paths_env YOKE_PATHS_SOURCE]
set libraries  [paths_env YOKE_LIBS]
set netlist    [paths_env YOKE_VERILOG]
set top        [paths_env YOKE_TOP]
set annotation [paths_env YOKE_PATHS_ANNOTATION]
set port       [paths_env YOKE_PATHS_PORT]
set load_pin   [paths_env YOKE_PATHS_LOAD_PIN]
set load       [paths_env YOKE_PATHS_LOAD]
set sides      [paths_env YOKE_PATHS_SIDES]
set rise_slew  [paths_env YOKE_PATHS_SLEW_RISE]
set fall_slew  [paths_env YOKE_PATHS_SLEW_FALL]
set reports    [paths_env YOKE_PATHS_REPORTS]

if {$source ne "spef" && $source ne "sdf"} {
    paths_fail "YOKE_PATHS_SOURCE is '$source', not spef or sdf"
}
foreach {name value} [list YOKE_LIBS $libraries YOKE_VERILOG $netlist YOKE_TOP $top \
                          YOKE_PATHS_ANNOTATION $annotation YOKE_PATHS_PORT $port \
                          YOKE_PATHS_LOAD_PIN $load_pin YOKE_PATHS_LOAD $load \
                          YOKE_PATHS_SLEW_RISE $rise_slew YOKE_PATHS_SLEW_FALL $fall_slew \
                          YOKE_PATHS_REPORTS $reports] {
    if {$value eq ""} {
        paths_fail "$name is not set"
    }
}
foreach path [concat $libraries [list $netlist $annotation]] {
    if {![file readable $path]} {
        paths_fail "$path cannot be read"
    }
}
if {![file isdirectory $reports]} {
    paths_fail "report folder $reports does not exist"
}
foreach slew [list $rise_slew $fall_slew] {
    if {![string is double -strict $slew] || $slew <= 0.0} {
        paths_fail "input slew '$slew' is not a positive time in ps"
    }
}

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

foreach library $libraries {
    paths_step "read_liberty $library" {read_liberty $library}
    puts "read $library"
}
paths_step "read_verilog $netlist" {read_verilog $netlist}
paths_step "link_design $top" {link_design $top}
puts "linked $top"

# Times are given and reported in ps whatever the library's unit.
paths_step "set_cmd_units" {set_cmd_units -time ps -capacitance fF}

# Each source runs in a session of its own, because the dmp_ceff_two_pole
# calculator returned a wire delay of zero after another calculator had run
# in the same session. The SPEF session keeps OpenSTA's default calculator.
if {$source eq "spef"} {
    paths_step "read_spef $annotation" {read_spef $annotation}
    paths_step "report_parasitic_annotation" {
        report_parasitic_annotation -report_unannotated > [file join $reports parasitics.rpt]
    }
    puts "read spef $annotation"
} else {
    paths_step "read_sdf $annotation" {read_sdf $annotation}
    puts "read sdf $annotation"
}

# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------

# Side inputs are held by case analysis and their arcs disabled as well,
# because OpenSTA 3.1.0 still times a held pin's arcs at a slew of zero and
# keeps the largest slew at the driver pin.
foreach side $sides {
    lassign [split $side "="] pin value
    set instance [file dirname $pin]
    set name [file tail $pin]
    set cell [get_cells -quiet $instance]
    if {$cell eq "" || [get_pins -quiet $pin] eq ""} {
        paths_fail "side input $pin is not a pin of $top"
    }
    paths_step "set_case_analysis $value $pin" {set_case_analysis $value [get_pins $pin]}
    foreach output [get_pins -quiet -of_objects $cell -filter "direction == output"] {
        set to [file tail [get_full_name $output]]
        paths_step "set_disable_timing $pin" {set_disable_timing -from $name -to $to $cell}
    }
    puts "held $pin at $value"
}

# The load instance only holds the feeding net's load, so its own arcs are
# disabled and its input pin becomes the path's endpoint.
paths_step "set_disable_timing $load" {set_disable_timing [get_cells $load]}
paths_step "set_input_transition" {
    set_input_transition -rise $rise_slew [get_ports $port]
    set_input_transition -fall $fall_slew [get_ports $port]
}
puts "input transition $port rise $rise_slew fall $fall_slew"

# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------

foreach {edge from} {rise -rise_from fall -fall_from} {
    set file [file join $reports "$edge.rpt"]
    paths_step "report_checks $from $port" {
        report_checks $from [get_ports $port] -to [get_pins $load_pin] -unconstrained \
            -path_delay max -format full -fields {slew cap input_pins} -digits 3 > $file
    }
    puts "timed $edge $file"
}
exit 0
