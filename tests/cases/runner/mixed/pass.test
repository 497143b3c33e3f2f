package require tcltest 2
namespace import tcltest::*

test pass-1 {sum} -body {expr {1 + 1}} -result 2
test pass-2 {join} -body {join {a b} -} -result a-b

cleanupTests
