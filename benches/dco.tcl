# ==============================================================================
# dco.tcl -- ring DCO bands, fine range and gain at one corner
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

set vdd    [spice::vdd]
set folder [spice::dir]
set top    [file normalize [file join $here .. cells top crisp_mdll.spice]]

# ------------------------------------------------------------------ settings
# One cycle is counted for most codes.  The time-step beat moves a single
# period by up to about 0.05%, which is the resolution of the frequencies.
# The extremes and the codes that give the LSB count three.
set settle    4
set warm_time 5.5e-9
set cycles    1
set exact     3
set skip      1
set steps     50
set fine_grid 100
set spread    1.12
set spare     1.04
set segment   64
set lsb_bands {0 8 16 24 31}
set low_edge  400.0
set high_edge 800.0
set targets   {400 450 500 550 600 650 700 750 800}
set edge      100e-12
set within    0.1
set tail      4
set middle    512
set steps_lsb {64 512}
set started   [clock milliseconds]
set spent     {}

# Fast and slow guesses of the ring period at the ends of the range, before
# any run has measured it.
set guess_low  {4e-9 5e-9}
set guess_high {0.6e-9 1.1e-9}

# ------------------------------------------------------------------ runs
# A run holds one or more segments {band fine at}, each taking over at its
# own time, with the logic's 100 ps edges on the band and fine lines.  The
# segments of a run share its largest time step.
proc run {name segments step stop} {
    return [dict create name $name segments $segments step $step stop $stop]
}

# PWL points of the band and fine lines over the segments of a run
proc stimulus {segments} {
    global vdd edge
    set sources [dict create]
    foreach item $segments {
        lassign $item band fine at
        set levels {}
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend levels Vb$bit B$bit [expr {($band >> $bit) & 1 ? $vdd : 0}]
        }
        foreach port [spice::fine_ports] level [spice::fine_nodes $fine $vdd 0] {
            lappend levels V$port $port $level
        }
        foreach {source node level} $levels {
            if {![dict exists $sources $source]} {
                dict set sources $source [list $node [list 0 $level]]
                continue
            }
            lassign [dict get $sources $source] node points
            set last [lindex $points end]
            if {$level == $last} continue
            lappend points [format %.4e $at] $last [format %.4e [expr {$at + $edge}]] $level
            dict set sources $source [list $node $points]
        }
    }
    return $sources
}

# ------------------------------------------------------------------ deck
# A deck runs its transients one after the other in one ngspice process, so
# the models are read once.  A nodeset taken from an earlier operating point
# brings each run's initial point in tens of Newton iterations instead of a
# gmin ramp.  The ring runs inside the analog top, so its next stages and the
# top's wires load it: divider, latch and output buffer on CK, the latch on
# F and ADMIT, the matched DTC and the detector behind EDGE.  Injection is
# off and the reference held low, with the divider at N = 16 and the DTCs at
# their reset code.  RESTART holds the divider's count with CKDIV low, the
# heavier of the EDGE tap's two loads on F.  A counting divider moves the
# ring's period by 1.4 ps every eight cycles (tt), more than a tenth of a
# 64 LSB step, so no code step would read as settled.
proc deck {title runs {nodeset {}} {before {}} {after {}}} {
    global vdd top
    set text "* ring DCO in the analog top, $title\n"
    append text [spice::includes]
    append text ".include \"$top\"\n"
    append text "Vdco     vdco      0 $vdd\n"
    append text "Vblocks  vblocks   0 $vdd\n"
    append text "Rref     REF       refsource 50\n"
    append text "Vref     refsource 0 0\n"
    set start {{0 0 0}}
    if {[llength $runs] > 0} { set start [lrange [dict get [lindex $runs 0] segments] 0 0] }
    dict for {source line} [stimulus $start] {
        lassign $line node points
        append text [format "%-8s %-9s 0 pwl(%s)\n" $source $node $points]
    }
    # D 64, N 16, INJ_EN low, RESTART high
    append text "Xtop     REF vblocks B0 B1 B2 B3 B4 [spice::fine_ports]"
    append text " 0 0 0 0 0 0 vblocks 0 0 0 0 vblocks 0 vblocks BB CKDIV CLKOUT"
    append text " vblocks vdco vblocks vblocks vblocks vblocks vblocks 0 crisp_mdll\n"
    append text "Cbb      BB        0 4f\n"
    append text "Cckdiv   CKDIV     0 4f\n"
    append text "Cserial  CLKOUT    0 50f\n"
    append text ".ic v(xtop.ck)=0\n"
    append text ".options method=trap klu\n"
    foreach {node value} $nodeset {
        append text ".nodeset v($node)=$value\n"
    }
    append text ".control\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text $before
    append text "save v(xtop.ck) v(xtop.f) v(xtop.admit) i(Vdco) v(xtop.xdco.vn)\n"
    foreach run $runs {
        dict for {source line} [stimulus [dict get $run segments]] {
            append text "alter @$source\[pwl\] = \[ [lindex $line 1] \]\n"
        }
        append text [format "tran %.4e %.4e 0 %.4e\n" [dict get $run step] [dict get $run stop] [dict get $run step]]
        append text "wrdata [dict get $run name].txt v(xtop.ck) v(xtop.f) v(xtop.admit) i(Vdco)\n"
        append text "destroy all\n"
    }
    append text $after
    append text ".endc\n.end\n"
    return $text
}

