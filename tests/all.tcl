# Runs every tests/*.test, each in its own tclsh

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -file *.test {*}$argv

# Known misses

set listed {}
set channel [open [file join $here known_misses.txt]]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {
        lappend listed [lindex $line 0]
    }
}
close $channel

# Output tee

# tcltest swallows each child's summary line, so we copy everything it
# prints and read the failed test names from that copy.
namespace eval ::tee {
    variable text ""
    namespace export *
    namespace ensemble create
    proc initialize {channel mode} {
        return {initialize finalize watch write}
    }
    proc finalize {channel} {}
    proc watch {channel events} {}
    proc write {channel data} {
        variable text
        set data [encoding convertfrom utf-8 $data]
        append text $data
        puts -nonewline stdout $data
        flush stdout
        return [string length [encoding convertto utf-8 $data]]
    }
}
set output [chan create write ::tee]
chan configure $output -encoding utf-8 -translation lf -buffering line
set ::tcltest::outputChannel $output

# A file that stops before cleanupTests reports no totals and would vanish
# from the count, so we note which files did report.
set current ""
set reported {}
proc ::noted {args} {
    lappend ::reported $::current
}
trace add variable ::tcltest::numTests(Total) write ::noted
set files [lsort [lmap file [glob -nocomplain -directory $here *.test] {file tail $file}]]
trace add variable ::tee::text write {apply {args {
    set line [lindex [split [string trimright $::tee::text \n] \n] end]
    if {$line in $::files} {
        set ::current $line
    }
}}}

tcltest::runAllTests
flush $output

# Tally

set failed {}
set broken {}
set total 0
set passed 0
set failures 0
foreach line [split $::tee::text \n] {
    if {[regexp {^==== (\S+)(?: .*)? FAILED$} $line -> name] && $name ni $failed} {
        lappend failed $name
    }
    if {[regexp {^[^:\t]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t\d+\tFailed\t(\d+)} $line \
            -> total passed failures]} {
        continue
    }
    if {[regexp {^  (\S+\.test)$} $line -> name] && $name ni $broken} {
        lappend broken $name
    }
}
foreach file $files {
    if {$file ni $reported && $file ni $broken} {
        lappend broken $file
    }
}

set misses {}
set unexpected {}
foreach name $failed {
    if {$name in $listed} {
        lappend misses $name
    } else {
        lappend unexpected $name
    }
}
foreach name $listed {
    if {$name ni $failed} {
        puts "listed miss now passes: $name"
    }
}
if {[llength $misses]} {
    puts "listed misses: [join $misses { }]"
}
if {[llength $unexpected]} {
    puts "failed, not listed: [join $unexpected { }]"
}
foreach file $broken {
    puts "test file did not run to its end: $file"
}
set failures [expr {max($failures, [llength $failed]) + [llength $broken]}]
puts "$passed passed, $failures failed"
exit [expr {[llength $unexpected] || [llength $broken] ? 1 : 0}]
