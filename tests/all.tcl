# Runs every tests/*.test, each in its own tclsh; exit status 1 on any failure

package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -singleproc 0 {*}$argv

# runAllTests is true when a test failed or a file could not be sourced
exit [expr {[tcltest::runAllTests] ? 1 : 0}]
