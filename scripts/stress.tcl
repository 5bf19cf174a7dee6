# Device voltage stress: netlist reading, flattening and the ngspice measurement

package require Tcl 8.6
package provide stress 1.0

namespace eval ::stress {
    namespace export read_netlist flatten check_listing plan save_lines control_lines parse tran_stop number

    # Kit devices
    variable mos {^sky130_fd_pr__(special_|esd_)?[np]fet_}
    variable passive {^sky130_fd_pr__(res_|cap_|diode_|pnp_|npn_|photodiode|model__)}
    variable kit {^sky130_fd_pr__}

    variable pair_names {gs gd ds}
}

# Reading

proc ::stress::read_netlist {files} {
    set netlist [dict create subckts {} top {} globals {} tran {}]
    array set state {depth 0 files {}}
    foreach path $files {
        ReadFile netlist state [file normalize $path]
    }
    return $netlist
}

# state(depth) counts the open .subckt frames, and state(N,...) holds frame N.
proc ::stress::ReadFile {netlistVar stateVar path} {
    upvar 1 $netlistVar netlist $stateVar state

    if {![file isfile $path]} {
        error "netlist file $path is missing"
    }
    if {$path in $state(files)} {
        error "$path includes itself"
    }
    lappend state(files) $path
    set outer $state(depth)

    set skip ""
    foreach {number line} [Lines $path] {
        set where "$path:$number"
        set words [Words $line]
        set first [string tolower [lindex $words 0]]

        # Blocks that hold no circuit
        if {$skip ne ""} {
            if {$first eq $skip} {
                set skip ""
            }
            continue
        }
        if {$first eq ".control"} {
            set skip .endc
            continue
        }
        if {$first eq ".lib" && [llength $words] == 2} {
            set skip .endl
            continue
        }

        set depth $state(depth)
        switch -regexp -- $first {
            {^\.subckt$} {
                if {[llength $words] < 2} {
                    error "$where: .subckt without a name"
                }
                incr depth
                set state(depth) $depth
                set state($depth,name) [string tolower [lindex $words 1]]
                set state($depth,ports) [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} continue
                    string tolower $word
                }]
                set state($depth,elements) {}
                set state($depth,where) $where
            }
            {^\.ends$} {
                if {$depth <= $outer} {
                    error "$where: .ends without a .subckt"
                }
                set name $state($depth,name)
                if {[llength $words] > 1 && [string tolower [lindex $words 1]] ne $name} {
                    error "$where: .ends [lindex $words 1] closes .subckt $name"
                }
                # ngspice keeps the first definition of a subcircuit and ignores the others.
                if {![dict exists $netlist subckts $name]} {
                    dict set netlist subckts $name [list $state($depth,ports) $state($depth,elements)]
                }
                array unset state $depth,*
                set state(depth) [expr {$depth - 1}]
            }
            {^\.inc(l|lude)?$} {
                if {[llength $words] != 2} {
                    error "$where: .include needs one file"
                }
                set target [IncludePath [lindex $words 1] [file dirname $path]]
                if {![Models $target]} {
                    ReadFile netlist state $target
                }
            }
            {^\.global$} {
                foreach net [lrange $words 1 end] {
                    dict lappend netlist globals [string tolower $net]
                }
            }
            {^\.tran$} {
                if {$depth == 0} {
                    dict lappend netlist tran [lrange $words 1 end]
                }
            }
            {^\.} {}
            default {
                set element [Element $words $where]
                if {![llength $element]} {
                    continue
                }
                if {$depth} {
                    lappend state($depth,elements) $element
                } else {
                    dict lappend netlist top $element
                }
            }
        }
    }

    if {$skip ne ""} {
        error "$path: no $skip before the end of the file"
    }
    if {$state(depth) > $outer} {
        error "$state($state(depth),where): .subckt $state($state(depth),name) has no .ends"
    }
    set state(files) [lrange $state(files) 0 end-1]
}

# Logical lines as {line_number text}, with comments taken out and continuations joined
proc ::stress::Lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {;.*$} $line {} line
        regsub {\s\$(\s.*)?$} $line {} line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path:$number: continuation line with no line before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $number $line
        }
    }
    return $lines
}

