#!/usr/bin/env tclsh
# Model bench: fits the real-number model at one corner and times its start-up and its restart after en was low against the transistors' start-up

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts shared.tcl]

namespace eval model {
    # held rail levels of the core run, and its periods at each
    variable levels {0.5 1.0 1.5 2.0 2.5 3.0 3.5 3.75 4.0}
    variable settle_periods 3
    variable average_periods 4
    variable ron_step 0.02
    variable clamp_step 0.1
}

# corner settings
proc model::corner {} {
    set corner [dict create \
        header [file normalize [shared::setting SIGNOFF_HEADER]] \
        netlist [file normalize [shared::setting SIGNOFF_NETLIST]] \
        folder [file normalize [shared::setting SIGNOFF_DIR]] \
        name [shared::setting SIGNOFF_CORNER] \
        vdd [shared::setting SIGNOFF_VDD] \
        vref [shared::setting SIGNOFF_VREF] \
        fclk [shared::setting SIGNOFF_FCLK]]
    foreach key {header netlist} {
        if {![file isfile [dict get $corner $key]]} {
            error "[dict get $corner $key] is missing"
        }
    }
    foreach key {vdd vref fclk} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$key is not a number: [dict get $corner $key]"
        }
    }
    file mkdir [dict get $corner folder]
    shared::spiceinit [dict get $corner folder]
    return $corner
}

# Device bypass and KLU: about a third less CPU time, the fitted figures and
# the start-up time within their tolerances of the default solver's
# (doc/verification_cost.rst).
proc model::deck_start {corner title} {
    return [list "* $title at [dict get $corner name]" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        ".options bypass=1 klu" ""]
}

# ngspice runs
# A run goes to the background with its exit code in NAME.rc, so that two can
# share the machine. Any error line in its output voids it.
proc model::start {corner name lines} {
    set folder [dict get $corner folder]
    set deck [file join $folder $name.sp]
    shared::write_text $deck [join $lines \n]\n
    file delete -force [file join $folder $name.rc] [file join $folder $name.pid]
    exec sh -c {cd "$1" && { ngspice -b "$2.sp" > "$2.log" 2> "$2.err" & echo $! > "$2.pid"; wait $!; echo $? > "$2.rc"; }} \
        sh $folder $name &
    return $name
}

# A run left behind by a failed bench is stopped, so that it outlives nothing.
proc model::abandon {corner name} {
    set folder [dict get $corner folder]
    if {[file exists [file join $folder $name.rc]]} {
        return
    }
    for {set tries 0} {$tries < 20 && ![file exists [file join $folder $name.pid]]} {incr tries} {
        after 100
    }
    catch {exec kill [string trim [shared::read_text [file join $folder $name.pid]]]}
}

proc model::finish {corner name} {
    set folder [dict get $corner folder]
    set code_file [file join $folder $name.rc]
    while {![file exists $code_file] || [string trim [shared::read_text $code_file]] eq ""} {
        after 500
    }
    set code [string trim [shared::read_text $code_file]]
    set log [file join $folder $name.log]
    set text [shared::read_text $log]
    shared::check_ngspice "$text\n[shared::read_text [file join $folder $name.err]]" $log
    if {$code != 0} {
        error "ngspice $name exited with $code, see $log"
    }
    return $text
}

proc model::run {corner name lines} {
    start $corner $name $lines
    return [finish $corner $name]
}

# A figure echoed by a deck as "name = number", exactly once
proc model::value {text name source} {
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "$source: [expr {[llength $found] / 2}] values of $name, not one"
    }
    set number [lindex $found 1]
    if {![string is double -strict $number] || [string match -nocase *nan* $number]} {
        error "$source: $name is not a number: $number"
    }
    return $number
}