# The fine DAC's DC points need no ring loads, because no DC current of the
# ring or its next stages reaches VN, so they run on the DCO and bias alone.
# The whole top's free operating point, with the divider's latches in it,
# finds no solution by gmin or source stepping at ff_cold_rchigh.
proc dac_deck {title nodeset control} {
    global vdd
    set text "* fine DAC of the ring DCO, $title\n"
    append text [spice::includes]
    append text "Vdco     vdco      0 $vdd\n"
    append text "Vbias    vbias     0 $vdd\n"
    append text "Rref     REF       0 50\n"
    append text "Vsel     SEL       0 0\n"
    append text "Vselb    SELB      0 $vdd\n"
    append text "Vckdiv   CKDIV     0 0\n"
    dict for {source line} [stimulus {{0 0 0}}] {
        lassign $line node points
        append text [format "%-8s %-9s 0 pwl(%s)\n" $source $node $points]
    }
    append text "Xbias    vbias IB vbias 0 crisp_bias\n"
    append text "Xdco     REF SEL SELB B0 B1 B2 B3 B4 [spice::fine_ports] IB CKDIV"
    append text " CK F EDGE ADMIT vdco 0 crisp_dco\n"
    foreach {node value} $nodeset {
        append text ".nodeset v($node)=$value\n"
    }
    append text ".control\n$control.endc\n.end\n"
    return $text
}

# Runs at fine codes near 0, 512 and 1023 start from the operating point,
# with CK held low, at that code, because the nodeset of a far code often
# fails at ff_cold and falls back to a gmin ramp.
proc nearest {fine} {
    if {$fine < 200} { return 0 }
    if {$fine > 800} { return 1023 }
    return 512
}

# Spreads the runs over as many decks as there are jobs, longest first, so
# that the decks end together, and runs them with any extra decks
# {folder name text}.  Runs that start from different operating points go to
# separate decks.  Returns the logs.
proc batch {title runs {extra {}}} {
    global folder spent points
    set groups [dict create]
    foreach run $runs {
        dict lappend groups [nearest [lindex [dict get $run segments] 0 1]] $run
    }
    set jobs [expr {[dict size $groups] > 1 ? 1 : [spice::jobs]}]
    set decks {}
    dict for {code members} $groups {
        set loads [lrepeat $jobs 0.0]
        set shares [lrepeat $jobs {}]
        set sized {}
        foreach run $members {
            lappend sized [list [expr {[dict get $run stop] / [dict get $run step]}] $run]
        }
        foreach item [lsort -real -decreasing -index 0 $sized] {
            set least 0
            for {set job 1} {$job < $jobs} {incr job} {
                if {[lindex $loads $job] < [lindex $loads $least]} { set least $job }
            }
            lset loads $least [expr {[lindex $loads $least] + [lindex $item 0]}]
            set share [lindex $shares $least]
            lappend share [lindex $item 1]
            lset shares $least $share
        }
        for {set job 0} {$job < $jobs} {incr job} {
            set share [lindex $shares $job]
            if {[llength $share] == 0} continue
            set name ${title}_[llength $decks]
            lappend decks [list [file join $folder runs] $name \
                [deck "$title, part [llength $decks]" $share [dict get $points $code]]]
        }
    }
    lappend decks {*}$extra
    lappend spent {*}[lmap deck $decks {lindex $deck 1}]
    return [spice::batch $decks]
}

