# ============================================================================
# micropipe.sdc   Constraints of the micropipeline block
# ============================================================================

# Self-timed: no clock. The handshake order is set by the cells, and the
# matched delays are checked by simulation.
set_load 0.005 [all_outputs]
