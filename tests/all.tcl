# Runs every tests/*.test; exits non-zero when any test fails

package require tcltest 2.5
namespace import ::tcltest::*

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] taibs-tests-[pid]]
file mkdir $scratch
configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch {*}$argv

set failed [runAllTests]
file delete -force $scratch
exit $failed
