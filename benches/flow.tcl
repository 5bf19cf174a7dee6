# taibs_ctrl through the kit's OpenROAD flow: slack at the slow and fast corners, and routing violations
set root [pwd]
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "flow: SIGNOFF_DIR is not set"
    exit 1
}
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set work [file normalize [file join $env(SIGNOFF_DIR) orfs]]
file delete -force $work
file mkdir $work

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# stock flow, one thread
set log [file join $work flow.log]
set started [clock seconds]
if {[catch {exec make -C $flow_home DESIGN_CONFIG=$root/flow/config.mk TAIBS_ROOT=$root \
        WORK_HOME=$work NUM_CORES=1 >& $log}]} {
    fail "the flow stopped, see $log"
}
puts "flow took [expr {[clock seconds] - $started}] s"

set results [file join $work results sky130hd taibs_ctrl base]
set reports [file join $work reports sky130hd taibs_ctrl base]
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "no $name in $results"
    }
}

# slack, one corner a session
set env(TAIBS_ODB) [file join $results 6_final.odb]
set env(TAIBS_SPEF) [file join $results 6_final.spef]
set env(TAIBS_SDC) [file join $root flow taibs_ctrl.sdc]
set libs [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
foreach {corner lib} {slow sky130_fd_sc_hd__ss_n40C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib} {
    set env(TAIBS_LIB) [file join $libs $lib]
    set report [file join $work slack_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit -threads 1 $root/flow/slack.tcl >& $report}]} {
        fail "timing at $corner stopped, see $report"
    }
    set text [read [set channel [open $report]]][close $channel]
    if {![regexp -line {^setup_ns = (-?[0-9.]+)$} $text -> setup]
            || ![regexp -line {^hold_ns = (-?[0-9.]+)$} $text -> hold]} {
        fail "no slack in $report"
    }
    puts "slack_${corner}_ns = [expr {min($setup, $hold)}]"
}

# routing violations
# The detailed router writes one "violation type" entry for each marker, and
# an empty report when it finishes clean.
set drc [file join $reports 5_route_drc.rpt]
if {![file exists $drc]} {
    fail "no $drc"
}
set text [read [set channel [open $drc]]][close $channel]
puts "route_violations = [regexp -all -line {^\s*violation type:} $text]"
