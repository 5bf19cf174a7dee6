#!/usr/bin/env tclsh
# Results tables of the README and the datasheet, from a sign-off run's figures
#
#   tclsh scripts/results_tables.tcl record BUILD "RUN"   copy the run's figures from BUILD/signoff into doc/results/
#   tclsh scripts/results_tables.tcl write          rewrite the tables from doc/results/

set root [file dirname [file dirname [file normalize [info script]]]]
set configs {taibs taibs_core}

source [file join $root scripts shared.tcl]
namespace import shared::read_text shared::write_text

# rows of the specification and of the project's own, from the TOML files
proc spec_rows {path} {
    set rows {}
    set row {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq {[[spec]]}} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row [dict create stretch false]
            continue
        }
        if {[string match {\[*} $line]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row {}
            continue
        }
        if {![dict size $row]} {
            continue
        }
        if {[regexp {^(name|figure|unit|about)\s*=\s*"(.*)"$} $line -> key value]} {
            dict set row $key $value
        } elseif {[regexp {^(min|max)\s*=\s*([-+0-9.eE]+)$} $line -> key value]} {
            dict set row $key $value
        } elseif {[regexp {^stretch\s*=\s*true$} $line]} {
            dict set row stretch true
        }
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    foreach row $rows {
        foreach key {name figure unit about} {
            if {![dict exists $row $key]} {
                error "a row in $path has no $key"
            }
        }
    }
    return $rows
}

# figures of one configuration: row -> list of {where value}
proc read_values {path} {
    set values [dict create]
    set header ""
    set run ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^# run: (.*)$} $line -> text]} {
            set run $text
            continue
        }
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {$header eq ""} {
            set header $line
            if {$header ne "row,where,value,unit,netlist"} {
                error "$path: unexpected header '$header'"
            }
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path: unparsed line '$line'"
        }
        lassign $fields row where value
        dict lappend values $row [list $where $value]
    }
    if {$header eq "" || $run eq ""} {
        error "$path holds no figures or names no run"
    }
    return [list $run $values]
}

# pending rows by their row name
proc pending_rows {path} {
    set pending [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^taibs(?:_core)?:spec:(\S+)\s+(.*)$} $line -> row reason]} {
            dict set pending $row $reason
        }
    }
    return $pending
}

# where a row's figure comes from
proc view_of {config figure} {
    set bench [lindex [split $figure .] 0]
    if {$config eq "taibs_core"} {
        return "extracted"
    }
    switch -- $bench {
        regulation - startup - stress - clockstop - overload {return "extracted core"}
        core {return "extracted"}
        model {
            if {$figure in {model.startup_error_pct model.restart_error_pct}} {
                return "model against extracted core"
            }
            return "model"
        }
        thd - modelron {return "model"}
        logic {return "RTL"}
        flow {return "routed"}
        default {return "schematic"}
    }
}

proc number {value} {
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 3 - int(floor(log10(abs($value)))))}]
    return [format "%.${digits}f" $value]
}

proc limit_text {row} {
    set unit [dict get $row unit]
    set unit [expr {$unit eq "count" ? "" : " $unit"}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    }
    return "at most [dict get $row max]$unit"
}

# the worst figure of a row and where it was seen
proc worst {row figures} {
    set sorted [lsort -real -index 1 $figures]
    set least [lindex $sorted 0]
    set greatest [lindex $sorted end]
    if {[dict exists $row max] && ![dict exists $row min]} {
        return $greatest
    }
    if {[dict exists $row min] && ![dict exists $row max]} {
        return $least
    }
    set low [expr {[lindex $least 1] - [dict get $row min]}]
    set high [expr {[dict get $row max] - [lindex $greatest 1]}]
    return [expr {$low < $high ? $least : $greatest}]
}

