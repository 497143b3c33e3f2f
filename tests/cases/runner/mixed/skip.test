package require tcltest 2
namespace import tcltest::*

test skip-1 {sum} -body {expr {1 + 1}} -result 2
test skip-2 {never runs} -constraints absent -body {expr {1 + 1}} -result 2

cleanupTests
