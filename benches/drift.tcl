# ==============================================================================
# drift.tcl -- held DCO codes and DTC trim over temperature
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib mdll.tcl]
source [file join $here lib paths.tcl]

# KLU and the skipped plain Newton start give the same edges at less CPU
# time.  After the free rings every held-trim pass starts Newton from their
# operating point, every pass stops soon after the last edge read from it,
# and the balance is searched in steps from its estimate.
set paths::options        "method=trap klu noopiter"
set paths::nodesets       1
set paths::balance_search step
set paths::run_to_edges   1
set paths::restart        1

namespace eval drift {
    variable folder       [spice::dir]
    variable corner       [format %g [spice::env SIGNOFF_TEMP]]
    variable temperatures {-40 27 125}
    variable ratios       {8 9 10 11 12 13 14 15 16}
    variable reference    20e-9
    variable settle       2
    variable count        3
    variable steps        50
    variable temperature  $corner
    variable session      {}
    variable sessions     [dict create]
    variable keep_nodes   0
    variable measured     [dict create]
    variable probes       {}
    variable scale        [dict create $corner 1.0]
}

proc drift::label {temperature} {
    return [string map {- m} $temperature]
}

# ------------------------------------------------------------------ temperature
# The corner's header sets its own .temp.  A second one after it takes over,
# and every log is read back for the temperature that ran, so a run that
# kept the corner's own cannot pass as another.
rename paths::netlist paths::corner_netlist
proc paths::netlist {title {nodesets {}} {state {}}} {
    set text [paths::corner_netlist $title $nodesets $state]
    set marked [string map [list "\n.end\n" "\n.temp $drift::temperature\n.end\n"] $text]
    if {$marked eq $text} { error "the paths netlist has no .end line to set its temperature at" }
    return $marked
}

proc drift::check_temperatures {lines temperature count where} {
    set ran {}
    foreach line $lines {
        if {[regexp {Doing analysis at TEMP = ([-+0-9.eE]+)} $line -> value]} { lappend ran $value }
    }
    if {[llength $ran] != $count} {
        error "$where states [llength $ran] analysis temperatures for $count runs"
    }
    foreach value $ran want $temperature {
        if {$want eq {}} { set want [lindex $temperature 0] }
        if {abs($value - $want) > 0.01} { error "$where ran at $value C, not $want C" }
    }
}

# ------------------------------------------------------------------ ring runs
# The paths netlist without its DTCs and detector.  With CKDIV low the EDGE
# tap stays still, so they load nothing that moves, and leaving them out
# saves about a fifth of every run.  The session's temperature is set before each
# run with "option temp", which gives the same ring as a deck with that .temp.
proc drift::ring_netlist {{nodesets {}}} {
    set lines {}
    foreach line [split [paths::netlist "free ring" $nodesets] \n] {
        if {[regexp {^(Xdtc|Xmatch|Xbbpd|VD[0-9]|Crefd|Cedged|Cbb)\s} $line]} continue
        lappend lines $line
    }
    return [join $lines \n]
}

proc drift::commands {name temperature band fine period stop} {
    variable steps
    set vdd [spice::vdd]
    set commands [list "option temp=$temperature" "set wr_singlescale" "set wr_vecnames"]
    dict for {signal transitions} [paths::quiet] {
        set source [dict get {ref vreference sel vsel selb vselb ckdiv vckdiv} $signal]
        lappend commands "alter @$source\[pwl\] = \[ [paths::points $transitions] \]"
    }
    foreach node [concat [mdll::names B 5] [spice::fine_ports]] \
            level [concat [mdll::bits B $band 5] [spice::fine_nodes $fine]] {
        lappend commands "alter v$node dc = [expr {$level eq "vdd" ? $vdd : 0}]"
    }
    set step [expr {$period / $steps}]
    lappend commands [format "tran %.3e %.6e 0 %.3e" [expr {$step / 5}] $stop $step]
    lappend commands "wrdata $name.txt v(CK)"
    if {$drift::keep_nodes} { lappend commands "wrdata ${name}_nodes.txt all" }
    lappend commands "destroy all"
    return $commands
}

