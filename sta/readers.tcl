# ---------------------------------------------------------------------------
# readers.tcl
# Reads corner libraries and a mapped netlist
# ---------------------------------------------------------------------------

# Failures are printed as Error lines and end the run with status 1, because
# a caught Tcl error would otherwise let the script carry on to exit 0.
proc readers_fail {message} {
    puts "Error: $message"
    exit 1
}

# Paths come through the environment, since `sta -exit` passes no arguments
# to the script.
proc readers_env {name} {
    if {[info exists ::env($name)]} {
        return [string trim $::env($name)]
    }
    return ""
}

# ---------------------------------------------------------------------------
# Libraries
# ---------------------------------------------------------------------------

set libraries [readers_env YOKE_LIBS]
if {$libraries eq ""} {
    readers_fail "YOKE_LIBS names no Liberty file"
}

foreach library $libraries {
    if {![file readable $library]} {
        readers_fail "Liberty file $library cannot be read"
    }
    if {[catch {read_liberty $library} message]} {
        readers_fail "read_liberty $library: $message"
    }
    puts "read $library"
}

# ---------------------------------------------------------------------------
# Mapped netlist
# ---------------------------------------------------------------------------

set netlist [readers_env YOKE_VERILOG]
set top     [readers_env YOKE_TOP]

if {$netlist eq "" && $top eq ""} {
    exit 0
}
if {$netlist eq "" || $top eq ""} {
    readers_fail "YOKE_VERILOG and YOKE_TOP must be given together"
}
if {![file readable $netlist]} {
    readers_fail "netlist $netlist cannot be read"
}

if {[catch {read_verilog $netlist} message]} {
    readers_fail "read_verilog $netlist: $message"
}
if {[catch {link_design $top} message]} {
    readers_fail "link_design $top: $message"
}

# Virtual clock
# A combinational design has no clock, so a virtual one times every input to
# output path. Without it report_checks finds no path and exercises nothing.
if {[catch {
    create_clock -name virtual -period 10.0
    set_input_delay  0.0 -clock virtual [all_inputs]
    set_output_delay 0.0 -clock virtual [all_outputs]
    set_input_transition 0.05 [all_inputs]
    set_load 0.005 [all_outputs]
} message]} {
    readers_fail "constraints on $top: $message"
}

# Timing report
set paths [find_timing_paths -path_delay max -group_path_count 1]
if {[llength $paths] == 0} {
    readers_fail "no timed path in $top"
}
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
puts "linked $top"
exit 0
