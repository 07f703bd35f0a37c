# ==============================================================================
# paths.tcl -- injection and detector path delays, DTC trim code
# ==============================================================================

namespace eval paths {
    variable reference_period 20e-9
    variable marked           6
    variable steps_per_cycle  40
    variable window_open      0.1
    variable window_close     0.1
    variable bisections       3
    variable bracket_width    12e-12
    variable codes            {0 64 127}
    variable ratio_codes      {}
    variable reset_code       64
    variable options          "method=trap"
    variable settle_cycles    2
    variable counted_cycles   5
    variable shared_probes    0
    variable balance_search   bracket
    variable balance_steps    6
    variable nodesets         0
    variable keep_nodes       0
    variable run_to_edges     0
    variable length_margin    1.15
    variable edge_tail        1.0e-9
    variable decision_tail    1.2e-9
    variable decision_quiet   0.8e-9
    variable reruns           0
    variable restart          0
    variable restart_lead     0.25
    variable restarts         {}
}

# ------------------------------------------------------------------ deck
# Ring, DTC, matched DTC and detector as the analog top connects them.  The
# window lines and CKDIV come from sources through 200 ohm, and the latch,
# divider and buffer are their input loads.  Codes are sources too, so one
# session runs every pass of a sample on one parse and one mismatch draw.
proc paths::line {name node} {
    return [format "%-11s %-11s 0      PWL(0 0 1 0)\n" $name $node]
}

proc paths::netlist {title {nodesets {}} {state {}}} {
    set text "* paths bench: $title\n"
    append text [spice::includes]
    append text "\n* supply, reference from a 50 ohm source, window lines, CKDIV\n"
    append text "Vrail       vdd         0      [spice::vdd]\n"
    append text [paths::line Vreference refsource]
    append text "Rsource     refsource   REF    50\n"
    append text [paths::line Vsel selsource]
    append text "Rsel        selsource   SEL    200\n"
    append text [paths::line Vselb selbsource]
    append text "Rselb       selbsource  SELB   200\n"
    append text [paths::line Vckdiv divsource]
    append text "Rckdiv      divsource   CKDIV  200\n"
    append text "\n* codes\n"
    foreach node [concat [mdll::names B 5] [spice::fine_ports] [mdll::names D 7]] {
        append text [format "%-11s %-11s 0      0\n" V$node $node]
    }
    append text "\n* blocks\n"
    append text "Xbias  vdd IB vdd 0 crisp_bias\n"
    append text "Xdco   REF SEL SELB [join [mdll::names B 5]] [join [spice::fine_ports]] IB CKDIV CK F EDGE ADMIT vdd 0 crisp_dco\n"
    append text "Xdtc   REF [join [mdll::names D 7]] REFD vdd 0 crisp_dtc\n"
    append text "Xmatch EDGE [join [mdll::bits D 64 7]] EDGED vdd 0 crisp_dtc\n"
    append text "Xbbpd  REFD EDGED BB vdd 0 crisp_bbpd\n"
    append text "\n* divider, latch and buffer inputs and the top's wires\n"
    append text "Cck         CK          0      16f\n"
    append text "Cf          F           0      9f\n"
    append text "Cadmit      ADMIT       0      4f\n"
    append text "Cref        REF         0      8f\n"
    append text "Crefd       REFD        0      3f\n"
    append text "Cedge       EDGE        0      3f\n"
    append text "Cedged      EDGED       0      3f\n"
    append text "Cckdiv      CKDIV       0      10f\n"
    append text "Cbb         BB          0      4f\n"
    if {$state eq {}} {
        append text "\n.ic v(CK)=0\n"
    } else {
        append text "\n"
        for {set index 0} {$index < [llength $state]} {incr index 6} {
            append text ".ic [join [lrange $state $index [expr {$index + 5}]]]\n"
        }
    }
    if {$nodesets eq {} && $state eq {}} {
        append text ".options $paths::options\n"
    } else {
        # Newton from the nodesets, not gmin stepping, finds the operating point
        append text ".options [lsearch -all -inline -not -exact $paths::options noopiter]\n"
        for {set index 0} {$index < [llength $nodesets]} {incr index 6} {
            append text ".nodeset [join [lrange $nodesets $index [expr {$index + 5}]]]\n"
        }
    }
    append text ".end\n"
    return $text
}

