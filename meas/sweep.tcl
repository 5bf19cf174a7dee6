# Tables of the core's output over the frequency-load plane, from a signoff sim run of benches/sweep/core_load.sp

source [file join [file dirname [file normalize [info script]]] rseries.tcl]

namespace eval sweep {}

# Run folders are named by signoff after the swept values,
# e.g. tt_fclk_10000000.0_iout_3e-06.
proc sweep::runs {out} {
    set runs {}
    foreach folder [lsort [glob -nocomplain -type d [file join $out spec core_load *]]] {
        if {![regexp {_fclk_([^_]+)_iout_([^_]+)$} [file tail $folder] -> freq load]} {
            continue
        }
        lappend runs [list [expr {double($freq)}] [expr {double($load)}] $folder]
    }
    if {[llength $runs] == 0} {
        error "no core_load runs under $out"
    }
    return [lsort -real -index 0 [lsort -real -index 1 $runs]]
}

proc sweep::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc sweep::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh meas/sweep.tcl RUN_FOLDER TABLE_FOLDER"
    }
    lassign $arguments out tables
    file mkdir $tables

    # output at every point
    set failures {}
    set plane [list "fclk_mhz,iout_ua,vout_v"]
    set points [dict create]
    foreach run [runs $out] {
        lassign $run freq load folder
        set raw [file join $folder core_load.raw]
        set key [format "%g MHz, %g uA" [expr {$freq / 1e6}] [expr {$load * 1e6}]]
        if {[catch {rseries::read_raw $raw} plots]} {
            lappend failures "$key: $plots"
            lappend plane [format "%g,%g,failed" [expr {$freq / 1e6}] [expr {$load * 1e6}]]
            continue
        }
        set vout [rseries::tail_average [lindex $plots 0] v(vboost) [expr {1.0 / $freq}] 10]
        lappend plane [format "%g,%g,%.4f" [expr {$freq / 1e6}] [expr {$load * 1e6}] $vout]
        dict lappend points $freq [list $load $raw]
    }

    # series resistance from the lightest and the heaviest load
    set resistance [list "fclk_mhz,iout_low_ua,iout_high_ua,rseries_kohm,formula_kohm,ratio"]
    dict for {freq loads} $points {
        set loads [lsort -real -index 0 $loads]
        if {[llength $loads] < 2} {
            lappend failures "[format %g [expr {$freq / 1e6}]] MHz: fewer than two load points"
            continue
        }
        lassign [lindex $loads 0] low low_raw
        lassign [lindex $loads end] high high_raw
        if {[catch {
            rseries::measure [rseries::read_plots [list $low_raw $high_raw]] -freq $freq
        } result]} {
            lappend failures "[format %g [expr {$freq / 1e6}]] MHz: $result"
            continue
        }
        lappend resistance [format "%g,%g,%g,%.2f,%.2f,%.3f" [expr {$freq / 1e6}] \
            [expr {$low * 1e6}] [expr {$high * 1e6}] \
            [expr {[dict get $result rseries_ohm] / 1e3}] \
            [expr {[dict get $result formula_ohm] / 1e3}] [dict get $result ratio]]
    }

    write_lines [file join $tables frequency_load.csv] $plane
    write_lines [file join $tables rseries.csv] $resistance
    puts [join $plane \n]
    puts ""
    puts [join $resistance \n]
    foreach failure $failures {
        puts stderr "sweep: $failure"
    }
    return [llength $failures]
}

if {[catch {sweep::main $argv} failed]} {
    puts stderr "sweep: $failed"
    exit 1
}
exit [expr {$failed > 0}]
