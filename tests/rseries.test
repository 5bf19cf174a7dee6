# Tests of meas/rseries.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root meas rseries.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

# ideal pump, simulated once
# ngspice writes its raw files into the folder it runs in, so the run gets a
# folder of its own and the working directory is put back at once.
set pump [file join [temporaryDirectory] rseries_pump]
file mkdir $pump
set previous [pwd]
cd $pump
set pump_failed [catch {exec ngspice -b [case rseries_ideal_pump.sp] > ngspice.log 2>@1} pump_message]
cd $previous

proc pump_raw {name} {
    return [file join $::pump $name]
}

# C1 = 10 pF, C2 = 20 pF at 10 MHz: 1/(f C1) + 1/(f C2) = 15 kOhm. The rail's
# ripple on 50 pF adds about 0.2 kOhm to the averaged slope.
set pump_options {-voltage v(vout) -c1 1e-11 -c2 2e-11}

proc measure_pump {name} {
    rseries::measure [rseries::read_raw [pump_raw $name]] {*}$::pump_options
}

# Formula

test fibonacci-indexing {F(0) = F(1) = 1: the numbers of the six-stage example} -body {
    lmap k {0 1 2 3 4 5} {rseries::fibonacci $k}
} -result {1 1 2 3 5 8}

test formula-two-stage {two stages move q each: 2/(f C) for equal capacitors} -body {
    format %.6g [rseries::formula 1e7 {5e-12 5e-12}]
} -result 40000

test formula-six-stage {six equal stages give 104/(f C)} -body {
    format %.6g [rseries::formula 1e6 [lrepeat 6 1e-9]]
} -result 104000

test formula-bad-capacitance {a capacitance that is not a positive number fails} -body {
    rseries::formula 1e7 {5e-12 -1}
} -returnCodes error -match glob -result {*not a positive number*}

# Hand-written load points

test average-interpolated {the last ten periods of a ramp average to its midpoint} -body {
    set plot [lindex [rseries::read_raw [case rseries_two_points_raw.txt]] 0]
    format %.6f [rseries::tail_average $plot v(vboost) 1e-7 10]
} -result 4.900000

test hand-points {0.4 V between 0 and 10 uA is 40 kOhm} -body {
    set result [rseries::measure [rseries::read_raw [case rseries_two_points_raw.txt]]]
    format %.6g [dict get $result rseries_ohm]
} -result 40000

test hand-points-reversed {the same two points in the other order} -body {
    set plots [lreverse [rseries::read_raw [case rseries_two_points_raw.txt]]]
    format %.6g [dict get [rseries::measure $plots] rseries_ohm]
} -result 40000

# Ideal pump

test pump-simulated {ngspice ran the ideal pump} -body {
    list $pump_failed [file exists [pump_raw rseries_ascii.raw]] [file exists [pump_raw rseries_binary.raw]]
} -result {0 1 1}

test pump-ascii {the ideal pump's series resistance is 15 kOhm, within 3%} -body {
    set result [measure_pump rseries_ascii.raw]
    set ratio [expr {[dict get $result rseries_ohm] / 15e3}]
    list [expr {$ratio > 1.0 && $ratio < 1.03}] [format %.4g [dict get $result formula_ohm]]
} -result {1 1.5e+04}

test pump-open-circuit {extrapolated to no load the rail is 3 VDD, 5.4 V, within 20 mV} -body {
    set result [measure_pump rseries_ascii.raw]
    lassign [dict get $result voltages] v1
    lassign [dict get $result currents] i1
    set open [expr {$v1 + $i1 * [dict get $result rseries_ohm]}]
    expr {abs($open - 5.4) < 0.02}
} -result 1

test pump-binary {the binary raw file gives what the ascii one gives} -body {
    set ascii [dict get [measure_pump rseries_ascii.raw] rseries_ohm]
    set binary [dict get [measure_pump rseries_binary.raw] rseries_ohm]
    expr {abs($binary / $ascii - 1) < 1e-6}
} -result 1

