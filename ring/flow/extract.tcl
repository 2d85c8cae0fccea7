# ---------------------------------------------------------------------------
# extract.tcl
# Extracts the routed ring into a segmented SPEF
# ---------------------------------------------------------------------------

# Failures are printed as Error lines and end the run with status 1.
proc extract_fail {message} {
    puts "Error: $message"
    exit 1
}

# Paths come through the environment, since openroad passes no arguments to
# the script.
foreach name {RING_ODB RCX_RULES RING_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        extract_fail "$name is not set"
    }
}

read_db $::env(RING_ODB)
set block [ord::get_db_block]

# ---------------------------------------------------------------------------
# Supplies of the logic cells
# ---------------------------------------------------------------------------
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ne "CORE"} {
        continue
    }
    incr cells
    foreach iterm [$inst getITerms] {
        set type [[$iterm getMTerm] getSigType]
        if {$type ne "POWER" && $type ne "GROUND"} {
            continue
        }
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net getSigType] ne $type} {
            extract_fail "[$inst getName]/[[$iterm getMTerm] getName] is not on a $type net; global_connect must run before the cells are marked dont_touch"
        }
    }
}
if {$cells == 0} {
    extract_fail "$::env(RING_ODB) holds no logic cell"
}

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------
# -max_res 0 keeps every wire segment, where the flow's own extraction
# merges each net into one resistor.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES) -max_res 0

# Tap and filler cells are removed after extraction, so that the SPEF names
# only the cells of the netlist.
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ne "CORE"} {
        odb::dbInst_destroy $inst
    }
}
write_spef $::env(RING_SPEF)
