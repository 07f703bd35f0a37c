# ==============================================================================
# model.tcl -- random-jitter estimate from the blocks at one corner
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib mdll.tcl]
source [file join $here lib paths.tcl]
source [file join $here lib jitter.tcl]

set started [clock milliseconds]
set folder  [spice::dir]
set vdd     [spice::vdd]
set root    [file normalize [file join $here ..]]
jitter::probe_cells $folder

proc elapsed {} {
    return [format %.1f [expr {([clock milliseconds] - $::started) / 1000.0}]]
}

# ------------------------------------------------------------------ code and window pass
set prepared [jitter::prepare $folder]
set code     [list [dict get $prepared band] [dict get $prepared fine]]
set period   [dict get $prepared period]
set window   [dict get $prepared window]
puts stderr "code $code, period [format %.2f [expr {$period * 1e12}]] ps ([elapsed] s)"

# ------------------------------------------------------------------ ISF
# Four runs of equal length, two rounds of the two jobs.
set kick_times [jitter::kick_times $period]
set stop       [jitter::kick_stop $period]
set sources    {refsource selsource selbsource divsource}
set decks [list [jitter::run_deck $folder free $code $period $stop "" [concat $jitter::held $sources]]]
foreach node $jitter::ring_nodes {
    lappend decks [jitter::run_deck $folder kick_$node $code $period $stop \
        [jitter::kick_source $node $kick_times] {CK}]
}
spice::batch $decks
puts stderr "kicks done ([elapsed] s)"

set free [measure::wave [file join $folder free.txt]]
set isf [dict create]
foreach node $jitter::ring_nodes {
    dict set isf $node [jitter::isf $free [measure::wave [file join $folder kick_$node.txt]] $kick_times $period]
}

# ------------------------------------------------------------------ noise analyses
# Ring phases are taken over one cycle after the settling cycles, from the
# free run's CK rise.
set rises [jitter::crossings $free CK rise]
set origin [paths::first_after $rises [expr {$jitter::settle * $period}]]
set ring_analyses {}
set phases {}
for {set index 0} {$index < $jitter::noise_phases} {incr index} {
    set phase [expr {double($index) / $jitter::noise_phases}]
    lappend phases $phase
    lassign [jitter::levels $free [expr {$origin + $phase * $period}]] levels levels_sources
    foreach node $jitter::ring_nodes {
        lappend ring_analyses [list ring_${node}_$index $node $levels $levels_sources 0]
    }
}
lassign [jitter::levels $free $origin] levels levels_sources
set port_decks {}
foreach {node group} $jitter::ports {
    lappend port_decks [jitter::noise_deck $folder noise_$node $code \
        [list [list port_$node $node $levels $levels_sources 0]] $node]
}

# Timed edges of the window pass, from the reference's rise on.
set reference [lindex [jitter::crossings $window REF rise] 0]
set edge_analyses {}
set slopes [dict create]
set times [dict get $window time]
set delta 2e-12
foreach {node direction group} $jitter::edges {
    set crossing [paths::first_after [jitter::crossings $window $node $direction] [expr {$reference - 0.3 * $period}]]
    set values [dict get $window v([string tolower $node])]
    set slope [expr {abs([jitter::sample $times $values [expr {$crossing + $delta}]]
        - [jitter::sample $times $values [expr {$crossing - $delta}]]) / (2 * $delta)}]
    dict set slopes $node $slope
    lassign [jitter::levels $window $crossing] levels levels_sources
    dict set levels $node [format %.6f [expr {$vdd / 2}]]
    lappend edge_analyses [list edge_$node $node $levels $levels_sources 1]
}

# Port steps are a frequency measurement and take the coarser step.  They
# start first and take one job while the noise decks share the other.
set steps_deck [jitter::run_deck $folder steps $code $period [jitter::step_stop $period] \
    [jitter::step_source $period] {CK IB VN VP} $jitter::frequency_steps]
