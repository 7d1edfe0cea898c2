#!/usr/bin/env tclsh
# Gate-level Verilog from Yosys to a SPICE subcircuit of the kit's standard cells.

proc fail {message} {
    puts stderr "verilog_to_spice: $message"
    exit 1
}

# kit cell pin order
proc read_cells {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read cell file $path"
    }
    set cells [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
            dict set cells $name [regexp -all -inline {\S+} $pins]
        }
    }
    close $channel
    if {[dict size $cells] == 0} {
        fail "no .subckt line in $path"
    }
    return $cells
}

# tokens of the Verilog subset that write_verilog -noattr emits
proc tokenize {text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^[ \t\r\n]+} $rest space]} {
            incr line [regexp -all {\n} $space]
            incr position [string length $space]
        } elseif {[regexp {^//[^\n]*} $rest comment]} {
            incr position [string length $comment]
        } elseif {[regexp {^/\*.*?\*/} $rest comment]} {
            incr line [regexp -all {\n} $comment]
            incr position [string length $comment]
        } elseif {[regexp {^\\(\S+)} $rest whole name]} {
            lappend tokens [list id $name $line]
            incr position [string length $whole]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest name]} {
            lappend tokens [list id $name $line]
            incr position [string length $name]
        } elseif {[regexp {^[0-9]*'[sS]?[bodhBODH][0-9a-fA-FxXzZ_?]+} $rest number]} {
            lappend tokens [list const $number $line]
            incr position [string length $number]
        } elseif {[regexp {^[0-9]+} $rest number]} {
            lappend tokens [list number $number $line]
            incr position [string length $number]
        } elseif {[regexp {^[(),;.\[\]:{}=]} $rest symbol]} {
            lappend tokens [list sym $symbol $line]
            incr position
        } else {
            fail "unparsed netlist text at line $line: [string range $rest 0 40]"
        }
    }
    return $tokens
}

# token stream helpers
proc peek {} {
    global tokens cursor
    if {$cursor >= [llength $tokens]} {
        return [list eof {} end]
    }
    return [lindex $tokens $cursor]
}

proc take {} {
    global cursor
    set token [peek]
    incr cursor
    return $token
}

proc expect {kind {text ""}} {
    set token [take]
    lassign $token tokenKind tokenText tokenLine
    if {$tokenKind ne $kind || ($text ne "" && $tokenText ne $text)} {
        set wanted [expr {$text eq "" ? $kind : "'$text'"}]
        fail "unparsed netlist statement at line $tokenLine: expected $wanted, found '$tokenText'"
    }
    return $tokenText
}

proc at {text} {
    lassign [peek] kind tokenText
    return [expr {$kind eq "sym" && $tokenText eq $text}]
}

proc current_line {} {
    return [lindex [peek] 2]
}

# net references
# A bit is {name} for a scalar or {name index} for a bus bit.
proc net_bits {name} {
    global widths
    if {![dict exists $widths $name]} {
        fail "undeclared net '$name' at line [current_line]"
    }
    lassign [dict get $widths $name] msb lsb
    if {$msb eq ""} {
        return [list [list $name]]
    }
    set bits {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set i $msb} {1} {incr i $step} {
        lappend bits [list $name $i]
        if {$i == $lsb} break
    }
    return $bits
}

proc parse_range {} {
    expect sym {[}
    set msb [expect number]
    set lsb $msb
    if {[at :]} {
        take
        set lsb [expect number]
    }
    expect sym {]}
    return [list $msb $lsb]
}

proc parse_reference {} {
    lassign [peek] kind text line
    if {$kind eq "const"} {
        fail "constant $text at line $line: map constants to sg13g2_tiehi/sg13g2_tielo cells first"
    }
    if {[at "\{"]} {
        take
        set bits {}
        while 1 {
            lappend bits {*}[parse_reference]
            if {[at ,]} {
                take
                continue
            }
            break
        }
        expect sym "\}"
        return $bits
    }
    set name [expect id]
    if {![at {[}]} {
        return [net_bits $name]
    }
    lassign [parse_range] msb lsb
    set declared [net_bits $name]
    set bits {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set i $msb} {1} {incr i $step} {
        if {[lsearch -exact $declared [list $name $i]] < 0} {
            fail "bit $name\[$i\] out of range at line $line"
        }
        lappend bits [list $name $i]
        if {$i == $lsb} break
    }
    return $bits
}

# aliases from assign statements
proc find {bit} {
    global parent
    while {[dict exists $parent $bit]} {
        set bit [dict get $parent $bit]
    }
    return $bit
}

proc join_bits {a b} {
    global parent
    set a [find $a]
    set b [find $b]
    if {$a ne $b} {
        dict set parent $a $b
    }
}

# module body
proc parse_module {} {
    global widths directions ports instances
    set moduleName [expect id]
    expect sym (
    set ports {}
    if {![at )]} {
        while 1 {
            lappend ports [expect id]
            if {[at ,]} {
                take
                continue
            }
            break
        }
    }
    expect sym )
    expect sym ;

    while 1 {
        lassign [peek] kind text line
        if {$kind eq "eof"} {
            fail "missing endmodule for $moduleName"
        }
        if {$kind ne "id"} {
            fail "unparsed netlist statement at line $line: '$text'"
        }
        switch -- $text {
            endmodule {
                take
                return $moduleName
            }
            input - output - inout - wire {
                take
                set direction $text
                if {$direction ne "wire" && [lindex [peek] 1] eq "wire"} {
                    take
                }
                set range {{} {}}
                if {[at {[}]} {
                    set range [parse_range]
                }
                while 1 {
                    set name [expect id]
                    if {[dict exists $widths $name] && [dict get $widths $name] ne $range} {
                        fail "net '$name' declared with two widths at line $line"
                    }
                    dict set widths $name $range
                    if {$direction ne "wire"} {
                        dict set directions $name $direction
                    }
                    if {[at ,]} {
                        take
                        continue
                    }
                    break
                }
                expect sym ;
            }
            assign {
                take
                set left [parse_reference]
                expect sym =
                set right [parse_reference]
                expect sym ;
                if {[llength $left] != [llength $right]} {
                    fail "assign of unequal widths at line $line"
                }
                foreach a $left b $right {
                    join_bits $a $b
                }
            }
            default {
                set cell [expect id]
                set instance [expect id]
                expect sym (
                set pins [dict create]
                if {![at )]} {
                    while 1 {
                        expect sym .
                        set pin [expect id]
                        expect sym (
                        if {[at )]} {
                            fail "open pin $pin of $instance ($cell) at line $line"
                        }
                        set bits [parse_reference]
                        if {[llength $bits] != 1} {
                            fail "pin $pin of $instance ($cell) has [llength $bits] bits at line $line"
                        }
                        expect sym )
                        if {[dict exists $pins $pin]} {
                            fail "pin $pin of $instance connected twice at line $line"
                        }
                        dict set pins $pin [lindex $bits 0]
                        if {[at ,]} {
                            take
                            continue
                        }
                        break
                    }
                }
                expect sym )
                expect sym ;
                lappend instances [list $cell $instance $pins $line]
            }
        }
    }
}

