# Tests of scripts/stress.tcl and benches/stress.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts stress.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Three devices, the third in parallel with the first, so that it shares their vectors
set pump_devices {
    {xtop.xcore.xso.xm1 xtop.t2 0 vboost}
    {xtop.xcore.xs1.xm1 xtop.t1 0 vdd}
    {xtop.xcore.xso.xm2 xtop.t2 0 vboost}
}

# Reading and flattening

test read-hier {hierarchical netlist: every device, terminals as ngspice names them} -body {
    stress::flatten [stress::read_netlist [list [case stress_hier.sp]]]
} -result [list \
    {xtop.xa.xm1 xtop.n1 in 0} \
    {xtop.xa.xm2 xtop.n1 in vdd} \
    {xtop.xb.xm1 out xtop.n1 0} \
    {xtop.xb.xm2 out xtop.n1 vdd} \
    {xtop.xm3 out in xtop.a_957_369#} \
    {xtop.xm4 vpwr in xtop.a_957_369#} \
    {xtop.mx1 vdd out 0}]

test read-first-definition {the first of two definitions of a subcircuit wins} -body {
    set netlist [stress::read_netlist [list [case stress_hier.sp]]]
    lindex [dict get $netlist subckts inner] 1 0
} -result {xm1 {y a vss vss} sky130_fd_pr__nfet_01v8}

test read-tran {the stop time comes from the one .tran line} -body {
    format %.6g [stress::tran_stop [stress::read_netlist [list [case stress_hier.sp]]]]
} -result 4e-05

test flatten-given-instance {flattening from an instance line given by hand} -body {
    set netlist [stress::read_netlist [list [case stress_hier_cells.sp]]]
    stress::flatten $netlist {{xdut a b vdd vss inner}}
} -result {{xdut.xm1 b a vss} {xdut.xm2 b a vdd}}

test flatten-nested-names {two levels below the top give xtop.xcore.net} -body {
    set netlist [stress::read_netlist [list [case stress_hier_cells.sp]]]
    dict set netlist subckts core [list {p q} [list {xcore {p q vdd 0} pair_top}]]
    lrange [stress::flatten $netlist {{xtop in out core}}] 0 1
} -result {{xtop.xcore.xa.xm1 xtop.xcore.n1 in 0} {xtop.xcore.xa.xm2 xtop.xcore.n1 in xtop.vdd}}

test read-no-ends {a subcircuit without .ends fails} -body {
    stress::read_netlist [list [case stress_no_ends.sp]]
} -returnCodes error -match glob -result {*.subckt open has no .ends}

test read-unknown-subckt {an instance of an undefined subcircuit fails} -body {
    stress::flatten [stress::read_netlist [list [case stress_unknown.sp]]]
} -returnCodes error -result {xtop.xu: no subcircuit unknown_cell}

test read-port-count {an instance with the wrong number of nodes fails} -body {
    stress::flatten [stress::read_netlist [list [case stress_ports.sp]]]
} -returnCodes error -result {xtop: known has 3 ports, the instance gives 2 nodes}

test read-missing-file {a missing netlist file fails} -body {
    stress::read_netlist [list [case stress_not_there.sp]]
} -returnCodes error -match glob -result {netlist file */stress_not_there.sp is missing}

test read-missing-include {a missing included file fails} -body {
    stress::read_netlist [list [case stress_missing_include.sp]]
} -returnCodes error -match glob -result {netlist file */stress_not_there.sp is missing}

test read-unknown-kit-device {a kit device that is neither MOS nor passive fails} -body {
    set netlist [dict create subckts {} top {} globals {} tran {}]
    stress::flatten $netlist {{xq c b e sky130_fd_pr__lateral_thing}}
} -returnCodes error -match glob -result {xq: kit device * is neither*}

# ngspice's own device list

set e2e_devices {
    {xtop.xp1 out 0 vhi}
    {xtop.xp2 out 0 vhi}
    {xtop.xinner.xn1 xtop.xinner.n/x[1] out xtop.a_957_369#}
}

test listing-match {the devices read are those that ngspice simulates} -body {
    stress::check_listing $e2e_devices [read_case stress_listing.txt]
} -result 3

test listing-m-line {an M line inside a subcircuit, and gnd as ngspice lists them} -body {
    stress::check_listing {{xtop.m1 in mid 0} {m2 in in 0}} \
        "     7 : m2 in in 0 0 nshort w=1u l=1u\n     5 : m.xtop.m1 in mid gnd 0 nshort w=1u l=1u"
} -result 2

test listing-missed {a device that ngspice simulates and the reading missed fails} -body {
    stress::check_listing [lrange $e2e_devices 0 1] [read_case stress_listing.txt]
} -returnCodes error -result {ngspice simulates m.xtop.xinner.xn1.msky130_fd_pr__nfet_01v8, which is not among the devices read}

test listing-extra {a device read that ngspice does not simulate fails} -body {
    stress::check_listing [linsert $e2e_devices end {xtop.xp3 out 0 vhi}] [read_case stress_listing.txt]
} -returnCodes error -result {4 devices in the netlist, 3 simulated, and xtop.xp3 is not}

test listing-nodes {a device wired otherwise than ngspice has it fails} -body {
    stress::check_listing [lreplace $e2e_devices 1 1 {xtop.xp2 vhi 0 out}] [read_case stress_listing.txt]
} -returnCodes error -result {ngspice connects xtop.xp2 to out 0 vhi (d g s), the netlist to vhi 0 out}

# Control lines

test plan-shared-pairs {parallel devices reuse the node pairs of the first} -body {
    set plan [stress::plan $pump_devices]
    list [llength [dict get $plan pairs]] [lindex [dict get $plan devices] 2]
} -result {6 {xtop.xcore.xso.xm2 1 2 3}}

test control-lines {ground pairs use one node, other names are quoted} -body {
    set plan [stress::plan {{xtop.xm3 out in xtop.a_957_369#} {xtop.xm9 0 0 0}}]
    stress::control_lines $plan
} -result [list \
    {let stress_p1 = vecmax(abs(v("in")-v("xtop.a_957_369#")))} {print stress_p1} \
    {let stress_p2 = vecmax(abs(v("in")-v("out")))} {print stress_p2} \
    {let stress_p3 = vecmax(abs(v("out")-v("xtop.a_957_369#")))} {print stress_p3} \
    {let stress_p4 = 0} {print stress_p4} \
    {let stress_end = vecmax(time)} {print stress_end}]

test save-lines {every terminal but ground is saved once} -body {
    stress::save_lines [stress::plan $pump_devices]
} -result {{.save v(vboost) v(xtop.t2) v(vdd) v(xtop.t1)}}

# Parsing

test parse-worst-first {the worst figure is found early in the list} -body {
    set result [stress::parse [stress::plan $pump_devices] [read_case stress_output_first.txt]]
    dict remove $result end
} -result {count 3 max 5.05 device xtop.xcore.xso.xm1 pair ds}

test parse-worst-later {the worst figure is found later in the list} -body {
    set result [stress::parse [stress::plan $pump_devices] [read_case stress_output_second.txt]]
    dict remove $result end
} -result {count 3 max 5.05 device xtop.xcore.xs1.xm1 pair gd}

test parse-nan {a nan figure fails} -body {
    stress::parse [stress::plan $pump_devices] [read_case stress_output_nan.txt]
} -returnCodes error -result {unreadable figure: stress_p4 = nan}

test parse-missing {a missing figure fails} -body {
    stress::parse [stress::plan $pump_devices] [read_case stress_output_missing.txt]
} -returnCodes error -result {no ds figure for xtop.xcore.xs1.xm1 (stress_p6)}

test parse-no-end {output cut before the end time fails} -body {
    regsub -line {^stress_end = .*$} [read_case stress_output_first.txt] {} text
    stress::parse [stress::plan $pump_devices] $text
} -returnCodes error -match glob -result {no end time*}

test parse-extra {a figure of a device that is not in the netlist fails} -body {
    stress::parse [stress::plan [lrange $pump_devices 0 0]] [read_case stress_output_first.txt]
} -returnCodes error -result {figure stress_p4 belongs to no device}

test parse-empty {no output at all fails} -body {
    stress::parse [stress::plan $pump_devices] ""
} -returnCodes error -match glob -result {no end time*}

test number-suffixes {SPICE numbers with scale suffixes} -body {
    lmap text {40u 0.1n 3meg 2.5 1e-6 10ns 1.5k 2mil} {format %.6g [stress::number $text]}
} -result {4e-05 1e-10 3e+06 2.5 1e-06 1e-08 1500 5.08e-05}

# The bench command

proc bench {circuit header netlist} {
    set folder [makeDirectory stress_run]
    set command [list env -u SPICE_USERINIT_DIR SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt [info nameofexecutable] \
        [file join $::root benches stress.tcl] $circuit]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "PDK_ROOT-is-not-set"}]
set header [makeFile ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8" stress_header.spice]
set bare_header [makeFile ".temp 27\n.param vdd=1.8" stress_bare.spice]

test bench-end-to-end {ngspice on the kit's devices: 3.3 V peak across the PMOS gate} -body {
    lassign [bench [case stress_e2e_circuit.sp] $header [case stress_e2e_cells.sp]] code output
    if {$code || ![regexp {vstress_max = (\S+)} $output -> value]} {
        return $output
    }
    list [expr {abs($value - 3.3) < 0.003}] [regexp -inline -line {^devices = .*$} $output] \
        [regexp -inline -line {^worst: .*$} $output]
} -result {1 {{devices = 3}} {{worst: xtop.xp1 gs}}}

test bench-simulation-fails {a run that ngspice can't simulate exits non-zero} -body {
    lassign [bench [case stress_e2e_circuit.sp] $bare_header [case stress_e2e_cells.sp]] code output
    list $code [regexp {vstress_max} $output]
} -result {1 0}

test bench-missing-netlist {a missing netlist exits non-zero} -body {
    lassign [bench [case stress_e2e_circuit.sp] $header [case stress_not_there.sp]] code output
    list $code [string match "*stress_not_there.sp is missing*" $output]
} -result {1 1}

cleanupTests
