# Wave files written by ngspice wrdata, and their Fourier projections

namespace eval ::wavedata {
    variable pi 3.14159265358979323846
}

# Options

proc ::wavedata::options {arguments defaults {required {}}} {
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    set values $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
        dict set values $name $value
    }
    foreach name $required {
        if {[dict get $values $name] eq ""} {
            error "missing option $name"
        }
    }
    return $values
}

proc ::wavedata::number {values name} {
    set value [dict get $values $name]
    if {![string is double -strict $value] || ![finite $value]} {
        error "option $name needs a number, not \"$value\""
    }
    return [expr {double($value)}]
}

proc ::wavedata::finite {value} {
    expr {$value == $value && abs($value) < 1e300}
}

# Benches run the scripts from the project root and leave their data in
# SIGNOFF_DIR, so relative data paths are taken from there when it is set.
proc ::wavedata::datapath {path} {
    if {[file pathtype $path] eq "relative"
            && [info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $path]
    }
    return $path
}

# Reading

proc ::wavedata::read {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "$path: cannot read"
    }
    try {
        set text [::read $channel]
    } finally {
        close $channel
    }

    set lines [split $text \n]
    set count [llength $lines]
    set first 0
    while {$first < $count && [string trim [lindex $lines $first]] eq ""} {
        incr first
    }
    if {$first == $count} {
        error "$path: empty file"
    }
    set header [lindex $lines $first]
    if {[catch {llength $header} width] || $width < 2} {
        error "$path: line [expr {$first + 1}]: no header of vector names"
    }
    foreach name $header {
        if {[string is double -strict $name]} {
            error "$path: line [expr {$first + 1}]: no header of vector names"
        }
    }
    set header [lrange $header 0 end]

    # A whole-text scan rejects letters such as nan or inf at C speed, and
    # the field check below catches the malformed numbers left over.
    set body [join [lrange $lines [expr {$first + 1}] end] \n]
    if {[regexp -indices {[^-+.0-9eE \t\r\n]} $body where]} {
        set bad [expr {$first + 2 + [regexp -all \n [string range $body 0 [lindex $where 0]]]}]
        error "$path: line $bad: not a number"
    }

    set rows {}
    set number $first
    foreach line [lrange $lines [expr {$first + 1}] end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $width} {
            error "$path: line [expr {$number + 1}]: [llength $line] fields, header has $width"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path: line [expr {$number + 1}]: not a number \"$field\""
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows of data"
    }

    set columns {}
    for {set k 0} {$k < $width} {incr k} {
        lappend columns [lsearch -all -inline -index $k -subindices -glob $rows *]
    }
    set times [lindex $columns 0]
    set previous -Inf
    foreach t $times {
        if {$t < $previous} {
            error "$path: time runs backwards at $t"
        }
        set previous $t
    }
    return [dict create path $path names $header columns $columns]
}

# Columns are matched by the name wrdata printed, then ignoring case, then
# as a bare node name inside v().
proc ::wavedata::index {wave name} {
    set names [dict get $wave names]
    set k [lsearch -exact $names $name]
    if {$k < 0} {
        set k [lsearch -exact -nocase $names $name]
    }
    if {$k < 0} {
        set k [lsearch -exact -nocase $names "v($name)"]
    }
    if {$k < 0} {
        error "[dict get $wave path]: no column $name (columns: [join $names { }])"
    }
    return $k
}

proc ::wavedata::column {wave name} {
    lindex [dict get $wave columns] [index $wave $name]
}

proc ::wavedata::times {wave} {
    lindex [dict get $wave columns] 0
}

# Fourier projection

# Amplitude at freq over each window {start end} of a sorted, non-overlapping
# list, by trapezoidal integration of v cos and v sin over the samples. The
# samples at window edges are interpolated, so windows need not fall on
# sample times. One pass over the column for all windows.
proc ::wavedata::amplitudes {times values freq windows} {
    variable pi
    set omega [expr {2.0 * $pi * $freq}]
    set total [llength $windows]
    if {$total == 0} {
        return {}
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    foreach window $windows {
        lassign $window a b
        if {$a < $first || $b > $last || $b <= $a} {
            error "window $a to $b s lies outside the data, $first to $last s"
        }
    }

    set result {}
    set k 0
    lassign [lindex $windows 0] a b
    set inphase 0.0
    set quadrature 0.0
    set started 0
    foreach t $times v $values {
        if {!$started} {
            set time_before $t
            set value_before $v
            set cosine_before [expr {cos($omega * $t)}]
            set sine_before [expr {sin($omega * $t)}]
            set started 1
            continue
        }
        set cosine [expr {cos($omega * $t)}]
        set sine [expr {sin($omega * $t)}]
        if {$time_before >= $a && $t < $b} {
            set step [expr {$t - $time_before}]
            set inphase [expr {$inphase + ($value_before * $cosine_before + $v * $cosine) * $step}]
            set quadrature [expr {$quadrature + ($value_before * $sine_before + $v * $sine) * $step}]
        } elseif {$t > $a} {
            while {1} {
                set low [expr {max($time_before, $a)}]
                set high [expr {min($t, $b)}]
                if {$high > $low} {
                    set slope [expr {($v - $value_before) / ($t - $time_before)}]
                    set value_low [expr {$value_before + $slope * ($low - $time_before)}]
                    set value_high [expr {$value_before + $slope * ($high - $time_before)}]
                    set inphase [expr {$inphase + ($value_low * cos($omega * $low)
                            + $value_high * cos($omega * $high)) * ($high - $low)}]
                    set quadrature [expr {$quadrature + ($value_low * sin($omega * $low)
                            + $value_high * sin($omega * $high)) * ($high - $low)}]
                }
                if {$t < $b} {
                    break
                }
                lappend result [expr {hypot($inphase, $quadrature) / ($b - $a)}]
                set inphase 0.0
                set quadrature 0.0
                incr k
                if {$k == $total} {
                    return $result
                }
                lassign [lindex $windows $k] a b
                if {$t <= $a} {
                    break
                }
            }
        }
        set time_before $t
        set value_before $v
        set cosine_before $cosine
        set sine_before $sine
    }
    error "data ended inside window $k"
}

# Windows of whole periods from start, as many as fit before end
proc ::wavedata::periods {start end freq} {
    set count [expr {int(floor(($end - $start) * $freq * (1.0 + 1e-12)))}]
    set windows {}
    for {set k 0} {$k < $count} {incr k} {
        lappend windows [list [expr {$start + $k / $freq}] [expr {min($start + ($k + 1) / $freq, $end)}]]
    }
    return $windows
}

proc ::wavedata::dbm {amplitude resistance} {
    if {$amplitude <= 0.0} {
        return -Inf
    }
    expr {10.0 * log10($amplitude * $amplitude / $resistance / 1e-3)}
}

# Command line

proc ::wavedata::main {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
    exit 0
}

proc ::wavedata::figures {pairs} {
    foreach {name value} $pairs {
        puts "$name = $value"
    }
}
