# Logic bench of taibs_ctrl: the self-checking bench around the model, and the reset test in Icarus
set root [pwd]
set work [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic"}]]
file mkdir $work

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Compile and run one bench, and return what it printed.
proc simulate {name sources args} {
    global work
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$args {*}$sources >& [file join $work $name.compile.log]}]} {
        fail "$name does not compile, see [file join $work $name.compile.log]"
    }
    if {[catch {exec vvp -n $image >& $log}]} {
        fail "$name stopped, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# One count printed exactly once as "name = N".
proc figure {text name log} {
    set found [regexp -all -inline -line "^$name = (\\d+)\$" $text]
    if {[llength $found] != 2} {
        fail "no single $name in $log"
    }
    return [lindex $found 1]
}

# reset test, RTL alone
set text [simulate reset [list $root/rtl/tb/taibs_ctrl_reset_tb.sv $root/rtl/taibs_ctrl.sv]]
set unknowns [figure $text unknown_outputs $work/reset.log]

# bench around the model
# The bench reaches the controller inside the model by its instance name,
# which we take from the model's source.
set model {}
foreach file [lsort [glob -nocomplain -directory $root/model *.sv]] {
    if {![string match *_tb.sv $file]} {
        lappend model $file
    }
}
if {![llength $model]} {
    fail "no model sources in $root/model"
}
set instance ""
set has_ctrl 0
foreach file $model {
    set channel [open $file]
    set source [read $channel]
    close $channel
    regexp {\mtaibs_ctrl\s+(?:#\s*\([^;]*?\)\s*)?(\w+)\s*\(} $source -> instance
    if {[regexp {\mmodule\s+taibs_ctrl\M|`include\s+"[^"]*taibs_ctrl\.sv"} $source]} {
        set has_ctrl 1
    }
}
if {$instance eq ""} {
    fail "no taibs_ctrl instance in the model"
}
set sources [list $root/rtl/tb/taibs_logic_tb.sv {*}$model]
if {!$has_ctrl} {
    lappend sources $root/rtl/taibs_ctrl.sv
}
set text [simulate logic $sources -DCTRL=$instance -I$root -I$root/model -I$root/rtl]
set failures [figure $text failures $work/logic.log]

puts "failures = $failures"
puts "unknown_outputs = $unknowns"