# ------------------------------------------------------------------ one window
# Frequency, supply power, ADMIT's lead over F (signed, positive when ADMIT
# falls first) and CK's low phase in parts of the period, over count cycles
# of one segment, counted from rise begin after the segment's start.  After
# a switch, the rise that ends the switched cycle is rise 0.  Without begin,
# the count starts at the first rise after the warm-up.  Empty when the
# segment ended too early.
proc result {name from until count {begin {}}} {
    global folder vdd settle warm_time
    set wave  [measure::wave [file join $folder runs $name.txt]]
    set times [dict get $wave time]
    if {$until eq {}} { set until [lindex $times end] }
    set rises {}
    foreach rise [measure::crossings $times [dict get $wave v(xtop.ck)] [expr {$vdd / 2}] rise] {
        if {$rise > $from && $rise < $until} { lappend rises $rise }
    }
    if {$begin eq {}} {
        set begin $settle
        while {$begin < [llength $rises] && [lindex $rises $begin] < $warm_time} { incr begin }
    }
    if {[llength $rises] <= $begin + $count} { return {} }
    set first [lindex $rises $begin]
    set last  [lindex $rises [expr {$begin + $count}]]
    set half  [expr {($last - $first) / $count / 2}]
    if {$last + 0.4 * $half > $until} { return {} }

    set low  $vdd
    set high 0.0
    foreach time $times value [dict get $wave v(xtop.ck)] {
        if {$time < $first || $time > $last} continue
        set low  [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    if {$low > 0.1 * $vdd || $high < 0.9 * $vdd} {
        error [format "%s after %.3g s: CK swings %.2f to %.2f V only" $name $from $low $high]
    }

    set falls  [measure::crossings $times [dict get $wave v(xtop.f)] [expr {$vdd / 2}] fall]
    set admits [measure::crossings $times [dict get $wave v(xtop.admit)] [expr {$vdd / 2}] fall]
    set leads {}
    foreach fall $falls {
        if {$fall < $first || $fall > $last} continue
        set nearest {}
        foreach admit $admits {
            if {$nearest eq {} || abs($admit - $fall) < abs($nearest - $fall)} { set nearest $admit }
        }
        if {$nearest eq {} || abs($nearest - $fall) > $half} {
            error "$name: no ADMIT fall within half a period of F's fall"
        }
        lappend leads [expr {$fall - $nearest}]
    }
    if {[llength $leads] == 0} { error "$name: F never falls" }

    set frequency [expr {$count / ($last - $first)}]
    set power [measure::mean_power $times [dict get $wave i(vdco)] $vdd $first $last]
    set lead  [expr {[tcl::mathop::+ {*}$leads] / [llength $leads]}]

    # CK low phase
    set counted [lrange $rises $begin [expr {$begin + $count}]]
    set ck_falls [measure::crossings $times [dict get $wave v(xtop.ck)] [expr {$vdd / 2}] fall]
    set lows {}
    foreach rise [lrange $counted 1 end] {
        set before {}
        foreach fall $ck_falls {
            if {$fall < $rise} { set before $fall }
        }
        lappend lows [expr {$rise - $before}]
    }
    set low [expr {[tcl::mathop::+ {*}$lows] / [llength $lows] * $frequency}]
    return [list $frequency $power $lead $low]
}

# Rises to pass over after a band switch.  A switch of more than one band
# line, at a carry of the band code, disturbs a second cycle.
proc skipped {from to} {
    global skip
    set lines 0
    for {set bit 0} {$bit < 5} {incr bit} { incr lines [expr {(($from ^ $to) >> $bit) & 1}] }
    return [expr {$lines > 1 ? $skip + 1 : $skip}]
}

# Time a segment needs from an estimate of its period, with a fifth of a
# period to spare after the last counted rise.  The warm-up of a run
# lasts settle cycles, and at least warm_time: the kick of CK held low takes
# four cycles to die in the slow bands at ff_cold, and the bias some
# nanoseconds to follow the fast bands at ss_hot.
proc duration {period begin count} {
    global spare settle warm_time
    if {$begin eq {}} {
        set lead [expr {max($settle + 0.3, $warm_time / $period + 1.0)}]
    } else {
        set lead [expr {$begin + 1.1}]
    }
    return [expr {($lead + $count + 0.2) * $period * $spare}]
}

# Measures chains of codes {step {band fine count period} ...}, one run per
# chain, and returns a dict of results by {band fine}.  A code whose segment
# came out short is measured again on its own in a run of twice its time.
proc measure_chains {title chains} {
    set runs {}
    set windows {}
    foreach chain $chains {
        set step [lindex $chain 0]
        set at 0.0
        set segments {}
        set name {}
        foreach code [lrange $chain 1 end] {
            lassign $code band fine count period
            if {$name eq {}} {
                set name  band${band}_fine$fine
                set begin {}
            } else {
                set begin [skipped $previous $band]
            }
            set previous $band
            set length [duration $period $begin $count]
            lappend segments [list $band $fine $at]
            lappend windows [list $name $band $fine $count $period $step $at [expr {$at + $length}] $begin]
            set at [expr {$at + $length}]
        }
        lappend runs [run $name $segments $step $at]
    }
    batch $title $runs

    set results [dict create]
    set again {}
    foreach window $windows {
        lassign $window name band fine count period step from until begin
        set values [result $name $from $until $count $begin]
        if {$values eq {}} {
            lappend again [list $band $fine $count $period $step]
        } else {
            dict set results [list $band $fine] $values
        }
    }
    if {[llength $again] > 0} {
        set runs {}
        foreach code $again {
            lassign $code band fine count period step
            lappend runs [run again_band${band}_fine$fine [list [list $band $fine 0]] $step \
                [expr {2 * [duration $period {} $count]}]]
        }
        batch ${title}_again $runs
        foreach code $again {
            lassign $code band fine count period
            set values [result again_band${band}_fine$fine 0 {} $count]
            if {$values eq {}} { error "too few ring cycles at band $band fine $fine" }
            dict set results [list $band $fine] $values
        }
    }
    return $results
}

# ------------------------------------------------------------------ extremes
# The slowest and fastest codes set the time step of the others, with
# periods spread evenly over the band code.  Each run then steps to the other
# end of its band for the estimates that size later runs.  Operating points
# in band 0, with CK held low at fine codes 0, 512 and 1023, give the
# nodesets of later decks.  A second attempt, for twice the guessed periods,
# keeps the first one's operating points.
set probes "set filetype=ascii\n"
foreach code {0 512 1023} {
    dict for {source line} [stimulus [list [list 0 $code 0]]] {
        append probes "alter @$source\[pwl\] = \[ [lindex $line 1] \]\n"
    }
    append probes "tran 1e-12 2e-12 0 1e-12\nwrite held_$code.raw\ndestroy all\n"
}
foreach attempt {1 2} {
    set runs {}
    set extremes {}
    foreach {band fine other guesses} [list 0 0 1023 $guess_low 31 1023 0 $guess_high] {
        lassign $guesses fast slow
        set slow [expr {$attempt * $slow}]
        set at   [duration $slow {} $exact]
        set segments [list [list $band $fine 0] [list $band $other $at]]
        lappend runs [run band${band}_fine$fine $segments [expr {$fast / $steps}] [expr {$at + 4 * $slow}]]
        lappend extremes [list $band $fine $other $at]
    }
    set name extremes_$attempt
    set decks [list [list [file join $folder runs] $name [deck extremes $runs {} [expr {$attempt == 1 ? $probes : {}}]]]]
    lappend spent $name
    if {$attempt == 1} {
        lappend decks [list [file join $folder runs] dac_free \
            [dac_deck "free operating point" {} "op\nset width=400\nprint all > free.txt\n"]]
        lappend spent dac_free
    }
    spice::batch $decks
    set complete 1
    foreach extreme $extremes {
        lassign $extreme band fine other at
        if {[result band${band}_fine$fine 0 $at $exact] eq {}} { set complete 0 }
    }
    if {$complete} break
}

# first point of an ASCII raw file
proc operating {path} {
    set point {}
    set names {}
    set section {}
    set index 0
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {$line eq "Variables:" || $line eq "Values:"} {
            set section $line
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {$section eq "Variables:" && [llength $fields] == 3} {
            lappend names [lindex $fields 1]
        } elseif {$section eq "Values:"} {
            if {[llength $fields] == 2 && [lindex $fields 0] ne "0"} break
            set index [expr {[llength $fields] == 2 ? 0 : $index + 1}]
            set value [lindex $fields end]
            if {[regexp {^v\(([a-z0-9_.]+)\)$} [lindex $names $index] -> node] && [string is double -strict $value]} {
                lappend point $node $value
            }
        }
    }
    close $channel
    if {[llength $point] < 40} { error "$path gives too few nodes for a nodeset" }
    return $point
}

set free_point {}
set channel [open [file join $folder runs free.txt]]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*([a-z0-9_.]+)\s*=\s*(\S+)\s*$} $line -> node value] && [string is double -strict $value]} {
        lappend free_point $node $value
    }
}
close $channel
if {[llength $free_point] < 40} { error "the free operating point gives too few nodes for a nodeset" }

