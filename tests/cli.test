package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set subcommands {record coil layout netlist extract check-layout check-loads measure prove search}

# Exit code, and the subcommands that the usage text lists
proc usage_of {args} {
    lassign [amires_run {*}$args] code output
    set listed {}
    foreach name $::subcommands {
        if {[regexp -line "^  $name " $output]} {
            lappend listed $name
        }
    }
    return [list $code [string match "usage: amires COMMAND*" $output] $listed]
}

test cli-no-argument {amires with no argument prints the usage with every subcommand and exits 2} -body {
    usage_of
} -result [list 2 1 $subcommands]

test cli-unknown {an unknown subcommand prints the usage with every subcommand and exits 2} -body {
    usage_of frobnicate
} -result [list 2 1 $subcommands]

test cli-measure-incomplete {measure without its curve prints the usage and exits 2} -body {
    lrange [usage_of measure z11] 0 1
} -result {2 1}

cleanupTests
