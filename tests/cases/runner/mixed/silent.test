package require tcltest 2
namespace import tcltest::*

test silent-1 {sum} -body {expr {1 + 1}} -result 2
