# ============================================================================
# unit_limit.test   Ends as magic.sh does at its command limit
# ============================================================================

puts stderr "magic.sh: unit_limit.test stopped after 300 commands"
exit 124