# pump core with its rail held
# One run steps the held rail through the levels at the start of phase 2,
# and averages the rail current over whole periods once the core has settled.
proc model::core_lines {corner} {
    variable levels
    variable settle_periods
    variable average_periods
    set period [expr {1.0 / [dict get $corner fclk]}]
    set clock_start 300e-9
    set span [expr {($settle_periods + $average_periods) * $period}]
    # The first level also takes the core from cold, so it settles longer.
    set first_start [expr {$clock_start + 0.5 * $period}]
    set edges [list 0 [lindex $levels 0]]
    set windows {}
    set start [expr {$first_start + 2 * $settle_periods * $period}]
    foreach level $levels {
        if {[llength $windows]} {
            lappend edges [expr {$start + 20e-9}] $level
        }
        set from [expr {$start + $settle_periods * $period}]
        set to [expr {$start + $span}]
        lappend windows $from $to
        lappend edges $to $level
        set start $to
    }
    set lines [deck_start $corner "pump core with its rail held"]
    lappend lines "vsupply vdd 0 pwl(0 0 200n {vdd})" \
        "vclock clock_source 0 pulse(0 {vdd} $clock_start 2n 2n {0.5/fclk-2n} {1/fclk})" \
        "rclock clock_source gclk 1k" \
        "vhold vboost 0 pwl([join $edges { }])" \
        "xcore gclk vboost vdd 0 taibs_core" \
        ".ic v(xcore.t1)=0 v(xcore.t2)=0 v(xcore.b2)=0 v(xcore.ws1)=0 v(xcore.ws12)=0 v(xcore.wso)=0" \
        ".save i(vhold)" \
        ".tran 1n $start" "" ".control" "run"
    set k 0
    foreach {from to} $windows {
        lappend lines "meas tran current$k avg i(vhold) from=$from to=$to" \
            "echo \"current$k = \$&current$k\""
        incr k
    }
    lappend lines "rusage all" ".endc" ".end"
    return $lines
}

# Voc and R from the held-rail currents: R is the local slope -dV/dI, central
# where the table allows, and Voc = v + I R.
proc model::pump_table {text} {
    variable levels
    set currents {}
    for {set k 0} {$k < [llength $levels]} {incr k} {
        lappend currents [value $text current$k core]
    }
    set last [expr {[llength $levels] - 1}]
    set table {}
    for {set k 0} {$k <= $last} {incr k} {
        set low [expr {max($k - 1, 0)}]
        set high [expr {min($k + 1, $last)}]
        set drop [expr {[lindex $currents $low] - [lindex $currents $high]}]
        if {$drop <= 0} {
            error "the core's current does not fall from [lindex $levels $low] V to [lindex $levels $high] V"
        }
        set resistance [expr {([lindex $levels $high] - [lindex $levels $low]) / $drop}]
        set level [lindex $levels $k]
        lappend table [list $level [expr {$level + [lindex $currents $k] * $resistance}] $resistance]
    }
    return $table
}

proc model::interpolate {table column x} {
    if {$x <= [lindex $table 0 0]} {
        return [lindex $table 0 $column]
    }
    foreach row [lrange $table 1 end] previous [lrange $table 0 end-1] {
        if {$x < [lindex $row 0]} {
            set weight [expr {($x - [lindex $previous 0]) / ([lindex $row 0] - [lindex $previous 0])}]
            return [expr {[lindex $previous $column] + $weight * ([lindex $row $column] - [lindex $previous $column])}]
        }
    }
    return [lindex $table end $column]
}

# divider at the threshold
proc model::divider_lines {corner} {
    set lines [deck_start $corner "divider ratio and current"]
    lappend lines "vtop top 0 {4.4*vref}" "xdivider top tap 0 taibs_divider" "" \
        ".control" "op" \
        "let ratio = v(tap) / v(top)" "let rdivider = -v(top) / i(vtop)" \
        "echo \"ratio = \$&ratio\"" "echo \"rdivider = \$&rdivider\"" "rusage all" ".endc" ".end"
    return $lines
}