proc drift::name {temperature band fine} {
    return f_[drift::label $temperature]_b${band}_f$fine
}

# Frequency expected at a code: between the band's ends where they are
# known at this temperature or at the corner's, else from the probes'
# period line.  The scale is each temperature's period over the corner's.
proc drift::guess {temperature band fine} {
    variable measured
    variable probes
    variable scale
    variable corner
    foreach source [list $temperature $corner] {
        set bottom_key [list $source $band 0]
        set top_key    [list $source $band 1023]
        if {[dict exists $measured $bottom_key] && [dict exists $measured $top_key]} {
            set bottom [dict get $measured $bottom_key]
            set top    [dict get $measured $top_key]
            set ratio  [expr {[dict get $scale $source] / [dict get $scale $temperature]}]
            return [expr {$ratio * ($bottom + ($top - $bottom) * $fine / 1023.0)}]
        }
    }
    lassign $probes low high
    set period [expr {[dict get $scale $temperature] * ($low + ($high - $low) * $band / 31.0)}]
    return [expr {(0.92 + 0.16 * $fine / 1023.0) / $period}]
}

# Frequencies of {temperature band fine} codes, each run once.  The step is
# a fiftieth of the expected period, so a run is made again when the ring
# runs further from its guess than the tolerance, or ends before its last
# counted rise.
proc drift::frequencies {codes {guesses {}} {tolerance 0.08}} {
    variable folder
    variable measured
    variable settle
    variable count
    set todo [dict create]
    foreach code $codes guess $guesses {
        if {[dict exists $measured $code] || [dict exists $todo $code]} continue
        if {$guess eq {}} { set guess [drift::guess {*}$code] }
        dict set todo $code [list $guess 1.0]
    }

    for {set attempt 0} {[dict size $todo] > 0} {incr attempt} {
        if {$attempt == 3} { error "no steady ring frequency at [dict keys $todo]" }
        set groups [dict create]
        dict for {code plan} $todo { dict lappend groups [lindex $code 0] $code }
        dict for {temperature group} $groups {
            drift::batch $temperature $group $todo $tolerance
        }

        set again [dict create]
        dict for {code plan} $todo {
            lassign $plan guess length
            set wave [measure::wave [file join $folder ring [drift::name {*}$code].txt]]
            set rises [paths::rises $wave v(ck)]
            if {[llength $rises] <= $settle + $count} {
                if {[llength $rises] >= 4} {
                    set early [expr {([llength $rises] - 2) / ([lindex $rises end] - [lindex $rises 1])}]
                    dict set again $code [list [expr {0.95 * $early}] 1.0]
                } else {
                    dict set again $code [list $guess [expr {2 * $length}]]
                }
                continue
            }
            set frequency [expr {$count / ([lindex $rises [expr {$settle + $count}]] - [lindex $rises $settle])}]
            if {$tolerance > 0 && abs($frequency / $guess - 1) > $tolerance} {
                dict set again $code [list $frequency 1.0]
                continue
            }
            dict set measured $code $frequency
        }
        set todo $again
    }
    return [lmap code $codes {dict get $measured $code}]
}

