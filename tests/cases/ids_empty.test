# ============================================================================
# ids_empty.test   A test file with no tests
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

cleanupTests