# rail capacitance of the idle core and the divider
# The rail is held at 3.9 V, then ramped at 2 V/us, and the capacitance is the
# ramp's current less the hold's, which is the divider's.
proc model::rail_lines {corner} {
    set lines [deck_start $corner "rail capacitance of the idle core and the divider"]
    lappend lines "vsupply vdd 0 pwl(0 0 200n {vdd})" \
        "vclock gclk 0 0" \
        "vhold vboost 0 pwl(0 0 200n 0 400n 3.9 1u 3.9 1.1u 4.1 1.2u 4.1)" \
        "xcore gclk vboost vdd 0 taibs_core" \
        "xdivider vboost tap 0 taibs_divider" \
        ".save i(vhold)" \
        ".tran 0.2n 1.2u" "" ".control" "run" \
        "meas tran hold_current avg i(vhold) from=0.9u to=1u" \
        "meas tran ramp_current avg i(vhold) from=1.04u to=1.06u" \
        "let cout = -(ramp_current - hold_current * 4.0 / 3.9) / 2e6" \
        "echo \"cout = \$&cout\"" "rusage all" ".endc" ".end"
    return $lines
}

# comparator on the divider
# The top alternates 10 mV of tap either side of vref for the delay, in both
# directions, then ramps 6 mV either side at 0.2 mV a decision for the offset.
proc model::comparator_lines {corner} {
    set period [expr {1.0 / [dict get $corner fclk]}]
    set start 300e-9
    set vref [dict get $corner vref]
    set low [expr {4.4 * ($vref - 0.01)}]
    set high [expr {4.4 * ($vref + 0.01)}]
    set ramp_start [expr {$start + 2.5 * $period}]
    set ramp_end [expr {$ramp_start + 60 * $period}]
    set stop [expr {$ramp_end + 2 * $period}]
    set switch [expr {$start + 0.5 * $period}]
    set edges [list 0 $low $switch $low [expr {$switch + 2e-9}] $high \
        [expr {$ramp_start - 2e-9}] $high $ramp_start [expr {4.4 * ($vref - 0.006)}] \
        $ramp_end [expr {4.4 * ($vref + 0.006)}]]
    set lines [deck_start $corner "comparator delay and offset"]
    lappend lines "vsupply vdd 0 {vdd}" \
        "vref vref_source 0 {vref}" "rref vref_source inp 1k" \
        "xcref inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6" \
        "vtop top 0 pwl([join $edges { }])" \
        "xdivider top tap 0 taibs_divider" \
        "vclk clock_source 0 pulse({vdd} 0 $start 2n 2n {0.5/fclk-2n} {1/fclk})" \
        "rclk clock_source clk 1k" \
        "xcomparator inp tap clk vdd out vdd 0 taibs_comparator" \
        "cload out 0 5f" \
        ".ic v(out)=0 v(xcomparator.outb)={vdd}" \
        ".save v(out) v(tap) v(inp) v(clk)" \
        ".tran 0.1n $stop 0 0.5n" "" ".control" "option reltol=1e-5" "run" \
        "let half = [dict get $corner vdd] / 2" \
        "meas tran rise_at when v(out)=\$&half rise=1" \
        "meas tran fall_at when v(out)=\$&half fall=1" \
        "let delay_rise = rise_at - [expr {$start + 1e-9}]" \
        "let delay_fall = fall_at - [expr {$start + $period + 1e-9}]" \
        "echo \"delay_rise = \$&delay_rise\"" "echo \"delay_fall = \$&delay_fall\"" \
        "let difference = v(tap) - v(inp)"
    # Each decision is read late in its period, and the tap against vref at its instant.
    for {set k 0} {$k < 60} {incr k} {
        set decide [expr {$ramp_start + (0.5 + $k) * $period}]
        set read [expr {$decide + 0.9 * $period}]
        lappend lines "meas tran out$k find v(out) at=$read" \
            "meas tran difference$k find difference at=$decide" \
            "echo \"decision$k = \$&out$k \$&difference$k\""
    }
    lappend lines "rusage all" ".endc" ".end"
    return $lines
}

