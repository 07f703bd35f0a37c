# ==============================================================================
# model.tcl -- jitter budget, cold start and relock at one corner
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib mdll.tcl]
source [file join $here lib paths.tcl]
source [file join $here lib jitter.tcl]
source [file join $here lib coldstart.tcl]

set started [clock milliseconds]
set folder  [spice::dir]
set vdd     [spice::vdd]
set root    [file normalize [file join $here ..]]
jitter::probe_cells $folder

proc elapsed {} {
    return [format %.1f [expr {([clock milliseconds] - $::started) / 1000.0}]]
}

# ------------------------------------------------------------------ code and window pass
# The code search at N = 8 and 16 on the DCO with its loads also feeds the
# model's band law.  The free pass of the jitter ratio's code gives that
# ratio's transistor frequency.
set ring     [coldstart::transistor_ring [file join $folder ring] $jitter::ratio]
set prepared [jitter::prepare $folder [dict get $ring codes $jitter::ratio] [dict get $ring session]]
dict set ring measured $jitter::ratio [coldstart::rate [dict get $prepared free]]
set code     [list [dict get $prepared band] [dict get $prepared fine]]
set period   [dict get $prepared period]
set window   [dict get $prepared window]
puts stderr "code $code, period [format %.2f [expr {$period * 1e12}]] ps ([elapsed] s)"

# ------------------------------------------------------------------ model of the loop
# Transistor frequencies and the delays of the divider, latch, DTC and
# detector fit the model at this corner.
set delays [coldstart::delays [file join $folder blocks] [lindex $coldstart::ratios end]]
set osdi [coldstart::ring_model $folder]
set library [coldstart::logic $folder]
set fit [coldstart::fit [file join $folder fit] $osdi $ring]
set tap [coldstart::tap $window]
set injected [coldstart::injected $window]
set paths [coldstart::fit_paths [file join $folder fit] $osdi [coldstart::parameters $ring $fit] {*}$code \
    $period $tap $injected]
set parameters [dict get $paths parameters]
set transistor_timeout [coldstart::timeout_delay [dict get $prepared timeout] [dict get $prepared f_fall]]
set timeout [coldstart::fit_timeout [file join $folder fit] $osdi $parameters {*}$code $period $transistor_timeout]
set parameters [dict get $timeout parameters]
set checks [lmap ratio $coldstart::ratios {dict get $ring codes $ratio}]
set model_rates [coldstart::model_rates [file join $folder fit] $osdi $parameters $checks]
puts stderr "model fitted: $parameters ([elapsed] s)"

# ------------------------------------------------------------------ ISF, port steps and cold starts
# The cold starts are the longest runs and go first.  Port steps are a
# frequency measurement, take the coarser step and keep the search's
# period.  The free run and the kick runs take the ring alone, and the DTC
# and detector nodes, which stand still, take their levels from the free
# pass of the whole deck, whose initial solution gives every run its
# nodesets.  The kicks follow the free run, which measures the period that
# places them at the jitter step, because the search's 40 steps a cycle
# read it 0.26% long (tt).
set sources {refsource selsource selbsource divsource}
set point   [dict get $prepared point]
set decks {}
foreach ratio [lreverse $coldstart::ratios] {
    lappend decks [list [file join $folder start] start_$ratio \
        [coldstart::deck start_$ratio $ratio $osdi $library $parameters $delays]]
}
set moving {}
foreach node $jitter::held {
    if {$node ni $jitter::idle} { lappend moving $node }
}
set runs [list [list free $period [expr {[jitter::kick_stop $period] + $period}] {} {} [concat $moving $sources]]]
foreach {name plateaus} $jitter::step_runs {
    lappend runs [list $name $period [jitter::step_stop $plateaus $period] $jitter::frequency_steps \
        [jitter::step_stimulus $plateaus $period] [concat CK [dict keys $jitter::ports]]]
}
lappend decks [jitter::ring_deck $folder free_steps $code $runs $point]

# At tt the cold start also runs at every ratio between the two ends, up to
# its first lock, because the model's band law, paths and trim must hold
# there too.  At the other corners these seven runs would add about two
# thirds to the bench.
set between {}
if {[spice::corner] eq "tt"} { set between $coldstart::between_ratios }
foreach ratio $between {
    lappend decks [list [file join $folder start] start_$ratio \
        [coldstart::deck start_$ratio $ratio $osdi $library $parameters $delays 0]]
}
set logs [coldstart::batch $decks]
set between_logs [dict create]
foreach ratio $between log [lrange $logs end-[expr {[llength $between] - 1}] end] {
    dict set between_logs $ratio $log
}
set start_logs [dict create]
foreach ratio [lreverse $coldstart::ratios] log [lrange $logs 0 [llength $coldstart::ratios]-1] {
    dict set start_logs $ratio $log
}
set free        [measure::wave [file join $folder free.txt]]
set ring_period [jitter::period $free]
puts stderr "cold starts and port steps done, ring period [format %.2f [expr {$ring_period * 1e12}]] ps ([elapsed] s)"