proc ::stress::Words {line} {
    regsub -all {\s*=\s*} $line = line
    return [regexp -all -inline {(?:'[^']*'|"[^"]*"|\{[^\}]*\}|\S)+} $line]
}

# {name nodes model} of an X or M line, or nothing for a plain element
proc ::stress::Element {words where} {
    set name [string tolower [lindex $words 0]]
    set plain [lmap word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} continue
        string tolower $word
    }]
    switch -- [string index $name 0] {
        x {
            if {[llength $plain] < 2} {
                error "$where: instance $name needs nodes and a subcircuit"
            }
            return [list $name [lrange $plain 0 end-1] [lindex $plain end]]
        }
        m {
            if {[llength $plain] < 5} {
                error "$where: MOS device $name needs four nodes and a model"
            }
            return [list $name [lrange $plain 0 3] [lindex $plain 4]]
        }
    }
    return {}
}

proc ::stress::IncludePath {name folder} {
    set name [string trim $name {"'}]
    regsub -all {\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?} $name {$::env(\1)} name
    set name [subst -nobackslashes -nocommands $name]
    set beside [file join $folder $name]
    if {[file exists $beside]} {
        return [file normalize $beside]
    }
    return [file normalize $name]
}

# The kit's model files hold no circuit, and take seconds to read.
proc ::stress::Models {path} {
    return [regexp {/libs\.tech/|/sky130_fd_pr/} $path]
}

# Flattening

# Every MOS device under the given instance lines (by default the netlist's own
# top-level elements) as {name drain gate source}, with ngspice's node names.
proc ::stress::flatten {netlist {instances {}}} {
    if {[llength $instances]} {
        set elements [lmap line $instances {
            set element [Element [Words $line] "instance line"]
            if {![llength $element]} {
                error "not an instance or MOS line: $line"
            }
            set element
        }]
    } else {
        set elements [dict get $netlist top]
    }

    set devices {}
    foreach element $elements {
        Expand $netlist $element "" {} {} devices
    }
    return $devices
}

proc ::stress::Expand {netlist element prefix map above devicesVar} {
    upvar 1 $devicesVar devices
    variable mos
    variable passive
    variable kit

    lassign $element name nodes model
    set path $prefix$name
    set globals [dict get $netlist globals]
    set nets [lmap node $nodes {Net $node $prefix $map $globals}]

    if {[string index $name 0] eq "m"} {
        lappend devices [list $path {*}[lrange $nets 0 2]]
        return
    }
    if {[regexp $mos $model]} {
        if {[llength $nets] != 4} {
            error "$path: $model needs four nodes (d g s b), got [llength $nets]"
        }
        lappend devices [list $path {*}[lrange $nets 0 2]]
        return
    }
    if {[regexp $passive $model]} {
        return
    }
    if {[regexp $kit $model]} {
        error "$path: kit device $model is neither a MOS device nor a known passive"
    }
    if {![dict exists $netlist subckts $model]} {
        error "$path: no subcircuit $model"
    }
    if {$model in $above} {
        error "$path: subcircuit $model holds itself"
    }

    lassign [dict get $netlist subckts $model] ports elements
    if {[llength $ports] != [llength $nets]} {
        error "$path: $model has [llength $ports] ports, the instance gives [llength $nets] nodes"
    }
    set inner {}
    foreach port $ports net $nets {
        dict set inner $port $net
    }
    foreach child $elements {
        Expand $netlist $child $path. $inner [linsert $above end $model] devices
    }
}

proc ::stress::Net {node prefix map globals} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node in $globals} {
        return $node
    }
    return $prefix$node
}

# The MOS elements of ngspice's expanded listing (listing e) against the devices
# read here, so that a device missed, added or wired otherwise in reading fails.
# ngspice names the M element of device xtop.xm1 m.xtop.xm1.msky130_fd_pr__...,
# and an M line xtop.m1 m.xtop.m1. Returns the count.
proc ::stress::check_listing {devices text} {
    set wanted {}
    foreach device $devices {
        dict set wanted [lindex $device 0] [lrange $device 1 3]
    }
    if {[dict size $wanted] != [llength $devices]} {
        error "device names repeat in the netlist"
    }

    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*\d+ : (m\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s} $line -> element drain gate source]} {
            continue
        }
        set path [regsub {^m\.} $element {}]
        if {![dict exists $wanted $path]} {
            set path [regsub {\.[^.]*$} $path {}]
        }
        if {![dict exists $wanted $path]} {
            error "ngspice simulates $element, which is not among the devices read"
        }
        if {[dict exists $found $path]} {
            error "ngspice simulates two MOS elements for $path"
        }
        set nodes [lmap node [list $drain $gate $source] {expr {$node eq "gnd" ? "0" : $node}}]
        if {$nodes ne [dict get $wanted $path]} {
            error "ngspice connects $path to $nodes (d g s), the netlist to [dict get $wanted $path]"
        }
        dict set found $path 1
    }

    foreach path [dict keys $wanted] {
        if {![dict exists $found $path]} {
            error "[dict size $wanted] devices in the netlist, [dict size $found] simulated, and $path is not"
        }
    }
    return [dict size $found]
}

