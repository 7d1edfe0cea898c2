# LU.b and wide-line spacing figures of scripts/layout_rules.py

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts layout_rules.py]
set writer [file join $root tests cases layout_rules write_gds.py]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary layout_rules.[pid]]
file delete -force $scratch
file mkdir $scratch

array set metal {1 8/0 2 10/0 3 30/0 4 50/0 5 67/0 TM2 134/0}

# Layouts

proc draw {name lines {top core}} {
    set path [file join $::scratch $name.gds]
    exec $::python $::writer $path $top << [join $lines \n]
    return $path
}

proc box {layer x1 y1 x2 y2} {
    list "box $layer $x1 $y1 $x2 $y2"
}

proc nplus {x1 y1 x2 y2} {
    box 1/0 $x1 $y1 $x2 $y2
}

proc tie {x1 y1 x2 y2} {
    concat [box 1/0 $x1 $y1 $x2 $y2] [box 14/0 $x1 $y1 $x2 $y2]
}

# A wide line from x = origin up, and a neighbour on its right that faces it over
# the run, 10 um from the line's lower end
proc wide_pair {layer width space run {neighbour 0.2} {origin 0.0}} {
    set length [expr {$run + 20.0}]
    set left [expr {$origin + $width + $space}]
    concat [box $layer $origin 0 [expr {$origin + $width}] $length] \
        [box $layer $left 10 [expr {$left + $neighbour}] [expr {10 + $run}]]
}

# Measurement

proc measure {path {top core}} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set code 0
    if {[catch {exec $::python $::script $path $top >$out 2>$err} message options]} {
        lassign [dict get $options -errorcode] kind - status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "($message)"}]
    }
    set channel [open $out]
    set stdout [string trim [read $channel]]
    close $channel
    set channel [open $err]
    set stderr [string trim [read $channel]]
    close $channel
    set figures {}
    foreach line [split $stdout \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            error "unparsed line: $line"
        }
        dict set figures $name $value
    }
    list $code $figures $stderr
}

# Exit code, then the named figures
proc figures {path names {top core}} {
    lassign [measure $path $top] code figures
    set result [list $code]
    foreach name $names {
        if {[dict exists $figures $name]} {
            lappend result [dict get $figures $name]
        } else {
            lappend result missing
        }
    }
    return $result
}

# Exit code, whether stdout and stderr hold anything
proc refused {path {top core}} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set code [catch {exec $::python $::script {*}[list $path $top] >$out 2>$err} - options]
    if {$code} {
        lassign [dict get $options -errorcode] kind - code
    }
    list $code [expr {[file size $out] > 0}] [expr {[file size $err] > 0}]
}

# Numbers match within a tolerance, words exactly
proc within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    set number {^-?[0-9]+(\.[0-9]*)?$}
    foreach want $expected have $actual {
        if {[regexp $number $want] && [regexp $number $have]} {
            if {abs($want - $have) > $tolerance} {
                return 0
            }
        } elseif {$want ne $have} {
            return 0
        }
    }
    return 1
}

# The distance is an upper bound within 0.01 % and 2 nm, spaces are exact.
customMatch distance [list within 0.005]
customMatch space [list within 0.0005]

# Clean layout

set clean [concat [nplus 0 0 1 1] [tie 3 0 4 1] \
    [wide_pair $metal(1) 0.4 0.23 2.0] \
    [wide_pair $metal(1) 10.5 0.65 11.0 0.5 50] \
    [wide_pair $metal(TM2) 5.5 5.5 51.0 2.0]]
test layout_rules-wide-10 {two wide lines just under 0.22 um count once} -body {
    figures [draw m1_both [wide_pair $metal(1) 0.4 0.219 2.0 0.4]] {m1_e_pairs m1_e_space_um violations}
} -match space -result {1 1 0.219 1}

foreach layer {2 3 4 5} {
    lappend clean {*}[wide_pair $metal($layer) 0.4 0.25 2.0] \
        {*}[wide_pair $metal($layer) 10.5 0.65 11.0 0.5 50]
}
set clean [draw clean $clean]

test layout_rules-clean-1 {a clean layout passes with every figure} -body {
    figures $clean {lu_b_distance_um lu_b_limit_um m1_e_space_um m1_e_rule_um
        m1_f_space_um m1_f_rule_um m2_e_space_um m2_e_rule_um m2_f_space_um
        m3_e_space_um m3_f_space_um m4_e_space_um m4_f_space_um m5_e_space_um
        m5_f_space_um m5_f_rule_um tm2_br_space_um tm2_br_rule_um violations}
} -match space -result {0 3 20 0.23 0.22 0.65 0.6 0.25 0.24 0.65
    0.25 0.65 0.25 0.65 0.25 0.65 0.6 5.5 5 0}