set points [dict create]
foreach code {0 512 1023} {
    dict set points $code [operating [file join $folder runs held_$code.raw]]
}


set results [dict create]
set estimates [dict create]
foreach extreme $extremes {
    lassign $extreme band fine other at
    set name band${band}_fine$fine
    set values [result $name 0 $at $exact]
    if {$values eq {}} { error "too few ring cycles at band $band fine $fine" }
    dict set results [list $band $fine] $values
    dict set estimates [list $band $fine] [expr {1.0 / [lindex $values 0]}]
    set wave  [measure::wave [file join $folder runs $name.txt]]
    set rises [measure::crossings [dict get $wave time] [dict get $wave v(xtop.ck)] [expr {$vdd / 2}] rise]
    set later [lmap rise $rises {expr {$rise > $at ? $rise : [continue]}}]
    if {[llength $later] < 4} { error "too few ring cycles after the step to fine $other in band $band" }
    dict set estimates [list $band $other] [expr {([lindex $later end] - [lindex $later end-2]) / 2}]
}
set slowest [dict get $estimates {0 0}]
set fastest [dict get $estimates {31 1023}]

# Period estimate, linear over the band code at both ends of the fine range
# and linear in frequency over the fine code
proc estimate {band fine} {
    global estimates
    foreach end {0 1023} {
        set bottom [dict get $estimates [list 0 $end]]
        set top    [dict get $estimates [list 31 $end]]
        set period($end) [expr {$bottom + ($top - $bottom) * $band / 31.0}]
    }
    return [expr {1.0 / (1.0 / $period(0) + (1.0 / $period(1023) - 1.0 / $period(0)) * $fine / 1023.0)}]
}