test pump-reversed {the heavier load first gives the same resistance} -body {
    set forward [dict get [measure_pump rseries_ascii.raw] rseries_ohm]
    set reversed [dict get [measure_pump rseries_reversed.raw] rseries_ohm]
    list [expr {$forward > 0}] [expr {abs($reversed / $forward - 1) < 1e-9}]
} -result {1 1}

test pump-command {the command prints the resistance, the formula and their ratio} -body {
    set output [exec tclsh $script [pump_raw rseries_binary.raw] {*}$pump_options]
    regexp -line {^rseries_ohm = ([0-9.e+]+)$} $output -> value
    list [expr {abs($value / 15e3 - 1) < 0.03}] [regexp -line {^formula_ohm = 15000$} $output] \
        [regexp -line {^ratio = 1\.0[0-2][0-9]*$} $output]
} -result {1 1 1}

test pump-two-files {one load point a file, given as two files} -body {
    set first [file join $pump first.raw]
    set second [file join $pump second.raw]
    set plots [rseries::read_raw [pump_raw rseries_ascii.raw]]
    set channel [open [pump_raw rseries_ascii.raw] r]
    set text [read $channel]
    close $channel
    set split [string first "Title:" $text 1]
    foreach path [list $first $second] part [list [string range $text 0 [expr {$split - 1}]] [string range $text $split end]] {
        set channel [open $path w]
        puts -nonewline $channel $part
        close $channel
    }
    set whole [dict get [measure_pump rseries_ascii.raw] rseries_ohm]
    set parts [dict get [rseries::measure [rseries::read_plots [list $first $second]] {*}$pump_options] rseries_ohm]
    expr {$parts == $whole}
} -result 1

# Files that must fail

test missing-raw {a raw file that is not there fails} -body {
    rseries::read_raw [file join [temporaryDirectory] no_such.raw]
} -returnCodes error -match glob -result {*does not exist*}

test missing-raw-command {the command exits non-zero on a missing raw file} -body {
    exec tclsh $script [file join [temporaryDirectory] no_such.raw]
} -returnCodes error -match glob -result {*does not exist*}

test wrong-header {a header without its number of points fails} -body {
    rseries::read_raw [case rseries_wrong_header_raw.txt]
} -returnCodes error -match glob -result {*no "no. points" line*}

test truncated-ascii {ascii values cut short fail} -body {
    rseries::read_raw [case rseries_truncated_raw.txt]
} -returnCodes error -match glob -result {*cut short*}

test truncated-binary {binary data cut short fail} -body {
    set channel [open [pump_raw rseries_binary.raw] rb]
    set data [read $channel]
    close $channel
    set cut [file join $pump cut.raw]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] * 3 / 4}]]
    close $channel
    rseries::read_raw $cut
} -returnCodes error -match glob -result {*cut short*}

test not-a-raw-file {a text that is no raw file fails} -body {
    rseries::read_raw [case rseries_ideal_pump.sp]
} -returnCodes error -match glob -result {*unexpected header line*}

test one-load-point {one plot is not two load points} -body {
    rseries::measure [lrange [rseries::read_raw [case rseries_two_points_raw.txt]] 0 0]
} -returnCodes error -match glob -result {two load points are needed, 1 given}

test same-load {two plots at the same current fail} -body {
    set plot [lindex [rseries::read_raw [case rseries_two_points_raw.txt]] 0]
    rseries::measure [list $plot $plot]
} -returnCodes error -match glob -result {*same current*}

test too-short {a plot shorter than the averaging window fails} -body {
    rseries::measure [rseries::read_raw [case rseries_two_points_raw.txt]] -periods 30
} -returnCodes error -match glob -result {*shorter than 30 periods*}

test missing-vector {a vector the plot does not hold fails} -body {
    rseries::measure [rseries::read_raw [case rseries_two_points_raw.txt]] -voltage v(vout)
} -returnCodes error -match glob -result {*has no vector v(vout)*}

cleanupTests