# The row holds at N f_ref.  A ring that cannot reach it still gets its
# budget by source, but no rj_ps.
set target  [expr {$jitter::ratio / $jitter::reference_period}]
set reached [expr {abs(1.0 / ($ring_period * $target) - 1) <= $jitter::reach}]
if {!$reached} {
    puts stderr [format "the ring runs at %.2f MHz at code %s, not %.2f MHz: no rj_ps" \
        [expr {1e-6 / $ring_period}] $code [expr {$target * 1e-6}]]
}

set kick_times [jitter::kick_times $ring_period]
set runs [lmap node $jitter::ring_nodes {
    list kick_$node $ring_period [jitter::kick_stop $ring_period] {} [jitter::kick_stimulus $node $kick_times] $jitter::ring_nodes
}]
set kick_decks [list [jitter::ring_deck $folder kicks $code $runs $point]]

# ------------------------------------------------------------------ noise analyses
# Ring phases are taken over one cycle after the lead cycles, from the
# free run's CK rise.
set still [jitter::still [dict get $prepared free]]
set rises [jitter::crossings $free CK rise]
set origin [paths::first_after $rises [expr {$jitter::kick_lead * $ring_period}]]
set ring_analyses {}
set phases {}
for {set index 0} {$index < $jitter::noise_phases} {incr index} {
    set phase [expr {double($index) / $jitter::noise_phases}]
    lappend phases $phase
    lassign [jitter::levels $free [expr {$origin + $phase * $ring_period}] $still] levels levels_sources
    foreach node $jitter::ring_nodes {
        lappend ring_analyses [list ring_${node}_$index $node $levels $levels_sources 0]
    }
}
lassign [jitter::levels $free $origin $still] levels levels_sources
set port_decks {}
foreach {node group} $jitter::ports {
    lappend port_decks [jitter::noise_deck $folder noise_$node $code \
        [list [list port_$node $node $levels $levels_sources 0]] $node $point]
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

# kicks and noise
set logs [spice::batch [concat $kick_decks [list \
    [jitter::noise_deck $folder noise_ring $code [concat $edge_analyses $ring_analyses] {} $point]] $port_decks]]
set logs [lrange $logs [llength $kick_decks] end]
# A failed analysis inside a control block leaves the run's exit status alone.
foreach log $logs {
    if {[regexp {Error:[^\n]*} $log message]} { error "noise deck: $message" }
}
set values [spice::values [lindex $logs 0]]
set isf [dict create]
foreach node $jitter::ring_nodes {
    dict set isf $node [jitter::isf $free [measure::wave [file join $folder kick_$node.txt]] $kick_times $ring_period]
}
set ports [dict create]
foreach {name plateaus} $jitter::step_runs {
    set ports [dict merge $ports [jitter::port_sensitivity [measure::wave [file join $folder $name.txt]] $plateaus $period]]
}
foreach {node group} $jitter::ports {
    if {![dict exists $ports $node]} { error "no port step into $node" }
}
puts stderr "noise done ([elapsed] s)"

# ------------------------------------------------------------------ budget input
set parts {}
lappend parts "\"corner\": \"[spice::corner]\""
lappend parts "\"ratio\": $jitter::ratio"
lappend parts "\"ring_period\": [format %.6e $ring_period]"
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
    if {[regexp {^\s*(rj\w*)\s*=\s*(\S+)} $line -> name value] && ($reached || $name ne "rj_ps")} {
        spice::figure $name [spice::value $figures $name] %.3f
    }
}
spice::figure band [dict get $prepared band] %d
spice::figure fine [dict get $prepared fine] %d
spice::figure ring_mhz [expr {1e-6 / $ring_period}] %.2f
foreach {node group} $jitter::ports {
    spice::figure sensitivity_[string tolower $node]_pct_per_mv [expr {[dict get $ports $node] * 0.1}] %.4f
}