# ------------------------------------------------------------------ band runs
# Adjacent bands at the same fine code run as one chain, switched on the
# band lines only, because the ring settles within a cycle of a band switch
# but slowly after a large fine-code step.  A chain's time step is that of
# its fastest band, and a chain ends before that step falls below its first
# band's by more than the spread.  A band that gives the LSB closes its
# chain at fine code 0, so that it keeps its own time step, and counts more
# cycles, as do the extremes.
set chains {}
foreach fine {0 1023} {
    set chain {}
    set head 0.0
    for {set band 0} {$band < 32} {incr band} {
        if {[dict exists $results [list $band $fine]]} continue
        set period [expr {$slowest + ($fastest - $slowest) * $band / 31.0}]
        set step [expr {($fine == 0 ? $period : $period / 1.2) / $steps}]
        set closing [expr {$fine == 0 && $band in $lsb_bands}]
        set code [list $band $fine [expr {$closing ? $exact : $cycles}] [estimate $band $fine]]
        if {[llength $chain] > 0 && $head > $spread * $step} {
            lappend chains $chain
            set chain {}
        }
        if {[llength $chain] == 0} {
            set chain [list $step]
            set head $step
        }
        lset chain 0 $step
        lappend chain $code
        if {$closing} {
            lappend chains $chain
            set chain {}
        }
    }
    if {[llength $chain] > 0} { lappend chains $chain }
}
foreach band $lsb_bands {
    set period [expr {$slowest + ($fastest - $slowest) * $band / 31.0}]
    lappend chains [list [expr {$period / 1.2 / $steps}] [list $band $segment $exact [estimate $band $segment]]]
}
set results [dict merge $results [measure_chains bands $chains]]

