namespace eval amires::register {
    variable library build/trim_register/trim_register.so
    variable names {reset_t1 reset_t2 reset_t3 load1_t1 load1_t2 load1_t3 load2_t1 load2_t2 load2_t3
        load3_t1 load3_t2 load3_t3}
}

# benches/register.sp with the project's path in place of $ROOT, as
# signoff writes it
proc amires::register::deck {} {
    set text [amires::tools::read_file [file join $amires::root benches register.sp]]
    return [regsub -all {\$ROOT\M|\$\{ROOT\}} $text [string map {\\ \\\\ & \\&} $amires::root]]
}

# Runs the bench in folder and returns each printed code as an integer.
# make builds the library beforehand.
proc amires::register::run {folder} {
    variable library
    if {![file exists [file join $amires::root $library]]} {
        error "$library is missing: run make $library in $amires::root"
    }
    set log [amires::tools::ngspice_log $folder [deck]]
    return [parse $log [file join $folder run.log]]
}

# d_cosim only prints a message when it cannot load its library, and the
# run goes on with the outputs held low. That message is an error here.
proc amires::register::parse {text source} {
    variable names
    foreach line [split $text \n] {
        if {[string match -nocase "*cannot open shared library*" $line]
                || [string match -nocase "*failed to load simulation binary*" $line]} {
            error "d_cosim in $source: [string trim $line]"
        }
    }

    set values [amires::tools::parse_values $text $source]
    set codes {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$source: no value of $name"
        }
        set value [dict get $values $name]
        set code [expr {round($value)}]
        if {abs($value - $code) > 1e-6 || $code < 0 || $code > 15} {
            error "$source: $name is no code of 0 to 15: $value"
        }
        dict set codes $name $code
    }
    return $codes
}
