# ==============================================================================
# glitch.tcl -- steady, enable and held-reference pulses and edge counts
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib window.tcl]

set corner  [spice::corner]
set vdd     [spice::vdd]
set folder  [spice::dir]
set started [clock milliseconds]

# ------------------------------------------------------------------ conditions
set held_windows      2

# ------------------------------------------------------------------ codes and alignment
set codes  [tuned_codes {tuned fast}]
set aligns [aligned_codes $codes {tuned fast}]

# ------------------------------------------------------------------ case decks
set phases {}
for {set k 0} {$k < 8} {incr k} { lappend phases [expr {($k + 0.5) / 8}] }
set half [expr {$reference_period / 2}]

foreach ratio $ratios {
    # Steady injection with one period of injection off as the free copy,
    # then the reference held high from a phase in its high half, which gives
    # the same waveform for the phases 0.5/8 to 3.5/8.
    set windows {{capture 0} {steady 0} {steady 0} {copy 0} {relock 0} {steady 0}}
    set inject [list 1 [list 2 $half 0] [list 3 $half 1]]
    add_deck steady_$ratio steady $ratio tuned $windows $inject [list [lindex $phases 0] $held_windows]

    # Injection disabled at each phase and enabled at the same phase one
    # period later, the ring running 0.5% fast.  The capture window comes
    # before the first phase and one injected window after the last, and the
    # deck ends with the reference held low from a phase in its low half.
    set windows {{capture 0}}
    set inject 1
    foreach phase $phases {
        set on [llength $windows]
        lappend windows {on 0} {off 0}
        lappend inject [list $on [expr {$phase * $reference_period}] 0]
        lappend inject [list [expr {$on + 1}] [expr {$phase * $reference_period}] 1]
    }
    lappend windows {relock 0}
    add_deck enable_$ratio enable $ratio fast $windows $inject [list [lindex $phases end] $held_windows]
}
set results [run_cases]

# ------------------------------------------------------------------ results
lassign [pulse_summary $results {steady enable held}] shortest count_errors

set natural_edge [dict create]
foreach result $results {
    if {[dict get $result group] ne "steady"} continue
    set ratio [dict get $result ratio]
    set rises [dict get $result rises]
    set windows [dict get $result windows]
    set copy_edge [dict get [lindex $windows [lsearch -index 1 [lmap window $windows {list 0 [dict get $window kind]}] copy]] edge]
    set natural [lsort -real [dict get $result natural]]
    dict set natural_edge $ratio [lindex $natural [expr {[llength $natural] / 2}]]
    set free_count [expr {[lindex $rises $copy_edge] - [lindex $rises $copy_edge-$ratio]}]
    spice::figure tune_error_ps_$ratio [expr {($free_count - $reference_period) * 1e12}] %.1f
    spice::figure natural_edge_ps_$ratio [expr {[dict get $natural_edge $ratio] * 1e12}] %.0f
}

r1_figures $results

# Marked edges with the reference held high (ADMIT sets them) and low (the
# time-out does), as F's fall to CK's rise
foreach result $results {
    if {[dict get $result held] == 0 || [llength [dict get $result held_edges]] == 0} continue
    set level [expr {[dict get $result group] eq "steady" ? "high" : "low"}]
    set ratio [dict get $result ratio]
    spice::figure held_${level}_edge_ps_$ratio [expr {[largest [dict get $result held_edges]] * 1e12}] %.0f
    spice::figure held_${level}_pct_$ratio [expr {100 * ([largest [dict get $result held_edges]] - [dict get $natural_edge $ratio]) * $ratio / $reference_period}] %.2f
}

margin_figures $results

# ------------------------------------------------------------------ figures
foreach case {steady enable held} {
    spice::figure ${case}_min_pulse_pct [dict get $shortest $case] %.2f
}
spice::figure min_pulse_pct [tcl::mathfunc::min {*}[dict values $shortest]] %.2f
spice::figure count_errors $count_errors %d
spice::cost
