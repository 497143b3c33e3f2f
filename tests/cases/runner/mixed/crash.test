package require tcltest 2
namespace import tcltest::*

test crash-1 {sum} -body {expr {1 + 1}} -result 2
error "crash before the summary"

cleanupTests
