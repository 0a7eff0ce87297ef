package require tcltest
puts "tcltest [package present tcltest]"

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root hamor]
package require hamor
namespace eval ::hamor::cell {namespace path {::tcl::mathop ::tcl::mathfunc}}
lappend auto_path [file join $root measure]
package require measure

set log [file join $root build log tcltest.out]
file mkdir [file dirname $log]
file delete $log
tcltest::configure -testdir $here -outfile $log -errfile $log -verbose {error}

set status [catch {
    foreach file [lsort [glob -directory $here *.test]] {
        source $file
    }
} message]
if {$status} {
    puts "ERROR: a test file stopped: $message"
    puts "$tcltest::numTests(Passed) passed, [expr {$tcltest::numTests(Failed) + 1}] failed"
    exit 1
}

set total $tcltest::numTests(Total)
set passed $tcltest::numTests(Passed)
set skipped $tcltest::numTests(Skipped)
close [tcltest::outputChannel]
set channel [open $log]
set output [read $channel]
close $channel
puts -nonewline $output

set failures [regexp -all -inline -line {^==== (\S+) FAILED} $output]
set failed_names [lmap {match name} $failures {set name}]

# cases listed in tests/misses fail without failing the run
set listed {}
set channel [open [file join $here misses]]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*([^#\s]\S*)} $line - name]} {
        lappend listed $name
    }
}
close $channel
set misses [lmap name $failed_names {expr {$name in $listed ? $name : [continue]}}]
set failed [expr {[llength $failed_names] - [llength $misses]}]
foreach name $listed {
    if {$name ni $failed_names} {
        puts "listed miss $name did not fail; take it off tests/misses"
    }
}
if {$skipped > 0} {
    puts "$skipped skipped: $tcltest::skippedBecause"
}
puts "[llength $misses] known misses failed as listed in tests/misses"
if {$total != $passed + $skipped + [llength $failed_names]} {
    puts "ERROR: $total tests ran but $passed passed and [llength $failed_names] failed"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