test layout_rules-clean-2 {every line of a clean run is name = value} -body {
    lassign [measure $clean] code figures stderr
    list $code [dict size $figures] $stderr
} -result {0 38 {}}

# LU.b

test layout_rules-lub-1 {a diagonal distance is Euclidian, sqrt(13^2 + 12^2)} -body {
    figures [draw lub_diagonal [concat [nplus 0 0 1 1] [tie 13 12 14 13]]] lu_b_distance_um
} -match distance -result {0 17.692}

test layout_rules-lub-2 {an N+ area 25 um from its only tie} -body {
    figures [draw lub_far [concat [nplus 0 0 1 1] [tie 26 0 27 1]]] {lu_b_distance_um violations}
} -match distance -result {1 26 1}

test layout_rules-lub-3 {just under the limit} -body {
    figures [draw lub_under [concat [nplus 0 0 1 1] [tie 19.99 0 20.99 1]]] lu_b_distance_um
} -match distance -result {0 19.99}

test layout_rules-lub-4 {just over the limit} -body {
    figures [draw lub_over [concat [nplus 0 0 1 1] [tie 20.01 0 21.01 1]]] lu_b_distance_um
} -match distance -result {1 20.01}

test layout_rules-lub-15 {exactly at the limit} -body {
    figures [draw lub_at [concat [nplus 0 0 1 1] [tie 20 0 21 1]]] lu_b_distance_um
} -match distance -result {0 20}

test layout_rules-lub-5 {every part counts, not only the part next to the tie} -body {
    figures [draw lub_strip [concat [nplus 0 0 30 1] [tie -2 0 -1 1]]] lu_b_distance_um
} -match distance -result {1 31}

test layout_rules-lub-6 {the worse of two areas, far one on the right} -body {
    figures [draw lub_right [concat [tie 0 0 1 1] [nplus -6 0 -5 1] [nplus 15 0 16 1]]] \
        {lu_b_nplus_areas lu_b_distance_um}
} -match distance -result {0 2 15}

test layout_rules-lub-7 {the worse of two areas, far one on the left} -body {
    figures [draw lub_left [concat [tie 0 0 1 1] [nplus -15 0 -14 1] [nplus 5 0 6 1]]] \
        {lu_b_nplus_areas lu_b_distance_um}
} -match distance -result {0 2 15}

test layout_rules-lub-8 {N+ inside NWell is not counted} -body {
    figures [draw lub_nwell [concat [nplus 0 0 1 1] [tie 2 0 3 1] \
        [nplus 40 0 41 1] [box 31/0 39 -1 42 2]]] {lu_b_nplus_areas lu_b_distance_um}
} -match distance -result {0 1 2}

test layout_rules-lub-9 {pSD on Activ inside NWell is no substrate tie} -body {
    figures [draw lub_ntie [concat [nplus 0 0 1 1] [tie 2 0 3 1] [box 31/0 1.5 -1 3.5 2] \
        [tie 26 0 27 1]]] {lu_b_ties lu_b_distance_um}
} -match distance -result {1 1 26}

test layout_rules-lub-10 {a tie under PWell.block does not count} -body {
    figures [draw lub_block [concat [nplus 0 0 1 1] [tie 2 0 3 1] [box 46/21 1.5 -1 3.5 2] \
        [tie 26 0 27 1]]] {lu_b_ties lu_b_distance_um}
} -match distance -result {1 1 26}

test layout_rules-lub-11 {Activ under nSD.block is not N+} -body {
    figures [draw lub_nsdblock [concat [nplus 0 0 1 1] [tie 2 0 3 1] \
        [nplus 40 0 41 1] [box 7/21 39 -1 42 2]]] {lu_b_nplus_areas lu_b_distance_um}
} -match distance -result {0 1 2}

test layout_rules-lub-12 {N+ in a placed cell is measured where it is placed} -body {
    figures [draw lub_placed [concat [tie 0 0 1 1] {{place device 10 0}} {{cell device}} \
        [nplus 0 0 1 1]]] {lu_b_nplus_areas lu_b_distance_um}
} -match distance -result {0 1 10}

test layout_rules-lub-13 {N+ and no tie at all} -body {
    figures [draw lub_notie [nplus 0 0 1 1]] {lu_b_ties lu_b_distance_um violations}
} -result {1 0 inf 1}

test layout_rules-lub-14 {no N+ outside NWell} -body {
    figures [draw lub_none [concat [tie 0 0 1 1] [box $metal(1) 0 0 1 1]]] \
        {lu_b_nplus_areas lu_b_distance_um violations}
} -result {0 0 none 0}