# SPICE names
# ngspice folds case, so names are compared in lower case.
proc legal_name {name} {
    if {[regexp {^(.*)\[([0-9]+)\]$} $name -> base index]} {
        set name "$base$index"
    }
    regsub -all {[^A-Za-z0-9_]} $name _ name
    if {[regexp {^[0-9]} $name]} {
        set name "n$name"
    }
    return $name
}

proc bit_name {bit} {
    global busBase
    lassign $bit name index
    if {$index eq ""} {
        return [legal_name $name]
    }
    set base 0
    if {[dict exists $busBase $name]} {
        set base [dict get $busBase $name]
    }
    return "[legal_name $name][expr {$index + $base}]"
}

# command line
set cellsPath ""
set outputPath ""
set topName ""
set subcktName ""
set openPins {}
set busBase [dict create]
set inputPath ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set argument [lindex $argv $i]
    switch -- $argument {
        -cells - -o - -top - -name - -open - -bus-base {
            incr i
            if {$i >= [llength $argv]} {
                fail "$argument needs a value"
            }
            set value [lindex $argv $i]
            switch -- $argument {
                -cells {set cellsPath $value}
                -o {set outputPath $value}
                -top {set topName $value}
                -name {set subcktName $value}
                -open {lappend openPins $value}
                -bus-base {
                    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(-?[0-9]+)$} $value -> bus base]} {
                        fail "-bus-base wants BUS=N, not '$value'"
                    }
                    dict set busBase $bus $base
                }
            }
        }
        default {
            if {$inputPath ne "" || [string match -* $argument]} {
                fail "unexpected argument '$argument'"
            }
            set inputPath $argument
        }
    }
}
if {$cellsPath eq "" || $outputPath eq "" || $inputPath eq ""} {
    fail "usage: verilog_to_spice.tcl -cells CELLS.spice -o OUT.spice \[-top NAME\] \[-name SUBCKT\] \[-open PIN\]... \[-bus-base BUS=N\]... NETLIST.v"
}

