package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]

proc runner {args} {
    set script [file join $::root tests run.tcl]
    close [file tempfile error_path]
    set pipe [open |[list [info nameofexecutable] $script {*}$args 2> $error_path] r]
    set stdout [string trimright [read $pipe] \n]
    set status 0
    try {
        close $pipe
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $error_path]
    set stderr [string trim [read $channel]]
    close $channel
    file delete $error_path
    return [list $status $stdout $stderr]
}

proc last_line {text} {
    return [lindex [split $text \n] end]
}

proc file_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^\S+\.test: }]
}

test run-1 {a passing folder} -body {
    lassign [runner [file join $cases clean]] status stdout stderr
    list $status [split $stdout \n] $stderr
} -result {0 {{pass.test: 2 passed, 0 failed} {2 passed, 0 failed}} {}}

test run-2 {failed, skipped, crashed and silent files all count} -body {
    lassign [runner [file join $cases mixed]] status stdout
    list $status [last_line $stdout]
} -result {1 {4 passed, 4 failed}}

test run-3 {one line per file} -body {
    lassign [runner [file join $cases mixed]] status stdout
    join [file_lines $stdout] \n
} -result {crash.test: 0 passed, 1 failed (crash.test), no summary, exited with status 1
fail.test: 1 passed, 1 failed (fail-2)
pass.test: 2 passed, 0 failed
silent.test: 0 passed, 1 failed (silent.test), no summary
skip.test: 1 passed, 1 failed (skip-2)}

test run-4 {an unlisted failure is shown in full} -body {
    lassign [runner [file join $cases mixed]] status stdout
    string match "*==== fail-2 FAILED*" $stdout
} -result 1

test run-5 {every failure listed} -body {
    lassign [runner [file join $cases mixed] [file join $cases misses_all.txt]] status stdout
    list $status [last_line $stdout]
} -result {0 {4 passed, 4 failed}}

test run-6 {listed misses with their reasons} -body {
    lassign [runner [file join $cases mixed] [file join $cases misses_all.txt]] status stdout
    lrange [split $stdout \n] end-5 end-1
} -result {{listed misses:} {  fail-2 (failed): planted wrong result} {  crash.test (failed): planted crash} {  skip-2 (failed): planted constraint} {  silent.test (failed): planted missing summary}}

test run-7 {a listed failure is not shown in full, an unlisted one still fails the run} -body {
    lassign [runner [file join $cases mixed] [file join $cases misses_some.txt]] status stdout
    list $status [last_line $stdout] [string match "*==== fail-2 FAILED*" $stdout]
} -result {1 {4 passed, 4 failed} 0}

test run-8 {a listed miss that passes, and one that never ran} -body {
    lassign [runner [file join $cases clean] [file join $cases misses_stale.txt]] status stdout
    list $status [lrange [split $stdout \n] end-2 end]
} -result {0 {{  pass-1 (now passes): once failed} {  absent-1 (not run): never written} {2 passed, 0 failed}}}

test run-9 {a miss without a reason} -body {
    runner [file join $cases clean] [file join $cases misses_bad.txt]
} -match glob -result {2 {} {*misses_bad.txt line 1: expected a test name and a reason}}

test run-10 {a named misses file that is absent} -body {
    runner [file join $cases clean] [file join $cases absent.txt]
} -match glob -result {2 {} {misses file */absent.txt does not exist}}

test run-11 {test files in subfolders are not run} -body {
    runner $cases
} -match glob -result {2 {} {no test files in */cases/runner}}

test run-12 {too many arguments} -body {
    runner a b c
} -result {2 {} {usage: tclsh tests/run.tcl ?TESTS_DIR|TEST_FILE? ?MISSES_FILE?}}

test run-13 {one test file alone} -body {
    lassign [runner [file join $cases clean pass.test]] status stdout stderr
    list $status [split $stdout \n] $stderr
} -result {0 {{pass.test: 2 passed, 0 failed} {2 passed, 0 failed}} {}}

test run-14 {one failing test file alone fails the run} -body {
    lassign [runner [file join $cases mixed fail.test]] status stdout
    list $status [file_lines $stdout] [last_line $stdout]
} -result {1 {{fail.test: 1 passed, 1 failed (fail-2)}} {1 passed, 1 failed}}

test run-15 {one test file with a misses file} -body {
    lassign [runner [file join $cases mixed fail.test] [file join $cases misses_some.txt]] status stdout
    list $status [last_line $stdout]
} -result {0 {1 passed, 1 failed}}

cleanupTests