# ------------------------------------------------------------------ bands
# The LSB at the bottom of the fine range, where it is largest in relative
# terms, comes from one segment's step in a few bands.
set lows {}
set highs {}
set lsb_max 0.0
for {set band 0} {$band < 32} {incr band} {
    set low  [lindex [dict get $results [list $band 0]] 0]
    set high [lindex [dict get $results [list $band 1023]] 0]
    if {$high <= $low} {
        error [format "band %d: fine code 1023 gives %.2f MHz, code 0 %.2f MHz" \
            $band [expr {$high / 1e6}] [expr {$low / 1e6}]]
    }
    if {$band in $lsb_bands} {
        set stepped [lindex [dict get $results [list $band $segment]] 0]
        if {$stepped <= $low || $stepped >= $high} {
            error [format "band %d: fine code %d gives %.2f MHz, outside %.2f..%.2f MHz" \
                $band $segment [expr {$stepped / 1e6}] [expr {$low / 1e6}] [expr {$high / 1e6}]]
        }
        set lsb_max [expr {max($lsb_max, ($stepped - $low) / $segment / $low * 100)}]
    }
    lappend lows  [expr {$low / 1e6}]
    lappend highs [expr {$high / 1e6}]
    spice::figure [format band%02d_lo_mhz $band] [expr {$low / 1e6}] %.2f
    spice::figure [format band%02d_hi_mhz $band] [expr {$high / 1e6}] %.2f
    spice::figure [format band%02d_lsb_khz $band] [expr {($high - $low) / 1023 / 1e3}] %.2f
}
spice::figure fmin_mhz [lindex $lows 0] %.2f
spice::figure fmax_mhz [lindex $highs 31] %.2f
spice::figure lsb_max_pct $lsb_max %.4f

# ------------------------------------------------------------------ adjacent bands
# A pair counts when either span reaches into 400..800 MHz. The step ratio
# belongs to the pair with the largest step.
set overlap_min {}
set step_max 0.0
set step_of_span 0.0
for {set band 0} {$band < 31} {incr band} {
    set low_a  [lindex $lows $band]
    set high_a [lindex $highs $band]
    set low_b  [lindex $lows [expr {$band + 1}]]
    set high_b [lindex $highs [expr {$band + 1}]]
    if {max($high_a, $high_b) < $low_edge || min($low_a, $low_b) > $high_edge} continue
    set narrow [expr {min($high_a - $low_a, $high_b - $low_b)}]
    set overlap [expr {($high_a - $low_b) / $narrow * 100}]
    if {$overlap_min eq {} || $overlap < $overlap_min} { set overlap_min $overlap }
    set centre_a [expr {($low_a + $high_a) / 2}]
    set centre_b [expr {($low_b + $high_b) / 2}]
    set step [expr {($centre_b - $centre_a) / (($centre_a + $centre_b) / 2) * 100}]
    if {$step > $step_max} {
        set step_max $step
        set step_of_span [expr {($centre_b - $centre_a) / $narrow}]
    }
}
if {$overlap_min eq {}} { error "no band reaches 400..800 MHz" }
spice::figure overlap_min_pct $overlap_min %.2f
spice::figure step_max_pct $step_max %.2f
spice::figure step_max_of_span $step_of_span %.3f