# One temperature's runs.  Away from the corner the corner's nodesets miss,
# and each run falls back to gmin stepping.  So the first run at another
# temperature keeps its operating point, and a session of that temperature
# starts Newton from it for every later run there.
proc drift::batch {temperature codes todo tolerance} {
    variable folder
    variable session
    variable sessions
    variable corner
    variable settle
    variable count
    set own [dict exists $sessions $temperature]
    set seed [expr {!$own && $temperature != $corner}]
    set target $session
    if {$own} { set target [dict get $sessions $temperature] }
    set keep $drift::keep_nodes
    set commands {}
    foreach code $codes {
        lassign $code temperature band fine
        lassign [dict get $todo $code] guess length
        set period [expr {1.0 / $guess}]
        set stop [expr {$length * (1 + $tolerance) * ($settle + $count + 0.3) * $period}]
        set drift::keep_nodes [expr {$keep || ($seed && $code eq [lindex $codes 0])}]
        lappend commands {*}[drift::commands [drift::name {*}$code] $temperature $band $fine $period $stop]
    }
    set drift::keep_nodes $keep
    spice::send $target $commands
    drift::check_temperatures [spice::collect $target] [lmap code $codes {lindex $code 0}] [llength $codes] \
        "the ring session [dict get $target name]"
    if {$seed} {
        set nodes [file join $folder ring [drift::name {*}[lindex $codes 0]]_nodes.txt]
        dict set sessions $temperature [spice::open_session [file join $folder ring] ring_[drift::label $temperature] \
            [drift::ring_netlist [paths::operating_point $nodes]]]
    }
}

proc drift::ends {temperature bands} {
    set codes {}
    foreach band $bands { lappend codes [list $temperature $band 0] [list $temperature $band 1023] }
    set frequencies [drift::frequencies $codes]
    set result {}
    foreach band $bands {bottom top} $frequencies {
        if {$top <= $bottom} { error "band $band does not rise with the fine code at $temperature C" }
        lappend result [list $bottom $top]
    }
    return $result
}

proc drift::code {target ends} {
    lassign $ends bottom top
    return [expr {1023.0 * ($target - $bottom) / ($top - $bottom)}]
}

# ------------------------------------------------------------------ band choice
# The fine code of a target falls as the band rises, so the band that puts
# it nearest mid-range is one of the two neighbours between which it crosses
# 512, and only those bands' ends are needed.  Returns band, fine code and
# the band's ends.
proc drift::choose {temperature target} {
    variable probes
    variable scale
    lassign $probes low high
    set period [expr {1.0 / $target / [dict get $scale $temperature]}]
    set band [expr {min(30, max(0, int(floor(31.0 * ($period - $low) / ($high - $low)))))}]
    for {set step 0} {$step < 32} {incr step} {
        lassign [drift::ends $temperature [list $band [expr {$band + 1}]]] lower upper
        set below [drift::code $target $lower]
        set above [drift::code $target $upper]
        if {$below < 512 && $band > 0} {
            incr band -1
        } elseif {$above >= 512 && $band < 30} {
            incr band
        } else {
            break
        }
    }
    if {abs($below - 512) <= abs($above - 512)} {
        lassign [list $band $below $lower] band code ends
    } else {
        lassign [list [expr {$band + 1}] $above $upper] band code ends
    }
    return [list $band $code $ends]
}

# A band that holds the target, the nearest to the probes' estimate.  Where
# none does, the code found lies outside 0..1023.
proc drift::holder {temperature target} {
    variable probes
    variable scale
    lassign $probes low high
    set period [expr {1.0 / $target / [dict get $scale $temperature]}]
    set band [expr {min(31, max(0, round(31.0 * ($period - $low) / ($high - $low))))}]
    for {set step 0} {$step < 32} {incr step} {
        set code [drift::code $target [lindex [drift::ends $temperature $band] 0]]
        if {$code < 0 && $band > 0} {
            incr band -1
        } elseif {$code > 1023 && $band < 31} {
            incr band
        } else {
            break
        }
    }
    return [list $band $code]
}

# ------------------------------------------------------------------ ring session
file mkdir [file join $drift::folder ring]
set drift::session [spice::open_session [file join $drift::folder ring] ring [drift::ring_netlist]]

# Bands 0 and 31 at mid code give the period line that places each search.
set probes [list [list $drift::corner 0 512] [list $drift::corner 31 512]]
set drift::keep_nodes 1
lassign [drift::frequencies $probes {200e6 800e6} 0] slowest fastest
set drift::keep_nodes 0