# ------------------------------------------------------------------ model figures
foreach ratio $coldstart::ratios rate $model_rates {
    set measured [dict get $ring measured $ratio]
    lassign [dict get $ring codes $ratio] ring_band ring_fine
    spice::figure model_band_$ratio $ring_band %d
    spice::figure model_fine_$ratio $ring_fine %d
    spice::figure model_ring_mhz_$ratio [expr {$rate / 1e6}] %.2f
    spice::figure transistor_ring_mhz_$ratio [expr {$measured / 1e6}] %.2f
    spice::figure model_ring_error_pct_$ratio [expr {100 * ($rate / $measured - 1)}] %.2f
}
spice::figure model_fit $fit %.4f
spice::figure transistor_tap_delay_ps [expr {$tap * 1e12}] %.1f
spice::figure model_tap_delay_ps [expr {[dict get $paths tap] * 1e12}] %.1f
spice::figure transistor_ref_delay_ps [expr {$injected * 1e12}] %.1f
spice::figure model_ref_delay_ps [expr {[dict get $paths ref_delay] * 1e12}] %.1f
spice::figure transistor_timeout_ps [expr {$transistor_timeout * 1e12}] %.1f
spice::figure model_timeout_ps [expr {[dict get $timeout timeout] * 1e12}] %.1f
lassign [dict get $delays dtc] dtc_zero dtc_lsb
spice::figure model_dtc_lsb_ps [expr {$dtc_lsb * 1e12}] %.2f
foreach name {detector select close mark ckdiv} {
    spice::figure model_${name}_delay_ps [expr {[dict get $delays $name] * 1e12}] %.1f
}

# Lock from the reset's release, relock from the reference's first edge
# after the stop, half a period after its release.  A run that gave no
# lock prints no figure for it.
proc lock_figure {ratio values} {
    if {![dict exists $values lock_at]} {
        puts stderr "no lock within [expr {$coldstart::lock_limit * 1e6}] us at N = $ratio"
        return {}
    }
    set lock [expr {[dict get $values lock_at] - $coldstart::release}]
    spice::figure lock_us_$ratio [expr {$lock * 1e6}] %.2f
    return $lock
}
set locks {}
set relocks {}
set states {1 band 2 freq 3 acquire 4 trim 5 inject 7 error}
foreach ratio $coldstart::ratios {
    set values [coldstart::results [dict get $start_logs $ratio]]
    spice::figure model_steps_$ratio [spice::value $values tran_steps] %.0f
    spice::figure model_cpu_s_$ratio [spice::cpu [file join $folder start] start_$ratio] %.1f
    foreach vector {trim fine band} {
        spice::figure model_${vector}_end_$ratio [spice::value $values ${vector}_end] %d
    }
    foreach {state label} $states {
        if {[dict exists $values state${state}_at]} {
            spice::figure state_${label}_us_$ratio [expr {([dict get $values state${state}_at] - $coldstart::release) * 1e6}] %.2f
        }
    }
    set lock [lock_figure $ratio $values]
    if {$lock eq {}} continue
    lappend locks $lock
    if {![dict exists $values back_at] || ![dict exists $values relock_at]} {
        puts stderr "no relock within [expr {$coldstart::relock_limit * 1e6}] us at N = $ratio"
        continue
    }
    set back [expr {[dict get $values back_at] + $coldstart::reference_period / 2}]
    set relock [expr {[dict get $values relock_at] - $back}]
    lappend relocks $relock
    spice::figure relock_us_$ratio [expr {$relock * 1e6}] %.2f
}
if {[llength $locks] == [llength $coldstart::ratios]} {
    spice::figure lock_us [expr {[tcl::mathfunc::max {*}$locks] * 1e6}] %.2f
}
if {[llength $relocks] == [llength $coldstart::ratios]} {
    spice::figure relock_us [expr {[tcl::mathfunc::max {*}$relocks] * 1e6}] %.2f
}

# The ratios between the ends, with the ends' own locks.
set ratio_locks $locks
dict for {ratio log} $between_logs {
    set values [coldstart::results $log]
    spice::figure model_trim_end_$ratio [spice::value $values trim_end] %d
    if {[dict exists $values state7_at]} {
        spice::figure state_error_us_$ratio [expr {([dict get $values state7_at] - $coldstart::release) * 1e6}] %.2f
    }
    set lock [lock_figure $ratio $values]
    if {$lock ne {}} { lappend ratio_locks $lock }
}
if {[dict size $between_logs] > 0} {
    spice::figure locked_ratios [llength $ratio_locks] %d
    if {[llength $ratio_locks] == [llength $coldstart::ratios] + [dict size $between_logs]} {
        spice::figure lock_us_every_ratio [expr {[tcl::mathfunc::max {*}$ratio_locks] * 1e6}] %.2f
    }
}
spice::cost
