# ============================================================================
# readme_release.tcl   The release with brk_c2_x2 added
# ============================================================================

brenk::celem -inputs {a b} -style dpl -drive 1 -name brk_c2_x1
brenk::celem -inputs {a b} -style dpl -drive 2 -name brk_c2_x2
brenk::celem -inputs {a b} -plus b -name brk_c2a_x1
brenk::celem -inputs {a b} -reset rn -name brk_c2r_x1
brenk::mutex -name brk_mutex2_x1