proc model::comparator_fit {corner text} {
    set delay [expr {max([value $text delay_rise comparator], [value $text delay_fall comparator])}]
    if {$delay <= 0 || $delay > 0.5 / [dict get $corner fclk]} {
        error "comparator: decision delay [expr {$delay * 1e9}] ns is outside the half period"
    }
    set half [expr {[dict get $corner vdd] / 2}]
    set previous {}
    set offset {}
    for {set k 0} {$k < 60} {incr k} {
        if {![regexp -line "^decision$k = (\\S+) (\\S+)\\s*$" $text -> out difference]} {
            error "comparator: decision $k is not in the log"
        }
        if {$out < $half && $previous ne ""} {
            set offset [expr {($difference + $previous) / 2}]
            break
        }
        if {$out < $half} {
            error "comparator: out was already low when the ramp began"
        }
        set previous $difference
    }
    if {$offset eq ""} {
        error "comparator: no decision flipped during the ramp"
    }
    return [list $delay $offset]
}

# The .control lines that echo a DC sweep's vectors x and y as rows
# "NAME = x y", one a sweep point
proc model::echo_rows {name x y} {
    return [list "let k = 0" \
        "while k < length($x)" \
        "  let row_x = $x\[k\]" "  let row_y = $y\[k\]" \
        "  echo \"$name = \$&row_x \$&row_y\"" \
        "  let k = k + 1" \
        "end"]
}

# The rows that echo_rows printed, as {x y} pairs. A row that is not two
# numbers, or that the lambda valid turns down, fails.
proc model::read_rows {text name {valid {{x y} {return 1}}}} {
    set rows {}
    foreach {- x y} [regexp -all -inline -line "^$name = (\\S+) (\\S+)\\s*$" $text] {
        if {![string is double -strict $x] || ![string is double -strict $y] || ![apply $valid $x $y]} {
            error "$name: unreadable row $x $y"
        }
        lappend rows [list $x $y]
    }
    return $rows
}

# rail clamp, on: its current against the rail from 0 to 4.4 V
proc model::clamp_lines {corner} {
    variable clamp_step
    set lines [deck_start $corner "rail clamp current"]
    lappend lines "vsupply vdd 0 {vdd}" "vidle idle 0 0" "vhold vboost 0 0" \
        "xclamp vboost idle idle idle vdd 0 taibs_railclamp" \
        ".dc vhold 0 4.4 $clamp_step" "" ".control" "save i(vhold) vboost" "run" \
        {*}[echo_rows clamp v(vboost) -i(vhold)] "rusage all" ".endc" ".end"
    return $lines
}

# The clamp's current never falls as the rail rises, so that the model's
# segments stay monotonic; its tail at 0 V, below a picoampere, is taken as 0.
proc model::clamp_table {text} {
    variable clamp_step
    set table {}
    foreach row [read_rows $text clamp] {
        lassign $row level current
        if {abs($current) < 1e-12} {
            set current 0.0
        }
        if {[llength $table] && $current < [lindex $table end 1]} {
            error "clamp: the current falls from [lindex $table end 1] A to $current A at $level V"
        }
        lappend table [list $level $current]
    }
    set expected [expr {int(round(4.4 / $clamp_step)) + 1}]
    if {[llength $table] < $expected - 1 || [llength $table] > $expected + 1} {
        error "clamp: [llength $table] rows, not about $expected"
    }
    return $table
}