# Later ring runs start Newton from the slowest probe's operating point.
# Near it Newton converges in a few steps, and the codes and temperatures
# farther off fall back to gmin stepping.
spice::close_session $drift::session
set drift::session [spice::open_session [file join $drift::folder ring] ring_nodesets \
    [drift::ring_netlist [paths::operating_point [file join $drift::folder ring [drift::name $drift::corner 0 512]_nodes.txt]]]]
set drift::probes [list [expr {1.0 / $slowest}] [expr {1.0 / $fastest}]]

# ------------------------------------------------------------------ calibration
# At the corner's own temperature, as the start-up sequencer calibrates.  A
# target that no band holds is counted and keeps the nearest band with its
# code at the rail, so its room comes out negative at the corner too.
set calibration [dict create]
set misses 0
foreach ratio $drift::ratios {
    set target [expr {$ratio / $drift::reference}]
    lassign [drift::choose $drift::corner $target] band code
    if {$code < 0 || $code > 1023} { incr misses }
    dict set calibration $ratio [list $band [expr {min(1023.0, max(0.0, $code))}]]
}
spice::figure calibration_misses $misses %d

set furthest {}
foreach ratio $drift::ratios {
    lassign [dict get $calibration $ratio] band code
    spice::figure band_$ratio $band %d
    spice::figure fine_$ratio [expr {round($code)}] %d
    if {$furthest eq {} || abs($code - 512) > $distance} {
        set furthest $ratio
        set distance [expr {abs($code - 512)}]
    }
}
spice::figure furthest_ratio $furthest %d

# ------------------------------------------------------------------ held codes
# Band and fine code held at -40, 27 and 125 C.  The room is the distance
# from the target to the nearer end of the band, in that temperature's mean
# LSB, so a negative room means the loop rails before any band step.
set chosen [lsort -integer -unique [list 8 16 $furthest]]
set held [dict create]
foreach ratio $chosen {
    lassign [dict get $calibration $ratio] band code
    dict set held $ratio [list $band [expr {round($code)}]]
}

set room [dict create]
drift::frequencies [lmap ratio $chosen {list $drift::corner {*}[dict get $held $ratio]}]
foreach temperature $drift::temperatures {
    # The held code of N = 16 first, to scale the guesses at this temperature.
    if {![dict exists $drift::scale $temperature]} {
        set code [dict get $held 16]
        set before [lindex [drift::frequencies [list [list $drift::corner {*}$code]]] 0]
        set after [lindex [drift::frequencies [list [list $temperature {*}$code]] [list $before]] 0]
        dict set drift::scale $temperature [expr {$before / $after}]
    }

    set codes {}
    foreach ratio $chosen {
        lassign [dict get $held $ratio] band fine
        lappend codes [list $temperature $band 0] [list $temperature $band 1023] [list $temperature $band $fine]
    }
    drift::frequencies $codes

    foreach ratio $chosen {
        lassign [dict get $held $ratio] band fine
        set target [expr {$ratio / $drift::reference}]
        lassign [drift::ends $temperature $band] ends
        lassign $ends bottom top
        set frequency [lindex [drift::frequencies [list [list $temperature $band $fine]]] 0]
        set lsb [expr {($top - $bottom) / 1023.0}]
        set margin [expr {min($target - $bottom, $top - $target) / $lsb}]
        dict set room $ratio $temperature $margin

        set tag ${ratio}_[drift::label $temperature]
        spice::figure freq_mhz_$tag      [expr {$frequency / 1e6}] %.3f
        spice::figure band_low_mhz_$tag  [expr {$bottom / 1e6}] %.3f
        spice::figure band_high_mhz_$tag [expr {$top / 1e6}] %.3f
        spice::figure lsb_khz_$tag       [expr {$lsb / 1e3}] %.2f
        spice::figure cover_lsb_$tag     $margin %.1f
    }
}
set cover_min {}
dict for {ratio margins} $room {
    dict for {temperature margin} $margins {
        if {$cover_min eq {} || $margin < $cover_min} { set cover_min $margin }
    }
}
spice::figure cover_min_lsb $cover_min %.1f