# Nodesets from the first row of a table of every vector, which holds a
# transient's operating point.  Source-driven nodes and CK, which has its
# own initial condition, are left out.
proc paths::operating_point {path} {
    set channel [open $path]
    set names [gets $channel]
    set values [gets $channel]
    close $channel
    if {[llength $names] != [llength $values] || [lindex $names 0] ne "time" || [lindex $values 0] != 0} {
        error "$path does not start with an operating point"
    }
    set driven [string tolower [concat time vdd refsource selsource selbsource divsource ck \
        [mdll::names B 5] [spice::fine_ports] [mdll::names D 7]]]
    set nodesets {}
    foreach name [lrange $names 1 end] value [lrange $values 1 end] {
        if {[string match {*[#(@]*} $name] || [string tolower $name] in $driven} continue
        lappend nodesets "v($name)=$value"
    }
    return $nodesets
}

# The ring's state at a row of a table of every vector, split into initial
# conditions and nodesets.  The DTC on the reference and its output are left
# to the operating point, because they hold the DC state of each pass's own
# code.  Returns {time conditions nodesets}.
proc paths::state_at {path time} {
    set channel [open $path]
    set names [gets $channel]
    set row {}
    while {[gets $channel line] >= 0} {
        if {[lindex $line 0] > $time} break
        set row $line
    }
    close $channel
    if {[llength $row] != [llength $names] || [lindex $names 0] ne "time"} {
        error "$path has no row at or before [format %.4g $time]"
    }
    set driven [string tolower [concat time vdd refsource selsource selbsource divsource \
        [mdll::names B 5] [spice::fine_ports] [mdll::names D 7]]]
    set conditions {}
    set nodesets {}
    foreach name [lrange $names 1 end] value [lrange $row 1 end] {
        if {[string match {*[#(@]*} $name] || [string tolower $name] in $driven} continue
        if {[string match -nocase xdtc.* $name] || [string equal -nocase refd $name]} {
            lappend nodesets "v($name)=$value"
        } else {
            lappend conditions "v($name)=$value"
        }
    }
    return [list [lindex $row 0] $conditions $nodesets]
}

# Signals as {time level} transitions with 100 ps edges centred on each
# time, low before the first unless one is at time 0.
proc paths::points {transitions} {
    set vdd [spice::vdd]
    set transitions [lsort -real -index 0 $transitions]
    set level 0
    if {[llength $transitions] > 0 && [lindex $transitions 0 0] == 0} {
        set level [lindex $transitions 0 1]
        set transitions [lrange $transitions 1 end]
    }
    set points [list 0 [expr {$level ? $vdd : 0}]]
    foreach transition $transitions {
        lassign $transition time next
        if {$next == $level} continue
        lappend points [format %.6e [expr {$time - 50e-12}]] [expr {$level ? $vdd : 0}]
        lappend points [format %.6e [expr {$time + 50e-12}]] [expr {$next ? $vdd : 0}]
        set level $next
    }
    lappend points 1 [expr {$level ? $vdd : 0}]
    return $points
}

proc paths::complement {transitions} {
    set result [list [list 0 1]]
    foreach transition $transitions {
        lassign $transition time level
        lappend result [list $time [expr {!$level}]]
    }
    return $result
}

proc paths::quiet {} {
    return [dict create ref {} sel {} selb {{0 1}} ckdiv {}]
}

# The commands of one pass: sources, codes, one transient and its table.
# A pass is {name band fine dtc sources period stop}.
proc paths::commands {pass} {
    variable steps_per_cycle
    set vdd [spice::vdd]
    lassign $pass name band fine dtc sources period stop start
    if {$start eq {}} { set start 0 }
    set commands {"set wr_singlescale" "set wr_vecnames"}
    foreach {source signal} {vreference ref vsel sel vselb selb vckdiv ckdiv} {
        set transitions [lmap transition [dict get $sources $signal] {
            lassign $transition time level
            if {$time == 0} { list 0 $level } else { list [expr {$time - $start}] $level }
        }]
        foreach transition $transitions {
            if {[lindex $transition 0] != 0 && [lindex $transition 0] < 100e-12} {
                error "$name: a $signal edge lies before its run's start"
            }
        }
        lappend commands "alter @$source\[pwl\] = \[ [paths::points $transitions] \]"
    }
    foreach node [mdll::names B 5] level [mdll::bits B $band 5] {
        lappend commands "alter v$node dc = [expr {$level eq "vdd" ? $vdd : 0}]"
    }
    foreach node [spice::fine_ports] level [spice::fine_nodes $fine] {
        lappend commands "alter v$node dc = [expr {$level eq "vdd" ? $vdd : 0}]"
    }
    foreach node [mdll::names D 7] level [mdll::bits D $dtc 7] {
        lappend commands "alter v$node dc = [expr {$level eq "vdd" ? $vdd : 0}]"
    }
    set step [expr {$period / $steps_per_cycle}]
    lappend commands [format "tran %.3e %.6e 0 %.3e" [expr {$step / 5}] [expr {$stop - $start}] $step]
    lappend commands "wrdata $name.txt v(CK) v(F) v(REF) v(REFD) v(EDGED) v(BB) v(SEL)"
    if {$paths::keep_nodes} { lappend commands "wrdata ${name}_nodes.txt all" }
    lappend commands "destroy all"
    return $commands
}

# Runs a list of passes for each session and returns their waveforms in the
# same shape.  The sessions take their turns, so that a bench keeps to the
# one core that signoff gives it.
proc paths::round {sessions lists} {
    set waves {}
    foreach session $sessions passes $lists {
        set commands {}
        foreach pass $passes { lappend commands {*}[paths::commands $pass] }
        spice::send $session $commands
        spice::collect $session
        lappend waves [lmap pass $passes {
            set wave [measure::wave [file join [dict get $session folder] [lindex $pass 0].txt]]
            if {[llength $pass] > 8} { set wave [paths::joined [lindex $pass 8] [lindex $pass 7] $wave] }
            set wave
        }]
    }
    return $waves
}

# A run restarted at start from the free ring's state, behind the free
# ring's rows before it, so that the marked cycle keeps its count.
proc paths::joined {prefix start wave} {
    set times [dict get $prefix time]
    set cut [lsearch -exact -real $times $start]
    if {$cut < 0} { error "the free ring has no row at the restart [format %.6e $start]" }
    set result [dict create]
    foreach name [dict keys $wave] {
        if {![dict exists $prefix $name]} { error "the free ring has no $name" }
        set head [lrange [dict get $prefix $name] 0 [expr {$cut - 1}]]
        if {$name eq "time"} {
            set tail [lmap time [dict get $wave time] {expr {$time + $start}}]
        } else {
            set tail [dict get $wave $name]
        }
        dict set result $name [concat $head $tail]
    }
    return $result
}

# ------------------------------------------------------------------ code search
# Each session's ring free, with everything quiet, from the bottom and top
# bands at mid code to the band whose ends hold its target, where the fine
# code is interpolated.  Bands step the period about evenly.
proc paths::frequency_pass {ratio name band fine expected {guess {}}} {
    variable settle_cycles
    variable counted_cycles
    variable run_to_edges
    variable length_margin
    set period [expr {1.0 / $expected}]
    if {$run_to_edges} {
        if {$guess eq {}} { set guess $expected }
        set stop [expr {($settle_cycles + $counted_cycles + 0.5) * $length_margin / $guess}]
    } else {
        set cycles [expr {$settle_cycles + $counted_cycles + 2}]
        set stop [expr {$cycles * 1.3 * $period}]
    }
    return [list ${name}_$ratio $band $fine 64 [paths::quiet] $period $stop]
}

# With runs cut at their last edge, a ring slower than its guess can end
# before its last counted rise.  That pass is made again, longer by the
# rises it gave; its time steps do not depend on the stop, so the count is
# the one of a long run.
proc paths::frequency_round {sessions lists} {
    variable settle_cycles
    variable counted_cycles
    variable length_margin
    set waves [paths::round $sessions $lists]
    if {!$paths::run_to_edges} { return $waves }
    set last [expr {$settle_cycles + $counted_cycles}]
    set result {}
    foreach session $sessions passes $lists pair $waves {
        set checked {}
        foreach pass $passes wave $pair {
            for {set attempt 0} {1} {incr attempt} {
                set rises [paths::rises $wave v(ck)]
                if {[llength $rises] > $last && [paths::before_stop $wave [lindex $rises $last]]} break
                if {$attempt == 3} { error "the free ring gave only [llength $rises] rises in [lindex $pass 0]" }
                set stop [lindex $pass 6]
                if {[llength $rises] >= 3} {
                    set period [expr {([lindex $rises end] - [lindex $rises 1]) / ([llength $rises] - 2)}]
                    set stop [expr {max(1.2 * $stop, [lindex $rises 1] + ($last - 0.5) * $period * $length_margin)}]
                } else {
                    set stop [expr {2 * $stop}]
                }
                lset pass 6 $stop
                incr paths::reruns
                set wave [lindex [paths::round [list $session] [list [list $pass]]] 0 0]
            }
            lappend checked $wave
        }
        lappend result $checked
    }
    return $result
}

proc paths::frequency {wave} {
    variable settle_cycles
    variable counted_cycles
    set last [expr {$settle_cycles + $counted_cycles}]
    set rises [paths::rises $wave v(ck)]
    if {[llength $rises] <= $last} { error "the free ring gave only [llength $rises] rises" }
    return [expr {double($counted_cycles) / ([lindex $rises $last] - [lindex $rises $settle_cycles])}]
}

# The run's last step ends on its stop, which a longer run does not have,
# so an edge read from a cut run must lie before that step.
proc paths::before_stop {wave time} {
    return [expr {$time < [lindex [dict get $wave time] end-1]}]
}

# Sessions on one netlist and one seed hold the same ring, so with shared
# probes the first session's probes serve every ratio.
proc paths::search {sessions ratios targets {shared 0}} {
    if {$shared} {
        set probes [lindex [paths::frequency_round [lrange $sessions 0 0] [list [list \
            [paths::frequency_pass [lindex $ratios 0] probe_bottom 0 512 250e6] \
            [paths::frequency_pass [lindex $ratios 0] probe_top 31 512 1.1e9]]]] 0]
        set waves [lmap ratio $ratios {set probes}]
    } else {
        set waves [paths::frequency_round $sessions [lmap ratio $ratios {
            list [paths::frequency_pass $ratio probe_bottom 0 512 250e6] [paths::frequency_pass $ratio probe_top 31 512 1.1e9]}]]
    }
    set bands {}
    set lines {}
    foreach target $targets pair $waves {
        lassign [lmap wave $pair {expr {1.0 / [paths::frequency $wave]}}] bottom top
        set share [expr {(1.0 / $target - $bottom) / ($top - $bottom)}]
        lappend bands [expr {min(31, max(0, round(31 * $share)))}]
        lappend lines [list $bottom $top]
    }

    # A target outside the band's ends moves the band by one.
    set done [lmap target $targets {list}]
    for {set attempt 0} {$attempt < 4} {incr attempt} {
        # a band's ends lie about 9% either side of its mid-code frequency
        set waves [paths::frequency_round $sessions [lmap ratio $ratios target $targets band $bands line $lines {
            lassign $line bottom top
            set middle [expr {1.0 / ($bottom + ($top - $bottom) * $band / 31.0)}]
            list [paths::frequency_pass $ratio band${band}_low $band 0 $target [expr {0.9 * $middle}]] \
                [paths::frequency_pass $ratio band${band}_high $band 1023 $target [expr {1.08 * $middle}]]}]]
        set moved 0
        set next {}
        set done {}
        foreach target $targets band $bands pair $waves {
            lassign [lmap wave $pair {paths::frequency $wave}] low high
            if {$target < $low && $band > 0} {
                incr band -1
                incr moved
            } elseif {$target > $high && $band < 31} {
                incr band
                incr moved
            }
            lappend next $band
            lappend done [list $low $high]
        }
        if {!$moved} break
        set bands $next
    }
    return [lmap target $targets band $bands ends $done {
        lassign $ends low high
        list $band [expr {min(1023, max(0, round(1023 * ($target - $low) / ($high - $low))))}]
    }]
}

# ------------------------------------------------------------------ passes
proc paths::rises {wave vector} {
    set vdd [spice::vdd]
    return [measure::crossings [dict get $wave time] [dict get $wave $vector] [expr {$vdd / 2}] rise]
}

proc paths::falls {wave vector} {
    set vdd [spice::vdd]
    return [measure::crossings [dict get $wave time] [dict get $wave $vector] [expr {$vdd / 2}] fall]
}

proc paths::last_before {times time} {
    set found {}
    foreach value $times {
        if {$value >= $time} break
        set found $value
    }
    if {$found eq {}} { error "no edge before [format %.4g $time]" }
    return $found
}

proc paths::first_after {times time} {
    foreach value $times {
        if {$value > $time} { return $value }
    }
    error "no edge after [format %.4g $time]"
}

# The ring's marked cycle in a pass: its F fall, and the F rise and CK fall
# before it.
proc paths::ring_edges {wave} {
    variable marked
    set ck_rises [paths::rises $wave v(ck)]
    if {[llength $ck_rises] <= $marked} { error "only [llength $ck_rises] CK rises, the marked one is $marked" }
    set natural [lindex $ck_rises $marked]
    set fall    [paths::last_before [paths::falls $wave v(f)] $natural]
    set rise    [paths::last_before [paths::rises $wave v(f)] $fall]
    set ck_fall [paths::last_before [paths::falls $wave v(ck)] $fall]
    return [dict create ck_rise $natural f_fall $fall f_rise $rise ck_fall $ck_fall]
}

# Reference, DTC, detector and CK figures of a pass whose reference rises
# once, near the marked cycle.
proc paths::reading {wave} {
    set vdd [spice::vdd]
    set ring [paths::ring_edges $wave]
    set references [paths::rises $wave v(ref)]
    if {[llength $references] != 1} { error "the reference rose [llength $references] times, not once" }
    set reference [lindex $references 0]
    set refd [paths::first_after [paths::rises $wave v(refd)] $reference]
    set edged [paths::first_after [paths::rises $wave v(edged)] [dict get $ring f_fall]]
    set decision [expr {[lindex [dict get $wave v(bb)] end] > $vdd / 2}]
    return [dict merge $ring [dict create ref $reference refd $refd edged $edged bb $decision]]
}

# Sources of a pass: the reference's one rise at F's fall plus x, CKDIV
# high from the middle of F's high phase, and with a window, SEL from after
# CK's fall to after the injected rise.
proc paths::sources {ring x period {window 0}} {
    variable window_open
    variable window_close
    set fall [dict get $ring f_fall]
    set ckdiv_rise [expr {([dict get $ring f_rise] + $fall) / 2}]
    set sources [dict merge [paths::quiet] [dict create ref [list [list [expr {$fall + $x}] 1]] \
        ckdiv [list [list $ckdiv_rise 1]]]]
    if {$window} {
        set open  [expr {[dict get $ring ck_fall] + $window_open * $period}]
        set close [expr {max($fall + $x, [dict get $ring ck_rise]) + $window_close * $period + 200e-12}]
        set transitions [list [list $open 1] [list $close 0]]
        dict set sources sel $transitions
        dict set sources selb [paths::complement $transitions]
    }
    return $sources
}

# A pass of one ratio's setting {ratio band fine period stop}.  With cut
# runs a stop of its own takes the place of the setting's.
proc paths::pass {setting name dtc sources {stop {}}} {
    lassign $setting ratio band fine period setting_stop
    if {$stop eq {} || !$paths::run_to_edges} { set stop $setting_stop }
    set pass [list ${name}_$ratio $band $fine $dtc $sources $period $stop]
    if {[dict exists $paths::restarts $ratio]} { lappend pass {*}[dict get $paths::restarts $ratio] }
    return $pass
}

# The restart lies a fraction of a period before the marked cycle's CK fall
# or F rise, whichever is first, so that every source is still quiet there.
proc paths::restart_time {ring period} {
    variable restart_lead
    return [expr {min([dict get $ring ck_fall], [dict get $ring f_rise]) - $restart_lead * $period}]
}

# ------------------------------------------------------------------ cut runs
# With runs cut at their last edge, the free ring stops half a cycle after
# its marked rise.  Later passes stop a fixed tail after the marked rise or
# the reference, whichever is later, and once the DTC's delay at the reset
# code and the tap's delay are known, a tail after the later detector input.
proc paths::free_stop {period} {
    variable marked
    return [expr {($marked + 0.5) * $period + 0.5e-9}]
}

proc paths::edge_stop {ring x} {
    variable edge_tail
    return [expr {max([dict get $ring ck_rise], [dict get $ring f_fall] + $x) + $edge_tail}]
}

proc paths::decision_stop {ring result x} {
    variable decision_tail
    set fall [dict get $ring f_fall]
    set later [expr {max([dict get $ring ck_rise], $fall + [dict get $result edge_delay],
        $fall + $x + [dict get [dict get $result delays] $paths::reset_code])}]
    return [expr {$later + $decision_tail}]
}

# Checks of a cut run: each gives the figures of a long run or fails.
proc paths::ring_check {wave} {
    set ring [paths::ring_edges $wave]
    if {![paths::before_stop $wave [dict get $ring ck_rise]]} { error "the marked rise is in the run's last step" }
    return $ring
}

proc paths::reading_check {wave} {
    set reading [paths::reading $wave]
    foreach edge {ck_rise refd edged} {
        if {![paths::before_stop $wave [dict get $reading $edge]]} { error "$edge is in the run's last step" }
    }
    return $reading
}

# The decision is BB's level at the end, so BB must have settled at a rail
# well before it.  Near the balance BB can fall and rise again half a
# nanosecond later (tt sample 6, N = 16), so the last 0.8 ns must be quiet.
proc paths::decision_check {wave} {
    variable decision_tail
    variable decision_quiet
    set reading [paths::reading_check $wave]
    set vdd [spice::vdd]
    set times [dict get $wave time]
    set levels [dict get $wave v(bb)]
    set end [lindex $times end]
    if {$end < max([dict get $reading refd], [dict get $reading edged]) + 0.75 * $decision_tail} {
        error "the run ends [format %.0f [expr {($end - [dict get $reading edged]) * 1e12}]] ps after EDGED"
    }
    set level [lindex $levels end]
    if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} { error "BB ends at [format %.2f $level] V" }
    foreach direction {rise fall} {
        foreach time [measure::crossings $times $levels [expr {$vdd / 2}] $direction] {
            if {$time > $end - $decision_quiet} { error "BB moves [format %.0f [expr {($end - $time) * 1e12}]] ps before the end" }
        }
    }
    return $reading
}

# Runs a round of passes, and with cut runs makes a pass again, longer, when
# its check fails.
proc paths::checked_round {sessions lists check} {
    set waves [paths::round $sessions $lists]
    if {!$paths::run_to_edges} { return $waves }
    set result {}
    foreach session $sessions passes $lists pair $waves {
        set checked {}
        foreach pass $passes wave $pair {
            for {set attempt 0} {[catch {$check $wave} message]} {incr attempt} {
                if {$attempt == 2} { error "[lindex $pass 0]: $message" }
                lset pass 6 [expr {[lindex $pass 6] + 2 * [lindex $pass 5] + 1e-9}]
                incr paths::reruns
                set wave [lindex [paths::round [list $session] [list [list $pass]]] 0 0]
            }
            lappend checked $wave
        }
        lappend result $checked
    }
    return $result
}

# ------------------------------------------------------------------ measurement
# For each ratio: the ring delay from F's fall to CK's natural rise, the
# injected delay from the reference to CK with the injected edge placed at
# the natural one, the DTC's delay at codes 0, 64 and 127, and the
# reference place at which the detector balances with the DTC at 64.  The
# offset at code c, injected edge minus natural edge with the loop balanced,
# is that place plus the injected delay minus the ring delay, less the
# DTC's delay change from 64.  Each ratio has its own session, which with
# nodesets takes over after one shared session has run the search and the
# free rings.  Preset {band fine} codes, one pair a ratio, take the place
# of the code search.
proc paths::measure {folder ratios {presets {}}} {
    variable reference_period
    variable marked
    variable reset_code
    if {$presets ne {} && [llength $presets] != [llength $ratios]} {
        error "[llength $presets] preset codes for [llength $ratios] ratios"
    }
    file mkdir $folder

    # With nodesets the search and the free rings share one session, since
    # every ratio's netlist is the same until the nodesets are added.
    if {$paths::nodesets} {
        set shared [spice::open_session $folder paths [paths::netlist "search and free rings"]]
        set sessions [lmap ratio $ratios {set shared}]
    } else {
        set sessions [lmap ratio $ratios {spice::open_session $folder paths_$ratio [paths::netlist "N = $ratio"]}]
    }
    set targets [lmap ratio $ratios {expr {$ratio / $reference_period}}]
    set searched [expr {$presets eq {}}]
    if {$searched} {
        set presets [paths::search $sessions $ratios $targets $paths::shared_probes]
    }
    set settings {}
    set band_ends {}
    foreach ratio $ratios code $presets {
        lassign $code band fine
        set period [expr {$reference_period / $ratio}]
        set stop [expr {($marked + 1) * $period + 1.5e-9}]
        if {$paths::run_to_edges} { set stop [paths::free_stop $period] }
        lappend settings [list $ratio $band $fine $period $stop]
        # the chosen band's ends, from the search's last round
        if {$searched} {
            lappend band_ends [lmap end {low high} {
                paths::frequency [measure::wave [file join $folder band${band}_${end}_$ratio.txt]]}]
        } else {
            lappend band_ends {}
        }
    }

    # free ring
    set paths::restarts {}
    set paths::keep_nodes $paths::nodesets
    set rings [lmap waves [paths::checked_round $sessions [lmap setting $settings {
        list [paths::pass $setting free $reset_code [paths::quiet]]}] paths::ring_check] {paths::ring_edges [lindex $waves 0]}]
    set paths::keep_nodes 0

    # Every later pass starts from the free ring's operating point, with the
    # same codes but the DTC's.  With nodesets at that point each pass finds
    # it in a few Newton steps, against hundreds in gmin stepping, so fresh
    # sessions take over with those nodesets.
    # With restarts, each later pass starts instead from the free ring's
    # state shortly before the marked cycle, held through the operating
    # point, and its waveform follows the free ring's rows before that.
    if {$paths::nodesets} {
        spice::close_session $shared
        set sessions {}
        foreach ratio $ratios setting $settings ring $rings {
            set nodes [file join $folder free_${ratio}_nodes.txt]
            if {$paths::restart} {
                lassign [paths::state_at $nodes [paths::restart_time $ring [lindex $setting 3]]] start conditions nodesets
                dict set paths::restarts $ratio [list $start [measure::wave [file join $folder free_$ratio.txt]]]
                set text [paths::netlist "N = $ratio from [format %.4e $start] s" $nodesets $conditions]
            } else {
                set text [paths::netlist "N = $ratio" [paths::operating_point $nodes]]
            }
            lappend sessions [spice::open_session $folder measure_$ratio $text]
        }
    }

    # injected edge late, the DTC's other codes, and the estimate of the
    # detector's balance from the edges at its inputs
    set lists {}
    set others_lists {}
    foreach setting $settings ring $rings {
        set period [lindex $setting 3]
        set others [lsearch -all -inline -not -exact [paths::codes_for [lindex $setting 0]] $reset_code]
        lappend others_lists $others
        set x [expr {0.05 * $period}]
        set passes [list [paths::pass $setting late $reset_code [paths::sources $ring $x $period 1] [paths::edge_stop $ring $x]]]
        foreach code $others {
            lappend passes [paths::pass $setting code$code $code [paths::sources $ring 0 $period] [paths::edge_stop $ring 0]]
        }
        lappend lists $passes
    }
    set results {}
    foreach setting $settings ring $rings ends $band_ends waves [paths::checked_round $sessions $lists paths::reading_check] \
            others $others_lists {
        lassign $setting ratio band fine period
        set readings [lmap wave $waves {paths::reading $wave}]
        lassign $readings late
        set delays [dict create]
        foreach reading $readings code [concat $reset_code $others] {
            dict set delays $code [expr {[dict get $reading refd] - [dict get $reading ref]}]
        }
        set ring_delay [expr {[dict get $ring ck_rise] - [dict get $ring f_fall]}]
        set edge_delay [expr {[dict get $late edged] - [dict get $late f_fall]}]
        lappend results [dict create ratio $ratio band $band fine $fine ends $ends period $period ring_delay $ring_delay \
            late_delay [expr {[dict get $late ck_rise] - [dict get $late ref]}] delays $delays \
            edge_delay $edge_delay estimate [expr {$edge_delay - [dict get $delays $reset_code]}] late_reading $late]
    }

    # injected edge at the natural one
    set lists [lmap setting $settings ring $rings result $results {
        set x [expr {[dict get $result ring_delay] - [dict get $result late_delay]}]
        list [paths::pass $setting inject $reset_code [paths::sources $ring $x [lindex $setting 3] 1] \
            [paths::decision_stop $ring $result $x]]
    }]
    set results [lmap result $results waves [paths::checked_round $sessions $lists paths::reading_check] {
        set reading [paths::reading [lindex $waves 0]]
        dict set result injected_delay [expr {[dict get $reading ck_rise] - [dict get $reading ref]}]
        dict set result inject_reading $reading
    }]

    # detector balance
    if {$paths::balance_search eq "step"} {
        set brackets [paths::step_balance $sessions $settings $rings $results]
    } else {
        set brackets [paths::bracket_balance $sessions $settings $rings $results]
    }
    foreach session $sessions { spice::close_session $session }
    set paths::restarts {}

    set final {}
    foreach result $results bracket $brackets {
        lassign $bracket low high low_reading high_reading
        set places [lmap reading [list $low_reading $high_reading] {
            expr {[dict get $reading ref] - [dict get $reading f_fall]}}]
        set balance [expr {([lindex $places 0] + [lindex $places 1]) / 2}]
        set delays [dict get $result delays]
        set offsets [dict create]
        foreach code [paths::codes_for [dict get $result ratio]] {
            dict set offsets $code [expr {$balance - ([dict get $delays $code] - [dict get $delays $reset_code])
                + [dict get $result injected_delay] - [dict get $result ring_delay]}]
        }
        # CK's rise against the reference between the two injected passes,
        # which is 1 where the reference sets the injected edge
        set late [dict get $result late_reading]
        set inject [dict get $result inject_reading]
        set follow [expr {([dict get $late ck_rise] - [dict get $inject ck_rise]) / ([dict get $late ref] - [dict get $inject ref])}]
        lappend final [dict merge $result [dict create balance $balance offsets $offsets follow $follow \
            trim [paths::trim_code $offsets]]]
    }
    return $final
}

# The DTC codes measured at a ratio, its own where it has them.
proc paths::codes_for {ratio} {
    variable codes
    variable ratio_codes
    if {[dict exists $ratio_codes $ratio]} { return [dict get $ratio_codes $ratio] }
    return $codes
}

# ------------------------------------------------------------------ balance
# Each returns, for each ratio, {low high low_reading high_reading}: the
# reference places either side of the detector's balance with the DTC at
# the reset code, and the readings of their passes.  Each pass's place is
# measured, not taken from its source.

# Bisection from a bracket either side of the estimate, widened once if
# both ends decide alike.
proc paths::bracket_balance {sessions settings rings results} {
    variable bisections
    variable reset_code
    variable bracket_width
    set widths [lmap setting $settings {set bracket_width}]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        set lists [lmap setting $settings ring $rings result $results width $widths {
            set estimate [dict get $result estimate]
            lmap x [list [expr {$estimate - $width}] [expr {$estimate + $width}]] end {low high} {
                paths::pass $setting balance_${attempt}_$end $reset_code [paths::sources $ring $x [lindex $setting 3]]}
        }]
        set brackets [lmap result $results width $widths waves [paths::round $sessions $lists] {
            set estimate [dict get $result estimate]
            list [expr {$estimate - $width}] [expr {$estimate + $width}] {*}[lmap wave $waves {paths::reading $wave}]
        }]
        set apart [lmap bracket $brackets {
            expr {![dict get [lindex $bracket 2] bb] && [dict get [lindex $bracket 3] bb]}}]
        if {0 ni $apart} break
        set widths [lmap width $widths {expr {4 * $width}}]
    }
    foreach setting $settings bracket $brackets {
        if {[dict get [lindex $bracket 2] bb] || ![dict get [lindex $bracket 3] bb]} {
            error [format "the detector decides alike at both ends of its bracket at N = %d" [lindex $setting 0]]
        }
    }
    for {set step 0} {$step < $bisections} {incr step} {
        set lists [lmap setting $settings ring $rings bracket $brackets {
            lassign $bracket low high
            list [paths::pass $setting balance$step $reset_code [paths::sources $ring [expr {($low + $high) / 2}] [lindex $setting 3]]]
        }]
        set brackets [lmap bracket $brackets waves [paths::round $sessions $lists] {
            lassign $bracket low high low_reading high_reading
            set reading [paths::reading [lindex $waves 0]]
            set middle [expr {($low + $high) / 2}]
            if {[dict get $reading bb]} {
                list $low $middle $low_reading $reading
            } else {
                list $middle $high $reading $high_reading
            }
        }]
    }
    return $brackets
}

# Steps of one bracket width from the estimate until the decision turns,
# then bisection to the same final width as the bracket search.  One pass
# a round and ratio, so the usual case takes four passes against five.
proc paths::step_balance {sessions settings rings results} {
    variable bisections
    variable reset_code
    variable bracket_width
    variable balance_steps
    set final [expr {2 * $bracket_width / (1 << $bisections)}]
    set states [lmap result $results {dict create next [dict get $result estimate] low {} high {} steps 0}]
    for {set round 0} {1} {incr round} {
        set active {}
        set lists {}
        foreach session $sessions setting $settings ring $rings result $results state $states {
            set x [dict get $state next]
            if {$x eq {}} continue
            lappend active $session
            lappend lists [list [paths::pass $setting balance$round $reset_code \
                [paths::sources $ring $x [lindex $setting 3]] [paths::decision_stop $ring $result $x]]]
        }
        if {$active eq {}} break
        set waves [paths::checked_round $active $lists paths::decision_check]

        set index 0
        set updated {}
        foreach setting $settings state $states {
            set x [dict get $state next]
            if {$x eq {}} {
                lappend updated $state
                continue
            }
            set reading [paths::reading [lindex $waves $index 0]]
            incr index
            dict set state [expr {[dict get $reading bb] ? "high" : "low"}] [list $x $reading]
            set low [dict get $state low]
            set high [dict get $state high]
            if {$low ne {} && $high ne {}} {
                set width [expr {[lindex $high 0] - [lindex $low 0]}]
                if {$width <= 0} {
                    error [format "the detector decides late below an early decision at N = %d" [lindex $setting 0]]
                }
                dict set state next [expr {$width <= 1.001 * $final ? {} : ([lindex $low 0] + [lindex $high 0]) / 2}]
            } else {
                dict incr state steps
                if {[dict get $state steps] > $balance_steps} {
                    error [format "the detector decides alike over %d steps at N = %d" $balance_steps [lindex $setting 0]]
                }
                dict set state next [expr {$high ne {} ? $x - $bracket_width : $x + $bracket_width}]
            }
            lappend updated $state
        }
        set states $updated
    }
    return [lmap state $states {
        lassign [dict get $state low] low low_reading
        lassign [dict get $state high] high high_reading
        list $low $high $low_reading $high_reading
    }]
}

# The code whose offset is zero, between the measured codes; the offset
# falls as the code rises.
proc paths::trim_code {offsets} {
    set codes [lsort -integer [dict keys $offsets]]
    set first [lindex $codes 0]
    if {[dict get $offsets $first] <= 0} { return $first }
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        set a [dict get $offsets $low]
        set b [dict get $offsets $high]
        if {$a > 0 && $b <= 0} {
            return [expr {round($low + ($high - $low) * $a / ($a - $b))}]
        }
    }
    return [lindex $codes end]
}