set cells [read_cells $cellsPath]
if {[catch {open $inputPath r} channel]} {
    fail "cannot read netlist $inputPath"
}
set text [read $channel]
close $channel

# parse
set tokens [tokenize $text]
set cursor 0
set found 0
while {[lindex [peek] 0] ne "eof"} {
    lassign [peek] kind text line
    if {$kind ne "id" || $text ne "module"} {
        fail "unparsed netlist statement at line $line: '$text'"
    }
    take
    set widths [dict create]
    set directions [dict create]
    set ports {}
    set instances {}
    set parent [dict create]
    set name [parse_module]
    if {$topName eq "" && $found} {
        fail "more than one module in $inputPath, name the top with -top"
    }
    if {$topName eq "" || $name eq $topName} {
        incr found
        set top [list $name $widths $directions $ports $instances $parent]
    }
}
if {!$found} {
    fail "module '$topName' not found in $inputPath"
}
lassign $top topName widths directions ports instances parent

# ports and supplies
set portBits {}
foreach port $ports {
    if {![dict exists $directions $port]} {
        fail "port '$port' has no direction"
    }
    set bits [net_bits $port]
    if {[llength [lindex $bits 0]] == 2} {
        set bits [lsort -integer -index 1 $bits]
    }
    lappend portBits {*}$bits
}
set classNames [dict create]
set usedNames [dict create vdd supply vss supply]
set portNames {}
foreach bit $portBits {
    set class [find $bit]
    set name [bit_name $bit]
    if {[dict exists $classNames $class]} {
        fail "ports [dict get $classNames $class] and $name are joined, which needs a device between them"
    }
    if {[dict exists $usedNames [string tolower $name]]} {
        fail "port bit $bit maps to '$name', which is taken"
    }
    dict set classNames $class $name
    dict set usedNames [string tolower $name] $bit
    lappend portNames $name
}

proc node {bit} {
    global classNames usedNames
    set class [find $bit]
    if {[dict exists $classNames $class]} {
        return [dict get $classNames $class]
    }
    set name [bit_name $class]
    if {[dict exists $usedNames [string tolower $name]]} {
        fail "net $class maps to '$name', which is taken by [dict get $usedNames [string tolower $name]]"
    }
    dict set classNames $class $name
    dict set usedNames [string tolower $name] $class
    return $name
}

# instances
set lines {}
set instanceNames [dict create]
foreach entry $instances {
    lassign $entry cell instance pins line
    if {![dict exists $cells $cell]} {
        fail "cell $cell of $instance (line $line) is not in $cellsPath"
    }
    set cellPins [dict get $cells $cell]
    foreach pin [dict keys $pins] {
        if {$pin ni $cellPins || $pin in {VDD VSS}} {
            fail "pin $pin of $instance ($cell, line $line) is not a pin of $cell"
        }
    }
    set nodes {}
    foreach pin $cellPins {
        if {[dict exists $pins $pin]} {
            lappend nodes [node [dict get $pins $pin]]
        } elseif {$pin eq "VDD"} {
            lappend nodes vdd
        } elseif {$pin eq "VSS"} {
            lappend nodes vss
        } elseif {$pin in $openPins} {
            # The clock tree's dummy loads leave their outputs open.
            lappend nodes [node [list "open_${instance}_$pin"]]
        } else {
            fail "pin $pin of $instance ($cell, line $line) is not connected"
        }
    }
    set spiceName "X[legal_name $instance]"
    if {[dict exists $instanceNames [string tolower $spiceName]]} {
        fail "instance $instance maps to $spiceName, which is taken"
    }
    dict set instanceNames [string tolower $spiceName] 1
    lappend lines "$spiceName [join $nodes] $cell"
}

# output
if {[catch {open $outputPath w} channel]} {
    fail "cannot write $outputPath"
}
puts $channel "* generated by scripts/verilog_to_spice.tcl from [file tail $inputPath], do not edit"
puts $channel ""
if {$subcktName eq ""} {
    set subcktName $topName
}
puts $channel ".subckt $subcktName [join $portNames] vdd vss"
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends $subcktName"
close $channel
