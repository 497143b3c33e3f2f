package require tcltest 2
namespace import tcltest::*

test fail-1 {sum} -body {expr {1 + 1}} -result 2
test fail-2 {wrong sum} -body {expr {1 + 1}} -result 3

cleanupTests
