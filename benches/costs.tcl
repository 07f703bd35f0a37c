# ==============================================================================
# costs.tcl -- run and CPU minutes of every bench run
# ==============================================================================

# Reads the run_minutes and cpu_minutes that each bench prints last, from the
# command logs under a signoff output folder, and prints one line a bench
# and corner with the totals.  A run that printed neither (it failed or was
# cut) is listed as such and left out of the sums.

if {$argc < 1 || $argc > 3} {
    puts stderr "usage: tclsh benches/costs.tcl OUTPUT_FOLDER \[BUDGET_CORE_MINUTES \[PENDING\]\]"
    exit 2
}
lassign $argv top budget pending
if {![file isdirectory $top]} {
    puts stderr "no folder $top"
    exit 2
}

proc logs {folder} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder -type f command.log]] { lappend found $path }
    foreach child [lsort [glob -nocomplain -directory $folder -type d *]] {
        lappend found {*}[logs $child]
    }
    return $found
}

proc figure {text name} {
    if {[regexp -line "^$name = (\[-+0-9.eE\]+)\\s*\$" $text -> value] && [string is double -strict $value]} {
        return $value
    }
    return {}
}

# ------------------------------------------------------------------ runs
set rows {}
foreach path [logs $top] {
    set parts [file split [string range [file dirname $path] [string length $top]+1 end]]
    if {[llength $parts] < 3} continue
    set check [lindex $parts end-2]
    set bench [lindex $parts end-1]
    set point [lindex $parts end]
    set fault [expr {[lindex $parts 0] eq "faults" ? [lindex $parts 1] : ""}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    lappend rows [list $fault $bench $point [figure $text run_minutes] [figure $text cpu_minutes]]
}
if {[llength $rows] == 0} {
    puts stderr "no bench run under $top"
    exit 1
}

# ------------------------------------------------------------------ table
puts [format "%-20s %-8s %-36s %9s %9s" run bench "corner or sample" "run min" "cpu min"]
set total 0.0
set totals [dict create]
set missing 0
foreach row [lsort -index 0 [lsort -index 1 [lsort -index 2 $rows]]] {
    lassign $row fault bench point wall cpu
    set label [expr {$fault eq "" ? "spec" : "fault $fault"}]
    if {$cpu eq {} || $wall eq {}} {
        puts [format "%-20s %-8s %-36s %9s %9s" $label $bench $point - "no figure"]
        incr missing
        continue
    }
    puts [format "%-20s %-8s %-36s %9.2f %9.2f" $label $bench $point $wall $cpu]
    if {![dict exists $totals "$label $bench"]} { dict set totals "$label $bench" 0.0 }
    dict set totals "$label $bench" [expr {[dict get $totals "$label $bench"] + $cpu}]
    set total [expr {$total + $cpu}]
}
puts ""
puts [format "%-66s %9s" "bench" "cpu min"]
dict for {key cpu} $totals {
    puts [format "%-66s %9.1f" $key $cpu]
}
puts [format "%-66s %9.1f" "all bench runs (core-minutes)" $total]
if {$missing > 0} { puts "$missing runs printed no cost figures (failed or cut), not counted" }

# ------------------------------------------------------------------ budget
# A total over the budget passes only while the open items list it under
# ci-time.
if {$budget eq {}} { exit 0 }
set listed 0
if {$pending ne {}} {
    set channel [open $pending]
    set listed [regexp -line {^ci-time\s} [read $channel]]
    close $channel
}
if {$total <= $budget} {
    puts [format "budget %s core-minutes: within" $budget]
    if {$listed} { puts "ci-time is still listed in $pending" }
    exit 0
}
if {$listed} {
    puts [format "budget %s core-minutes: OVER, listed under ci-time in %s" $budget $pending]
    exit 0
}
puts [format "budget %s core-minutes: OVER, and not listed in the open items" $budget]
exit 1