# Measurement in ngspice

# Number the distinct node pairs, so that devices on the same two nodes share one vector.
proc ::stress::plan {devices} {
    set index {}
    set pairs {}
    set rows {}
    foreach device $devices {
        lassign $device name drain gate source
        set row [list $name]
        foreach {a b} [list $gate $source $gate $drain $drain $source] {
            set key [lsort [list $a $b]]
            if {![dict exists $index $key]} {
                lappend pairs $key
                dict set index $key [llength $pairs]
            }
            lappend row [dict get $index $key]
        }
        lappend rows $row
    }
    return [dict create devices $rows pairs $pairs]
}

proc ::stress::save_lines {plan} {
    set nodes {}
    foreach pair [dict get $plan pairs] {
        foreach node $pair {
            if {$node ne "0"} {
                dict set nodes $node 1
            }
        }
    }
    set lines {}
    set line {}
    foreach node [dict keys $nodes] {
        lappend line "v($node)"
        if {[llength $line] == 8} {
            lappend lines ".save [join $line]"
            set line {}
        }
    }
    if {[llength $line]} {
        lappend lines ".save [join $line]"
    }
    return $lines
}

# Lines for a .control block, after the transient has run. Node names are quoted,
# because ngspice reads an unquoted name such as x1.n/x[1] as an expression.
proc ::stress::control_lines {plan} {
    set lines {}
    set number 0
    foreach pair [dict get $plan pairs] {
        incr number
        lassign $pair a b
        if {$a eq $b} {
            set value 0
        } elseif {$a eq "0"} {
            set value "vecmax(abs(v(\"$b\")))"
        } elseif {$b eq "0"} {
            set value "vecmax(abs(v(\"$a\")))"
        } else {
            set value "vecmax(abs(v(\"$a\")-v(\"$b\")))"
        }
        lappend lines "let stress_p$number = $value" "print stress_p$number"
    }
    lappend lines "let stress_end = vecmax(time)" "print stress_end"
    return $lines
}

# Reads what the control lines printed. Returns count, max, device, pair and end.
proc ::stress::parse {plan text} {
    variable pair_names

    set total [llength [dict get $plan pairs]]
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*stress_(p\d+|end)\M(.*)$} $line -> name rest]} {
            continue
        }
        if {![regexp {^\s*=\s*(\S+)\s*$} $rest -> value] || ![Finite $value]} {
            error "unreadable figure: [string trim $line]"
        }
        if {$name ne "end"} {
            set number [string range $name 1 end]
            if {$number < 1 || $number > $total} {
                error "figure stress_$name belongs to no device"
            }
            if {$value < 0} {
                error "negative figure: [string trim $line]"
            }
        }
        if {[dict exists $values $name]} {
            error "figure stress_$name is printed twice"
        }
        dict set values $name [expr {double($value)}]
    }
    if {![dict exists $values end]} {
        error "no end time in the output, so the measurement did not run to its end"
    }

    set count 0
    set worst -1.0
    set where {}
    foreach row [dict get $plan devices] {
        set name [lindex $row 0]
        foreach pair $pair_names number [lrange $row 1 end] {
            if {![dict exists $values p$number]} {
                error "no $pair figure for $name (stress_p$number)"
            }
            set value [dict get $values p$number]
            if {$value > $worst} {
                set worst $value
                set where [list $name $pair]
            }
        }
        incr count
    }
    if {$count == 0} {
        error "the plan holds no device"
    }
    if {$count != [llength [dict get $plan devices]]} {
        error "$count devices measured, [llength [dict get $plan devices]] in the netlist"
    }
    return [dict create count $count max $worst \
        device [lindex $where 0] pair [lindex $where 1] end [dict get $values end]]
}

proc ::stress::Finite {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# The stop time of the netlist's one .tran line
proc ::stress::tran_stop {netlist} {
    set lines [dict get $netlist tran]
    if {[llength $lines] != 1} {
        error "the circuit needs exactly one .tran line, it has [llength $lines]"
    }
    set words [lindex $lines 0]
    if {[llength $words] < 2} {
        error ".tran [join $words] gives no stop time"
    }
    return [number [lindex $words 1]]
}

# A SPICE number with its scale suffix (1.5u, 20n, 3meg)
proc ::stress::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?[a-z]*$}
    if {![regexp $pattern [string tolower $text] -> mantissa suffix]} {
        error "not a number: $text"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales $suffix]}]
    return [expr {double($mantissa) * $scale}]
}
