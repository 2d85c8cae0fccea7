# ---------------------------------------------------------------------------
# constraint.sdc
# Constraints of the ring ro11
# ---------------------------------------------------------------------------

# The ring has no clock and no output, so only its enable is constrained.
set_input_transition 0.1 [get_ports en]