# mux switch Ron against its input, gate on the regulated rail
proc model::ron_lines {corner} {
    variable ron_step
    set lines [deck_start $corner "mux switch on-resistance"]
    lappend lines "vsupply vdd 0 {vdd}" \
        "vboost vboost 0 {4.4*vref}" \
        "vsample sample_source 0 {vdd}" "rsample sample_source sample 1k" \
        "vin ain 0 0" "vdiff aout ain -5m" \
        "xdut vboost vdd 0 sample ain aout taibs_muxsw" \
        "xhold aout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6" \
        ".dc vin 0 {vdd} $ron_step" "" ".control" "save i(vdiff) ain" "run" \
        "let ron = 5m / abs(i(vdiff))" \
        {*}[echo_rows ron v(ain) ron] "rusage all" ".endc" ".end"
    return $lines
}

proc model::ron_table {corner text} {
    variable ron_step
    set table [read_rows $text ron {{input resistance} {expr {$resistance > 0}}}]
    # The sweep's last point may fall either side of VDD by rounding.
    set expected [expr {int(round([dict get $corner vdd] / $ron_step))}]
    if {[llength $table] < $expected || [llength $table] > $expected + 2} {
        error "ron: [llength $table] rows, not about [expr {$expected + 1}]"
    }
    return $table
}

# transistor start-up, the startup bench's circuit
proc model::startup_lines {corner} {
    global root
    set lines [deck_start $corner "start-up from zero into 100 pF and 3 uA"]
    lappend lines ".include [file join $root cells taibs_ctrl.spice]" \
        ".include [file join $root cells taibs_top.spice]" \
        ".include [file join $root benches fragments fixture.sp]" "" \
        {*}[shared::corner_parameters [dict get $corner header]] "" \
        "vsupply vdd 0 {vdd}" "iload vboost 0 3u" \
        ".ic v(vboost)=0 v(xtop.xcore.t1)=0 v(xtop.xcore.t2)=0 v(xtop.xcore.b2)=0" \
        "+ v(xtop.xcore.ws1)=0 v(xtop.xcore.ws12)=0 v(xtop.xcore.wso)=0" \
        ".save v(vboost) v(en)" ".tran 1n 26u" "" ".control" \
        "stop when v(vboost) > 3.65" "run" \
        "let enable_level = [dict get $corner vdd] / 2" \
        "meas tran enabled when v(en)=\$&enable_level rise=1" \
        "meas tran reached when v(vboost)=3.6 rise=1" \
        "let t_start_us = 1e6 * (reached - enabled)" \
        "echo \"t_start_us = \$&t_start_us\"" \
        "let simulated_to = time\[length(time) - 1\]" "print simulated_to" "rusage all" ".endc" ".end"
    return $lines
}

# parameter file of the model
proc model::write_parameters {corner path fit} {
    set lines [list "# model fit at [dict get $corner name]" "supply [dict get $corner vdd]"]
    foreach key {ratio offset delay cout rdivider} {
        if {[dict exists $fit $key]} {
            lappend lines [format "%s %.6g" $key [dict get $fit $key]]
        }
    }
    if {[dict exists $fit pump]} {
        foreach row [dict get $fit pump] {
            lappend lines [format "pump %.4f %.5f %.1f" {*}$row]
        }
    }
    if {[dict exists $fit clamp]} {
        foreach row [dict get $fit clamp] {
            lappend lines [format "clamp %.4f %.6g" {*}$row]
        }
    }
    foreach row [dict get $fit ron] {
        lappend lines [format "ron %.4f %.3f" {*}$row]
    }
    shared::write_text $path [join $lines \n]\n
}

# model runs in Icarus
proc model::simulate {corner testbench arguments} {
    global root
    set folder [dict get $corner folder]
    set binary [file join $folder $testbench.vvp]
    set sources [list [file join $root model taibs_top.sv] [file join $root model taibs_muxsw.sv] \
        [file join $root rtl taibs_ctrl.sv] [file join $root model $testbench.sv]]
    exec iverilog -g2012 -o $binary -s $testbench {*}$sources 2>@1
    set log [file join $folder $testbench.log]
    if {[catch {exec vvp -N $binary {*}$arguments > $log 2>@1} message]} {
        error "vvp $testbench failed ($message), see $log"
    }
    return [shared::read_text $log]
}

