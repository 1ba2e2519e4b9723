package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# The codes that benches/register.sp shifts in
set loaded {
    load1 {t1 1 t2 3 t3 11}
    load2 {t1 3 t2 11 t3 1}
    load3 {t1 11 t2 1 t3 3}
}

# THE BENCH
# make is run every time to rebuild a library older than the RTL. The
# bench runs once and every test reads its codes.
proc register_codes {} {
    if {[info exists ::register_codes]} {
        return $::register_codes
    }
    lassign [run_command make -C $::root $amires::register::library] code output
    if {$code} {
        error "make $amires::register::library failed:\n$output"
    }
    set folder [file join [scratch] register]
    file delete -force $folder
    set ::register_codes [amires::register::run $folder]
    return $::register_codes
}

proc reversed {code} {
    set bits [format %04b $code]
    return [scan [string reverse $bits] %b]
}

test register-reset {every bank reads code 8 while rst_n is low} -body {
    set codes [register_codes]
    lmap bank {t1 t2 t3} {dict get $codes reset_$bank}
} -result {8 8 8}

test register-loads {1, 3 and 11 read back exactly in every bank, each code once in each bank} -body {
    set codes [register_codes]
    set wrong {}
    dict for {load banks} $loaded {
        dict for {bank code} $banks {
            if {[dict get $codes ${load}_$bank] != $code} {
                lappend wrong "$load $bank: [dict get $codes ${load}_$bank] for $code"
            }
        }
    }
    set seen [lmap bank {t1 t2 t3} {lsort -integer [lmap load {load1 load2 load3} {dict get $loaded $load $bank}]}]
    list $wrong $seen
} -result {{} {{1 3 11} {1 3 11} {1 3 11}}}

# A register with its bits reversed would read 1 as 8, 3 as 12 and 11 as 13
test register-not-reversed {no load reads back as its code with the bits reversed} -body {
    set codes [register_codes]
    set reversals [lmap code {1 3 11} {reversed $code}]
    set same {}
    dict for {load banks} $loaded {
        dict for {bank code} $banks {
            if {[dict get $codes ${load}_$bank] == [reversed $code]} {
                lappend same "$load $bank"
            }
        }
    }
    list $reversals $same
} -result {{8 12 13} {}}

# THE PARSER
foreach {name message} {
    missing {*register_values_missing.txt: no value of load2_t3}
    number {*register_values_number.txt: 'load1_t2' is not a number: 3.0O0000e+00}
    no_library {d_cosim in *register_values_no_library.txt: Cannot open shared library*}
} {
    test register-parse-$name "parse fails on tests/cases/register_values_$name.txt" -body {
        set path [file join $::cases register_values_$name.txt]
        amires::register::parse [amires::tools::read_file $path] $path
    } -returnCodes error -match glob -result $message
}

test register-parse-error {an ngspice error line fails the parse} -body {
    set text [amires::tools::read_file [file join $::cases register_values_missing.txt]]
    amires::register::parse "Error: unknown subckt: x1\n$text" run.log
} -returnCodes error -match glob -result {ngspice reported in run.log: Error: unknown subckt*}

cleanupTests