set half [expr {[llength $ring_analyses] / 2}]
set logs [spice::batch [concat [list $steps_deck \
    [jitter::noise_deck $folder noise_rest $code [concat [lrange $ring_analyses $half end] $edge_analyses]] \
    [jitter::noise_deck $folder noise_ring $code [lrange $ring_analyses 0 [expr {$half - 1}]]]] $port_decks]]
# A failed analysis inside a control block leaves the run's exit status alone.
foreach log $logs {
    if {[regexp {Error:[^\n]*} $log message]} { error "noise deck: $message" }
}
set values [spice::values [lindex $logs 1]]
set ports [jitter::port_sensitivity [measure::wave [file join $folder steps.txt]] $period]
puts stderr "noise and port steps done ([elapsed] s)"

# ------------------------------------------------------------------ budget input
set parts {}
lappend parts "\"corner\": \"[spice::corner]\""
lappend parts "\"ratio\": $jitter::ratio"
lappend parts "\"ring_period\": [format %.6e $period]"
lappend parts "\"reference_period\": [format %.6e $jitter::reference_period]"
lappend parts "\"band\": [jitter::json_list $jitter::band]"
lappend parts "\"loop_gain\": $jitter::loop_gain"

set nodes {}
foreach node $jitter::ring_nodes {
    set pairs [dict get $isf $node]
    set spectra {}
    for {set index 0} {$index < $jitter::noise_phases} {incr index} {
        lappend spectra "{[jitter::json_spectrum [jitter::spectrum [file join $folder ring_${node}_$index.txt]]]}"
    }
    lappend nodes "\"$node\": {\"isf_phase\": [jitter::json_list [lmap pair $pairs {lindex $pair 0}]],\
        \"isf\": [jitter::json_list [lmap pair $pairs {lindex $pair 1}]],\
        \"noise_phase\": [jitter::json_list $phases], \"noise\": \[[join $spectra ", "]\]}"
}
lappend parts "\"ring\": {[join $nodes ", "]}"

set entries {}
foreach {node group} $jitter::ports {
    lappend entries "\"$node\": {\"group\": \"$group\", \"sensitivity\": [format %.6e [dict get $ports $node]],\
        [jitter::json_spectrum [jitter::spectrum [file join $folder port_$node.txt]]]}"
}
lappend parts "\"ports\": {[join $entries ", "]}"

set entries {}
foreach {node direction group} $jitter::edges {
    set current [expr {abs([spice::value $values hold_edge_$node])}]
    set slope [dict get $slopes $node]
    lappend entries "\"$node\": {\"group\": \"$group\", \"current\": [format %.6e $current],\
        \"window\": [format %.6e [expr {$vdd / 2 / $slope}]],\
        [jitter::json_spectrum [jitter::spectrum [file join $folder edge_$node.txt]]]}"
}
lappend parts "\"edges\": {[join $entries ", "]}"

set input [file join $folder budget.json]
set channel [open $input w]
puts $channel "{[join $parts ",\n "]}"
close $channel

# ------------------------------------------------------------------ figures
if {[catch {exec python3 [file join $root model budget.py] $input} output]} {
    error "budget failed: $output"
}
set figures [spice::values $output]
if {![dict exists $figures rj_ps]} { error "the budget printed no rj_ps" }
foreach line [split $output \n] {
    if {[regexp {^\s*(rj\w*)\s*=\s*(\S+)} $line -> name value]} {
        spice::figure $name [spice::value $figures $name] %.3f
    }
}
spice::figure band [dict get $prepared band] %d
spice::figure fine [dict get $prepared fine] %d
spice::figure ring_mhz [expr {1e-6 / $period}] %.2f
foreach {node group} $jitter::ports {
    spice::figure sensitivity_[string tolower $node]_pct_per_mv [expr {[dict get $ports $node] * 0.1}] %.4f
}
spice::figure run_minutes [expr {([clock milliseconds] - $started) / 60000.0}] %.2f