proc met {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

proc where_text {where} {
    if {[regexp {^(\S+)(?:_| )sample(?:_| )(\d+)$} $where -> corner sample]} {
        return "$corner, sample $sample"
    }
    return $where
}

proc typical {figures} {
    foreach pair $figures {
        if {[lindex $pair 0] eq "tt"} {
            return [lindex $pair 1]
        }
    }
    return ""
}

proc replace_between {path begin end text} {
    set old [read_text $path]
    set first [string first $begin $old]
    set last [string first $end $old]
    if {$first < 0 || $last < $first} {
        error "$path has no '$begin' ... '$end' markers"
    }
    set head [string range $old 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $old $last end]
    write_text $path "$head\n$text$tail"
}

proc record {build run} {
    global root configs
    file mkdir [file join $root doc results]
    foreach config $configs {
        set source [file join $build signoff $config spec values.csv]
        set text [read_text $source]
        write_text [file join $root doc results $config.csv] \
            "# Generated by scripts/results_tables.tcl from $config's spec/values.csv.\n# run: $run\n$text"
    }

    # the model's fitted parameters at each corner
    set found 0
    foreach path [glob -nocomplain -directory [file join $build signoff taibs spec model] */model_parameters.txt] {
        set corner [file tail [file dirname $path]]
        if {[string match *_sample_* $corner]} {
            continue
        }
        write_text [file join $root doc results model_$corner.txt] \
            "# Generated by scripts/results_tables.tcl from the model bench's fit at $corner.\n# run: $run\n[read_text $path]"
        incr found
    }
    if {!$found} {
        error "no model_parameters.txt under [file join $build signoff taibs spec model]"
    }
}

# the model's parameters: one column a corner
proc model_table {} {
    global root
    set corners {}
    foreach corner {tt ss_cold ff_hot} {
        set path [file join $root doc results model_$corner.txt]
        if {[file isfile $path]} {
            lappend corners $corner
        }
    }
    if {![llength $corners]} {
        error "no model parameters in doc/results"
    }
    set rows {
        threshold "Skip threshold at the rail" V
        delay "Comparator delay" ns
        offset "Comparator offset at the tap, systematic" mV
        cout "Output capacitance of TAIBS on the rail" pF
        rdivider "Divider resistance" MOhm
        voc "Open-circuit voltage at a 4.0 V rail" V
        rout "Output resistance at a 4.0 V rail" kOhm
        ron "Largest Ron of the switch table" ohm
        clamp "Rail clamp's current at a 4.0 V rail" mA
        clamp_ron "Rail clamp's resistance at 0.1 V" ohm
    }
    set columns {}
    foreach corner $corners {
        set values [dict create]
        set ron 0
        foreach line [split [read_text [file join $root doc results model_$corner.txt]] \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {![llength $fields] || [string match "#*" [lindex $fields 0]]} {
                continue
            }
            lassign $fields key first second third
            switch -- $key {
                pump {
                    if {abs($first - 4.0) < 1e-6} {
                        dict set values voc $second
                        dict set values rout [expr {$third / 1e3}]
                    }
                }
                ron {set ron [expr {max($ron, $second)}]}
                clamp {
                    if {abs($first - 4.0) < 1e-6} {
                        dict set values clamp [expr {$second * 1e3}]
                    } elseif {abs($first - 0.1) < 1e-6 && $second > 0} {
                        dict set values clamp_ron [expr {0.1 / $second}]
                    }
                }
                delay {dict set values delay [expr {$first * 1e9}]}
                offset {dict set values offset [expr {$first * 1e3}]}
                cout {dict set values cout [expr {$first * 1e12}]}
                rdivider {dict set values rdivider [expr {$first / 1e6}]}
                default {dict set values $key $first}
            }
        }
        dict set values ron $ron
        foreach key {ratio offset} {
            if {![dict exists $values $key]} {
                error "model_$corner.txt has no $key"
            }
        }
        dict set values threshold [expr {(0.9 + [dict get $values offset] / 1e3) / [dict get $values ratio]}]
        lappend columns $values
    }
    set text ".. list-table::\n   :header-rows: 1\n\n   * - Parameter\n"
    foreach corner $corners {
        append text "     - $corner\n"
    }
    append text "     - Unit\n"
    foreach {key label unit} $rows {
        append text "   * - $label\n"
        foreach values $columns {
            if {![dict exists $values $key]} {
                error "the model parameters have no $key"
            }
            append text "     - [number [dict get $values $key]]\n"
        }
        append text "     - $unit\n"
    }
    return "$text\n"
}

proc write_tables {} {
    global root configs
    set pending [pending_rows [file join $root signoff pending]]
    set runs {}
    set readme_rows {}
    set own_rows {}
    set sheet_rows {}
    foreach config $configs {
        set own [file join $root signoff $config.toml]
        lassign [read_values [file join $root doc results $config.csv]] run values
        lappend runs $run
        foreach path [list [file join $root signoff $config.limits.toml] $own] {
            foreach row [spec_rows $path] {
                set name [dict get $row name]
                set about [dict get $row about]
                if {[dict get $row stretch]} {
                    append about " (stretch)"
                }
                set view [view_of $config [dict get $row figure]]
                set unit [dict get $row unit]
                set shown_unit [expr {$unit eq "count" ? "" : " $unit"}]
                if {![dict exists $values $name]} {
                    set reason [expr {[dict exists $pending $name] ? "open: [dict get $pending $name]" : "no figure in the run"}]
                    set line "| $about | [limit_text $row] | not measured | | $view |"
                    lappend sheet_rows [list $about [limit_text $row] "" "" "" $unit $view]
                } else {
                    set figures [dict get $values $name]
                    lassign [worst $row $figures] where value
                    set text "[number $value]$shown_unit"
                    if {![met $row $value]} {
                        append text ", unmet"
                    }
                    set line "| $about | [limit_text $row] | $text | [where_text $where] | $view |"
                    set sorted [lsort -real -index 1 $figures]
                    set typ [typical $figures]
                    if {$typ ne ""} {
                        set typ [number $typ]
                    }
                    lappend sheet_rows [list $about [limit_text $row] [number [lindex $sorted 0 1]] \
                        $typ [number [lindex $sorted end 1]] $unit $view]
                }
                if {$path eq $own} {
                    lappend own_rows $line
                } else {
                    lappend readme_rows $line
                }
            }
        }
    }

    set header "| Row | Limit | Worst | At | View |\n|---|---|---|---|---|\n"
    set text "Figures from [join [lsort -unique $runs] {; }].\n\n"
    append text $header [join $readme_rows \n] "\n\nRows of the project's own, from the same run:\n\n"
    append text $header [join $own_rows \n] "\n\n"
    replace_between [file join $root README.md] "<!-- results: begin (scripts/results_tables.tcl) -->" \
        "<!-- results: end -->" $text

    set text "Figures from [join [lsort -unique $runs] {; }].\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text "   * - Parameter\n     - Limit\n     - Min\n     - Typ\n     - Max\n     - Unit\n     - View\n"
    foreach row $sheet_rows {
        set first 1
        foreach field $row {
            append text [expr {$first ? "   * - " : "     - "}] $field \n
            set first 0
        }
    }
    append text \n
    replace_between [file join $root doc datasheet.rst] ".. results: begin (scripts/results_tables.tcl)" \
        ".. results: end" $text
    replace_between [file join $root doc datasheet.rst] ".. model: begin (scripts/results_tables.tcl)" \
        ".. model: end" "Parameters fitted in the same run.\n\n[model_table]"
}

switch -- [lindex $argv 0] {
    record {
        if {[llength $argv] != 3} {
            error "usage: tclsh scripts/results_tables.tcl record BUILD RUN"
        }
        record [file normalize [lindex $argv 1]] [lindex $argv 2]
    }
    write {
        write_tables
    }
    default {
        puts stderr "usage: tclsh scripts/results_tables.tcl record BUILD RUN | write"
        exit 2
    }
}