proc model::main {} {
    global root
    set corner [corner]
    set folder [dict get $corner folder]
    set name [dict get $corner name]

    # Block runs, two at a time: the transistor start-up is the longest
    start $corner startup [startup_lines $corner]
    if {[catch {
        set core_text [run $corner core [core_lines $corner]]
        set divider_text [run $corner divider [divider_lines $corner]]
        set rail_text [run $corner rail [rail_lines $corner]]
        set comparator_text [run $corner comparator [comparator_lines $corner]]
        set ron_text [run $corner ron [ron_lines $corner]]
        set clamp_text [run $corner clamp [clamp_lines $corner]]
    } message]} {
        abandon $corner startup
        error $message
    }
    set startup_text [finish $corner startup]

    # Fit
    set pump [pump_table $core_text]
    lassign [comparator_fit $corner $comparator_text] delay offset
    set fit [dict create pump $pump delay $delay offset $offset \
        ratio [value $divider_text ratio divider] rdivider [value $divider_text rdivider divider] \
        cout [value $rail_text cout rail] ron [ron_table $corner $ron_text] \
        clamp [clamp_table $clamp_text]]
    foreach key {ratio rdivider cout} {
        if {[dict get $fit $key] <= 0} {
            error "$key is not positive: [dict get $fit $key]"
        }
    }
    set parameters [file join $folder model_parameters.txt]
    write_parameters $corner $parameters $fit

    # Start-up, and restart after en was low for 1.5 us in regulation, model
    # against the transistors' start-up from zero: the clamp empties the
    # chip's rail, so it restarts as from power-up.
    set model_text [simulate $corner taibs_startup_tb [list +params=$parameters \
        +vdd=[dict get $corner vdd] +vref=[dict get $corner vref] +fclk=[dict get $corner fclk]]]
    set model_start [value $model_text t_start_us "model start-up"]
    set model_restart [value $model_text t_restart_us "model restart"]
    set rail_min [value $model_text rail_min_en_low "model restart"]
    set transistor_start [value $startup_text t_start_us "transistor start-up"]
    if {$transistor_start <= 0} {
        error "transistor start-up: t_start_us is $transistor_start"
    }

    # Figures
    set threshold [expr {([dict get $corner vref] + $offset) / [dict get $fit ratio]}]
    puts "# model at $name against the extracted transistors"
    puts [format "startup_error_pct = %.3f" [expr {100.0 * abs($model_start - $transistor_start) / $transistor_start}]]
    puts [format "t_start_model_us = %.4f" $model_start]
    puts [format "t_start_transistors_us = %.4f" $transistor_start]
    puts [format "restart_error_pct = %.3f" [expr {100.0 * abs($model_restart - $transistor_start) / $transistor_start}]]
    puts [format "t_restart_model_us = %.4f" $model_restart]
    puts [format "rail_min_en_low_v = %.4f" $rail_min]
    puts "# model fit at $name, Voc and Rout at the threshold"
    puts [format "voc_v = %.4f" [interpolate $pump 1 $threshold]]
    puts [format "rout_kohm = %.3f" [expr {1e-3 * [interpolate $pump 2 $threshold]}]]
    puts [format "threshold_v = %.4f" $threshold]
    puts [format "comparator_delay_ns = %.3f" [expr {1e9 * $delay}]]
    puts [format "comparator_offset_mv = %.3f" [expr {1e3 * $offset}]]
    puts [format "cout_pf = %.3f" [expr {1e12 * [dict get $fit cout]}]]
    puts "# rail clamp at $name, at a 4.0 V rail and 0.1 V above ground"
    puts [format "clamp_current_ma = %.4f" [expr {1e3 * [interpolate [dict get $fit clamp] 1 4.0]}]]
    puts [format "clamp_ron_ohm = %.1f" [expr {0.1 / [interpolate [dict get $fit clamp] 1 0.1]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
