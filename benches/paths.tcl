# ==============================================================================
# paths.tcl -- detector path offset against the DTC's range
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib mdll.tcl]
source [file join $here lib paths.tcl]

# Both ratios share one netlist and one seed, so one pair of probes serves
# them.  KLU and the skipped plain Newton start give the same edges at less
# CPU time, and after the free rings every pass starts Newton from their
# operating point.  Every run stops soon after the last edge read from it,
# the balance is searched in steps from its estimate, and a band end's
# frequency is counted over three cycles.
set paths::options        "method=trap klu noopiter"
set paths::shared_probes  1
set paths::nodesets       1
set paths::balance_search step
set paths::counted_cycles 3
set paths::run_to_edges   1
set paths::restart        1

set started [clock milliseconds]
set results [paths::measure [spice::dir] {8 16}]

# ------------------------------------------------------------------ figures
set margins {}
foreach result $results {
    set ratio [dict get $result ratio]
    set offsets [dict get $result offsets]
    set delays [dict get $result delays]
    spice::figure band_$ratio [dict get $result band] %d
    spice::figure fine_$ratio [dict get $result fine] %d
    spice::figure follow_slope_$ratio [dict get $result follow] %.3f
    foreach name {ring_delay late_delay injected_delay edge_delay balance} {
        spice::figure ${name}_ps_$ratio [expr {[dict get $result $name] * 1e12}] %.1f
    }
    foreach code [dict keys $delays] {
        spice::figure dtc_delay_ps_${ratio}_$code [expr {[dict get $delays $code] * 1e12}] %.1f
    }
    spice::figure offset_untrimmed_ps_$ratio [expr {[dict get $offsets 64] * 1e12}] %.1f
    spice::figure offset_code0_ps_$ratio [expr {[dict get $offsets 0] * 1e12}] %.1f
    spice::figure offset_code127_ps_$ratio [expr {[dict get $offsets 127] * 1e12}] %.1f
    spice::figure trim_code_$ratio [dict get $result trim] %d
    set margin [expr {min([dict get $offsets 0], -[dict get $offsets 127])}]
    spice::figure trim_margin_ps_$ratio [expr {$margin * 1e12}] %.1f
    lappend margins $margin
    if {$ratio == 16} {
        set range [expr {[dict get $delays 127] - [dict get $delays 0]}]
        spice::figure dtc_range_ps [expr {$range * 1e12}] %.1f
        spice::figure dtc_lsb_ps [expr {$range / 127 * 1e12}] %.2f
    }
}
spice::figure trim_margin_ps [expr {[tcl::mathfunc::min {*}$margins] * 1e12}] %.1f
spice::figure runs_redone $paths::reruns %d
spice::cost
