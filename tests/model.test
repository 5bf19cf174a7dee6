# Tests of the model bench's rail clamp table (benches/model.tcl)

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model.tcl]

# The log lines of a clamp sweep from 0 to 4.4 V in 0.1 V steps, with the
# current a function of the level
proc clamp_log {current} {
    set lines {}
    for {set k 0} {$k <= 44} {incr k} {
        set level [expr {$k * 0.1}]
        lappend lines "clamp = $level [apply $current $level]"
    }
    return [join $lines \n]
}

set saturating {{v} {expr {$v < 0.5 ? 9e-4 * $v - 9e-4 * $v * $v : 2.25e-4 + 1e-5 * $v}}}

test clamp-rows {every row of the sweep is read, in order} -body {
    set table [model::clamp_table [clamp_log $saturating]]
    list [llength $table] [lindex $table 1] [lindex $table end 0]
} -result {45 {0.1 8.1e-5} 4.4}

test clamp-ground-tail {a tail below a picoampere at ground reads as zero} -body {
    set text [string map {"clamp = 0.0 0.0" "clamp = 0.0 -8.5e-130"} [clamp_log $saturating]]
    lindex [model::clamp_table $text] 0
} -result {0.0 0.0}

test clamp-falling {a current that falls as the rail rises fails} -body {
    model::clamp_table [clamp_log {{v} {expr {$v > 2.0 && $v < 2.15 ? 1e-4 : 2e-4}}}]
} -returnCodes error -result {clamp: the current falls from 0.0002 A to 0.0001 A at 2.1 V}

test clamp-short {a sweep that stopped early fails} -body {
    set text [join [lrange [split [clamp_log $saturating] \n] 0 30] \n]
    model::clamp_table $text
} -returnCodes error -result {clamp: 31 rows, not about 45}

test clamp-unreadable {a row that is not a number fails} -body {
    set text [string map {"clamp = 0.1 " "clamp = 0.1 nan"} [clamp_log $saturating]]
    model::clamp_table $text
} -returnCodes error -match glob -result {clamp: unreadable row 0.1 nan*}

cleanupTests
