# ---------------------------------------------------------------------------
# read_spef.tcl
# Reads the ring's SPEF into OpenSTA
# ---------------------------------------------------------------------------

# Paths come through the environment, since `sta -exit` passes no arguments
# to the script.
foreach name {RING_LIBERTY RING_VERILOG RING_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "Error: $name is not set"
        exit 1
    }
}

read_liberty $::env(RING_LIBERTY)
read_verilog $::env(RING_VERILOG)
link_design ro11
read_spef $::env(RING_SPEF)
report_parasitic_annotation -report_unannotated
puts "annotated [llength [get_nets *]] nets"
