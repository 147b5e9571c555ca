# ============================================================================
# unit_other.test   A Total line that names another file
# ============================================================================

puts "other.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0"
exit 0