# ------------------------------------------------------------------ band per frequency
# The band chosen holds the frequency furthest from its span's ends, in
# shares of the span, so the most fine codes on either side.
set held {}
foreach target $targets {
    set best -1
    set margin 0.0
    for {set band 0} {$band < 32} {incr band} {
        set low  [lindex $lows $band]
        set high [lindex $highs $band]
        if {$target < $low || $target > $high} continue
        set share [expr {min($target - $low, $high - $target) / ($high - $low)}]
        if {$best < 0 || $share > $margin} {
            set best $band
            set margin $share
        }
    }
    dict set held $target $best
    spice::figure band_for_$target $best %d
}

# A frequency that no band holds is measured in the band whose span comes
# nearest to it, so that the figures that follow are still given, and its
# band_for figure reads -1.
set nearest [dict create]
proc usable_band {target} {
    global held lows highs nearest
    if {[dict get $held $target] >= 0} { return [dict get $held $target] }
    if {![dict exists $nearest $target]} {
        set best 0
        set gap {}
        for {set band 0} {$band < 32} {incr band} {
            set low  [lindex $lows $band]
            set high [lindex $highs $band]
            set distance [expr {$target < $low ? $low - $target : ($target > $high ? $target - $high : 0.0)}]
            if {$gap eq {} || $distance < $gap} {
                set gap $distance
                set best $band
            }
        }
        dict set nearest $target $best
        spice::figure band_nearest_$target $best %d
    }
    return [dict get $nearest $target]
}

# ------------------------------------------------------------------ gain at 800 MHz
set band [usable_band 800]
lassign [dict get $results [list $band 0]] low power_low lead_low
lassign [dict get $results [list $band 1023]] high power_high lead_high
set share [expr {($high_edge * 1e6 - $low) / ($high - $low)}]
spice::figure kdco_khz_per_lsb [expr {($high - $low) / 1023 / 1e3}] %.2f
spice::figure power_mw [expr {($power_low + $share * ($power_high - $power_low)) * 1e3}] %.3f
spice::figure admit_lead_ps [expr {($lead_low + $share * ($lead_high - $lead_low)) * 1e12}] %.1f

# ------------------------------------------------------------------ last runs
# The window phases, the code steps and the carries run in one batch.
# Window phases are taken in the middle of the fine range in the bands that
# hold 400 and 800 MHz (N = 8 and N = 16).
proc phase_run {name target} {
    global middle steps cycles
    set band   [usable_band $target]
    set period [estimate $band $middle]
    return [run $name [list [list $band $middle 0]] [expr {1e-6 / $target / $steps}] \
        [duration $period {} $cycles]]
}

set runs {}
foreach target {400 800} {
    lappend runs [phase_run phase_$target $target]
}

# Steps up and down about the middle code in the band that holds 800 MHz,
# with the logic's 100 ps edges on T and L. Each step is taken at two phases
# of the ring, half a period apart, and the slowest case counts.  They take
# 100 time steps a cycle: at 50 the time-step beat swings the period by
# 0.6 ps over some ten cycles (tt, with the ring's loads), a twentieth of a
# 64 LSB step, which reads as a step still settling.
set band   [usable_band 800]
set period [expr {1e-6 / $high_edge}]
set before 12
set after  24
set cases  {}
foreach size $steps_lsb {
    set low_code  [expr {$middle - $size / 2}]
    set high_code [expr {$middle + $size / 2}]
    foreach {from to} [list $low_code $high_code $high_code $low_code] {
        foreach phase {0.0 0.5} {
            set at [expr {($before + $phase) * $period}]
            lappend cases [list $size $from $to $at step_${from}_${to}_[expr {round($phase * 10)}]]
        }
    }
}
foreach case $cases {
    lassign $case size from to at name
    lappend runs [run $name [list [list $band $from 0] [list $band $to $at]] \
        [expr {$period / $fine_grid}] [expr {$at + $after * $period}]]
}

