# Pieces of the decks that the command benches write

namespace eval deck {}

# The corner's .param lines from the sign-off header, to be restated after a
# circuit whose own .param defaults would otherwise win.
proc deck::corner_parameters {header} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    set lines [list "* corner parameters again, over the circuit's own defaults"]
    lappend lines {*}[lsearch -all -inline -regexp [split $text \n] {^\s*\.param\s}]

    # ngspice can lose one of the last definitions of a parameter that is defined twice.
    lappend lines ".param [join [lmap n {0 1 2 3 4 5 6 7} {string cat corner_spare$n =0}]]"
    return $lines
}