# Wide lines

test layout_rules-wide-1 {Metal1 just under 0.22 um} -body {
    figures [draw m1_under [wide_pair $metal(1) 0.4 0.219 2.0]] {m1_e_space_um violations}
} -match space -result {1 0.219 1}

test layout_rules-wide-2 {Metal1 just over 0.22 um} -body {
    figures [draw m1_over [wide_pair $metal(1) 0.4 0.221 2.0]] {m1_e_space_um violations}
} -match space -result {0 0.221 0}

test layout_rules-wide-11 {Metal1 at exactly 0.22 um} -body {
    figures [draw m1_at [wide_pair $metal(1) 0.4 0.22 2.0]] {m1_e_space_um violations}
} -match space -result {0 0.22 0}

test layout_rules-wide-3 {Metal1 at 0.23 um meets its own rule, not that of Metal2} -body {
    figures [draw m1_own [wide_pair $metal(1) 0.4 0.23 2.0]] {m1_e_space_um m2_e_space_um}
} -match space -result {0 0.23 none}

test layout_rules-wide-4 {a Metal1 line of exactly 0.3 um is not wide} -body {
    figures [draw m1_narrow [wide_pair $metal(1) 0.3 0.2 2.0]] {m1_e_pairs m1_e_space_um}
} -result {0 0 none}

test layout_rules-wide-5 {a Metal1 line of 0.302 um is wide} -body {
    figures [draw m1_wide [wide_pair $metal(1) 0.302 0.2 2.0]] {m1_e_pairs m1_e_space_um}
} -match space -result {1 1 0.2}

test layout_rules-wide-6 {a run of exactly 1 um is not counted} -body {
    figures [draw m1_short [wide_pair $metal(1) 0.4 0.2 1.0]] {m1_e_pairs m1_e_space_um}
} -result {0 0 none}

test layout_rules-wide-7 {a run of 1.002 um is counted} -body {
    figures [draw m1_long [wide_pair $metal(1) 0.4 0.2 1.002]] {m1_e_pairs m1_e_space_um}
} -match space -result {1 1 0.2}

test layout_rules-wide-8 {the closer of two neighbours, closer one on the left} -body {
    figures [draw m1_left [concat [wide_pair $metal(1) 0.4 0.3 2.0] \
        [box $metal(1) -0.45 10 -0.25 12]]] {m1_e_pairs m1_e_space_um}
} -match space -result {0 2 0.25}

test layout_rules-wide-9 {the closer of two neighbours, closer one on the right} -body {
    figures [draw m1_right [concat [wide_pair $metal(1) 0.4 0.25 2.0] \
        [box $metal(1) -0.5 10 -0.3 12]]] {m1_e_pairs m1_e_space_um}
} -match space -result {0 2 0.25}

foreach layer {2 3 4 5} {
    test layout_rules-m$layer-1 "Metal$layer just under 0.24 um" -body {
        figures [draw m${layer}_under [wide_pair $metal($layer) 0.4 0.239 2.0]] \
            [list m${layer}_e_space_um violations]
    } -match space -result {1 0.239 1}

    test layout_rules-m$layer-2 "Metal$layer just over 0.24 um" -body {
        figures [draw m${layer}_over [wide_pair $metal($layer) 0.4 0.241 2.0]] \
            [list m${layer}_e_space_um violations]
    } -match space -result {0 0.241 0}

    test layout_rules-m$layer-3 "Metal$layer just under 0.6 um beside a 10.5 um line" -body {
        figures [draw m${layer}_wide_under [wide_pair $metal($layer) 10.5 0.59 11.0 0.5]] \
            [list m${layer}_e_space_um m${layer}_f_space_um violations]
    } -match space -result {1 0.59 0.59 1}

    test layout_rules-m$layer-4 "Metal$layer just over 0.6 um beside a 10.5 um line" -body {
        figures [draw m${layer}_wide_over [wide_pair $metal($layer) 10.5 0.61 11.0 0.5]] \
            [list m${layer}_f_space_um violations]
    } -match space -result {0 0.61 0}
}

test layout_rules-wide-30 {a Metal2 line of exactly 0.39 um is not wide} -body {
    figures [draw m2_narrow [wide_pair $metal(2) 0.39 0.22 2.0]] {m2_e_pairs m2_e_space_um}
} -result {0 0 none}

test layout_rules-wide-31 {a Metal2 line of 0.392 um is wide} -body {
    figures [draw m2_wide [wide_pair $metal(2) 0.392 0.22 2.0]] {m2_e_pairs m2_e_space_um}
} -match space -result {1 1 0.22}