# ------------------------------------------------------------------ held trim
# The DTC is trimmed once at the corner's temperature and held.  At each
# temperature the ring runs at the target, as the locked loop holds it, in
# the held band where that band still reaches the target, else in a band
# that holds it at that temperature.  Where no band reaches the target, the
# ring runs at the nearest code and the case is counted.
proc drift::offsets {temperature presets {codes {}}} {
    variable folder
    set run [file join $folder offsets_[drift::label $temperature]]
    set drift::temperature $temperature
    set paths::ratio_codes $codes
    set results [paths::measure $run {8 16} $presets]
    foreach ratio {8 16} {
        foreach name [expr {$paths::nodesets ? [list paths measure_$ratio] : [list paths_$ratio]}] {
            set channel [open [file join $run $name.log]]
            set lines [split [read $channel] \n]
            close $channel
            set count [llength [lsearch -all -regexp $lines {Doing analysis at TEMP}]]
            if {$count == 0} { error "the session $name states no temperature" }
            drift::check_temperatures $lines $temperature $count "the session $name at $temperature C"
        }
    }
    return $results
}

proc drift::offset_at {offsets code} {
    if {[dict exists $offsets $code]} { return [dict get $offsets $code] }
    set codes [lsort -integer [dict keys $offsets]]
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        if {$code >= $low && $code <= $high} {
            set a [dict get $offsets $low]
            set b [dict get $offsets $high]
            return [expr {$a + ($b - $a) * ($code - $low) / double($high - $low)}]
        }
    }
    error "DTC code $code is outside the measured codes $codes"
}

set presets [lmap ratio {8 16} {dict get $held $ratio}]
set trimmed [drift::offsets $drift::corner $presets]
set trims [lmap result $trimmed {dict get $result trim}]
foreach ratio {8 16} trim $trims { spice::figure trim_code_$ratio $trim %d }

# Away from the corner each ratio measures only the DTC codes either side of
# its own held trim, because the held offset is read between those two.
set held_codes [dict create]
foreach ratio {8 16} trim $trims {
    set codes [list $paths::reset_code]
    if {$trim < $paths::reset_code} { set codes [linsert $codes 0 0] }
    if {$trim > $paths::reset_code} { lappend codes 127 }
    dict set held_codes $ratio $codes
}

set offset_max 0.0
set misses 0
foreach temperature $drift::temperatures {
    if {$temperature == $drift::corner} {
        set results $trimmed
    } else {
        set presets {}
        foreach ratio {8 16} {
            lassign [dict get $held $ratio] band
            set target [expr {$ratio / $drift::reference}]
            lassign [drift::ends $temperature $band] ends
            set code [drift::code $target $ends]
            if {$code < 0 || $code > 1023} {
                lassign [drift::holder $temperature $target] band code
            }
            if {$code < 0 || $code > 1023} { incr misses }
            lappend presets [list $band [expr {min(1023, max(0, round($code)))}]]
        }
        set results [drift::offsets $temperature $presets $held_codes]
    }
    foreach ratio {8 16} trim $trims result $results {
        set offset [drift::offset_at [dict get $result offsets] $trim]
        spice::figure held_trim_offset_ps_${ratio}_[drift::label $temperature] [expr {$offset * 1e12}] %.1f
        set offset_max [expr {max($offset_max, abs($offset))}]
    }
}
spice::close_session $drift::session
dict for {temperature session} $drift::sessions { spice::close_session $session }
spice::figure held_trim_offset_max_ps [expr {$offset_max * 1e12}] %.1f
spice::figure held_trim_target_misses $misses %d
spice::figure runs_redone $paths::reruns %d
spice::cost