# VN carries the whole DAC current, so its operating point at both sides of
# every binary and segment carry shows whether the code is monotonic.  Each
# point starts from the free operating point, and the tight tolerances bring
# it to the answer of a gmin ramp from zero.
set pairs {}
foreach code {1 2 4 8 16 32} { lappend pairs [expr {$code - 1}] $code }
for {set code 64} {$code < 1024} {incr code 64} { lappend pairs [expr {$code - 1}] $code }
set codes [lsort -integer -unique [concat 0 1023 $pairs]]
set carries "option reltol=1e-6 vntol=1e-9\n"
foreach code $codes {
    dict for {source line} [stimulus [list [list 0 $code 0]]] {
        append carries "alter @$source\[pwl\] = \[ [lindex $line 1] \]\n"
    }
    append carries "op\nlet vn_$code = v(xdco.vn)\nprint vn_$code\n"
}
set carries [list [file join $folder runs] carries [dac_deck carries $free_point $carries]]
set logs [batch last $runs [list $carries]]

# ------------------------------------------------------------------ window phases
foreach target {400 800} ratio {8 16} {
    set values [result phase_$target 0 {} $cycles]
    if {$values eq {}} {
        set again [phase_run again_phase_$target $target]
        dict set again stop [expr {2 * [dict get $again stop]}]
        batch phase_again [list $again]
        set values [result again_phase_$target 0 {} $cycles]
        if {$values eq {}} { error "too few ring cycles in the band that holds $target MHz" }
    }
    lassign $values frequency power lead low
    spice::figure ck_low_pct_$ratio [expr {$low * 100}] %.2f
    spice::figure admit_lead_pct_$ratio [expr {$lead * $frequency * 100}] %.2f
}

# ------------------------------------------------------------------ code steps
# A step still moving at the end of its run has not settled in it.  Its
# time is then taken as the run's length after the step, a bound that fails
# the row, and the step is counted.
set band [usable_band 800]
set slowest [dict create]
set unsettled 0
foreach case $cases {
    lassign $case size from to at name
    set wave  [measure::wave [file join $folder runs $name.txt]]
    set times [dict get $wave time]
    measure::covers $times 0 [expr {$at + 0.999 * $after * $period}]
    set rises [measure::crossings $times [dict get $wave v(xtop.ck)] [expr {$vdd / 2}] rise]
    if {[catch {measure::settle $rises [expr {$at + $edge / 2}] $within $tail} time]} {
        if {![regexp {still settling|leaves its final band} $time]} {
            error "step $from to $to in band $band: $time"
        }
        puts stderr "step $from to $to in band $band: $time"
        incr unsettled
        set time [expr {$after * $period - $edge / 2}]
    }
    if {![dict exists $slowest $size] || $time > [dict get $slowest $size]} {
        dict set slowest $size $time
    }
}
set worst 0.0
foreach size $steps_lsb {
    spice::figure fine_settle_ns_$size [expr {[dict get $slowest $size] * 1e9}] %.3f
    set worst [expr {max($worst, [dict get $slowest $size])}]
}
spice::figure fine_settle_ns [expr {$worst * 1e9}] %.3f
spice::figure fine_unsettled_steps $unsettled %d

# ------------------------------------------------------------------ carries
set values [spice::values [join $logs \n]]
set span [expr {[spice::value $values vn_1023] - [spice::value $values vn_0]}]
if {$span <= 0} { error "VN does not rise over the fine code" }
set carry_min {}
foreach {below above} $pairs {
    set rise [expr {([spice::value $values vn_$above] - [spice::value $values vn_$below]) / $span * 1023}]
    if {$carry_min eq {} || $rise < $carry_min} { set carry_min $rise }
}
spice::figure carry_step_min_lsb $carry_min %.3f
set seconds 0.0
foreach name $spent { set seconds [expr {$seconds + [spice::cpu [file join $folder runs] $name]}] }
spice::figure spice_cpu_s $seconds %.1f
spice::cost