test layout_rules-wide-32 {Metal1 just under 0.6 um beside a 10.5 um line} -body {
    figures [draw m1_wide_under [wide_pair $metal(1) 10.5 0.59 11.0 0.5]] \
        {m1_e_space_um m1_f_space_um violations}
} -match space -result {1 0.59 0.59 1}

test layout_rules-wide-33 {Metal1 just over 0.6 um beside a 10.5 um line} -body {
    figures [draw m1_wide_over [wide_pair $metal(1) 10.5 0.61 11.0 0.5]] \
        {m1_f_space_um violations}
} -match space -result {0 0.61 0}

test layout_rules-wide-34 {a Metal1 line of exactly 10 um needs only 0.22 um} -body {
    figures [draw m1_ten [wide_pair $metal(1) 10.0 0.59 11.0 0.5]] {m1_f_pairs m1_f_space_um}
} -result {0 0 none}

test layout_rules-wide-35 {a Metal3 run of exactly 10 um needs only 0.24 um} -body {
    figures [draw m3_ten [wide_pair $metal(3) 10.5 0.59 10.0 0.5]] \
        {m3_e_space_um m3_f_pairs m3_f_space_um}
} -match space -result {0 0.59 0 none}

test layout_rules-wide-36 {a Metal3 run of 10.002 um needs 0.6 um} -body {
    figures [draw m3_long [wide_pair $metal(3) 10.5 0.59 10.002 0.5]] {m3_f_pairs m3_f_space_um}
} -match space -result {1 1 0.59}

# TopMetal2

test layout_rules-tm2-1 {TopMetal2 just under 5 um} -body {
    figures [draw tm2_under [wide_pair $metal(TM2) 5.5 4.99 51.0 2.0]] {tm2_br_space_um violations}
} -match space -result {1 4.99 1}

test layout_rules-tm2-2 {TopMetal2 just over 5 um} -body {
    figures [draw tm2_over [wide_pair $metal(TM2) 5.5 5.01 51.0 2.0]] {tm2_br_space_um violations}
} -match space -result {0 5.01 0}

test layout_rules-tm2-7 {TopMetal2 at exactly 5 um} -body {
    figures [draw tm2_at [wide_pair $metal(TM2) 5.5 5.0 51.0 2.0]] {tm2_br_space_um violations}
} -match space -result {0 5 0}

test layout_rules-tm2-3 {a TopMetal2 line of exactly 5 um is not wide} -body {
    figures [draw tm2_narrow [wide_pair $metal(TM2) 5.0 4.99 51.0 2.0]] {tm2_br_pairs tm2_br_space_um}
} -result {0 0 none}

test layout_rules-tm2-4 {a TopMetal2 run of exactly 50 um is not counted} -body {
    figures [draw tm2_short [wide_pair $metal(TM2) 5.5 4.99 50.0 2.0]] {tm2_br_pairs tm2_br_space_um}
} -result {0 0 none}

test layout_rules-tm2-5 {a TopMetal2 run of 50.002 um is counted} -body {
    figures [draw tm2_long [wide_pair $metal(TM2) 5.5 4.99 50.002 2.0]] {tm2_br_pairs tm2_br_space_um}
} -match space -result {1 1 4.99}

test layout_rules-tm2-6 {a wide TopMetal2 line under IND is left out} -body {
    figures [draw tm2_inductor [concat [wide_pair $metal(TM2) 5.5 4.99 51.0 2.0] \
        [box 27/0 -1 -1 6.5 72]]] {tm2_br_pairs tm2_br_space_um}
} -result {0 0 none}

# Input

test layout_rules-input-1 {missing GDS} -body {
    refused [file join $scratch none.gds]
} -result {2 0 1}

test layout_rules-input-2 {empty GDS} -body {
    close [open [file join $scratch empty.gds] w]
    refused [file join $scratch empty.gds]
} -result {2 0 1}

test layout_rules-input-3 {text in place of a GDS} -body {
    set path [file join $scratch garbled.gds]
    set channel [open $path w]
    puts $channel "box 1/0 0 0 1 1"
    close $channel
    refused $path
} -result {2 0 1}

test layout_rules-input-4 {a GDS cut short} -body {
    set channel [open $clean rb]
    set data [read $channel]
    close $channel
    set path [file join $scratch truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    refused $path
} -result {2 0 1}

test layout_rules-input-5 {no cell of that name} -body {
    refused $clean sp4t_core
} -result {2 0 1}

test layout_rules-input-6 {no arguments} -body {
    set code [catch {exec $python $script 2>@1} - options]
    lassign [dict get $options -errorcode] kind - status
    list $code $kind $status
} -result {1 CHILDSTATUS 2}

file delete -force $scratch
cleanupTests
