# ============================================================================
# keep.tcl   Nets the flow must leave as drawn
# ============================================================================

# A buffer on a latch enable would delay the GATE pins past the stage's
# acknowledge. The delayed requests are kept too, so that no repair step
# can remove or bypass a matched delay.
set_dont_touch [get_nets {lt1 lt2 lt3 lt4 rq1 rq2 rq3 rq4}]
