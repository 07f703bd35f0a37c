# ==============================================================================
# window.tcl -- injection window passes, code search and case results
# ==============================================================================

# ------------------------------------------------------------------ conditions
set reference_period  20e-9
set edge_time         100e-12
set ratios            {8 16}
set detune            0.005
set copy_edges        8
set steps_per_cycle   40
set restart_time      1.5e-9

# Loads of the blocks outside these benches, from their input devices.
set load_dtc          11f
set load_buffer       3f
set load_detector     2.5f

# ------------------------------------------------------------------ deck parts
proc bits {value width} {
    set nodes {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend nodes [expr {($value >> $bit) & 1 ? "vdd" : "0"}]
    }
    return $nodes
}

# PWL points of a logic signal from its transitions {time level}, each time
# being the mid-point of a linear edge.  A last point far past any run keeps
# the final level, so that a signal without transitions still has two.
proc pwl {start transitions} {
    global vdd edge_time
    set half [expr {$edge_time / 2}]
    set level $start
    set points [list 0 [expr {$level ? $vdd : 0}]]
    foreach transition [lsort -real -index 0 $transitions] {
        lassign $transition time next
        if {$next == $level} { continue }
        lappend points [format %.6e [expr {$time - $half}]] [expr {$level ? $vdd : 0}]
        lappend points [format %.6e [expr {$time + $half}]] [expr {$next ? $vdd : 0}]
        set level $next
    }
    lappend points 1 [expr {$level ? $vdd : 0}]
    return $points
}

# A reference from its rising edges; with a hold time it keeps the level it
# has at that time.
proc reference_source {rises {hold {}}} {
    global reference_period
    set transitions {}
    foreach rise $rises {
        lappend transitions [list $rise 1]
        set fall [expr {$rise + $reference_period / 2}]
        if {$hold ne {} && $fall > $hold} { break }
        lappend transitions [list $fall 0]
    }
    return [pwl 0 $transitions]
}

proc regular_rises {first stop} {
    global reference_period
    set rises {}
    for {set time $first} {$time < $stop} {set time [expr {$time + $reference_period}]} {
        lappend rises $time
    }
    return $rises
}

# ------------------------------------------------------------------ session
# One ngspice session holds the blocks for the whole bench: the code search,
# the alignment runs and the cases are passes on one parse.  Codes and the
# ratio are sources, and the reference and INJ_EN are PWL sources that each
# pass sets.  The ring starts from the operating point with CK held low, so
# the bias is settled and the ring starts at once.  RESTART is released
# after the first cycles, so the divider's first count is a whole one.
proc code_lines {} {
    set lines {}
    foreach {prefix first count} {B 0 5 T 1 15 L 0 6 N 0 5} {
        for {set index $first} {$index < $first + $count} {incr index} { lappend lines $prefix$index }
    }
    return $lines
}

proc code_levels {ratio code} {
    lassign $code band fine
    return [concat [bits $band 5] [spice::fine_nodes $fine] [bits $ratio 5]]
}

proc netlist {{point {}}} {
    global vdd load_dtc load_buffer load_detector restart_time
    set lines [code_lines]
    set band  [lrange $lines 0 4]
    set fine  [lrange $lines 5 25]
    set ratio [lrange $lines 26 30]
    set text "* [file rootname [file tail $::argv0]] bench: ring, latch, divider and bias\n"
    append text [spice::includes]
    append text "\n* supply, reference from a 50 ohm source, injection enable\n"
    append text "Vrail       vdd         0      $vdd\n"
    append text "Vreference  refsource   0      PWL(0 0 1 0)\n"
    append text "Rsource     refsource   REF    50\n"
    append text "Vinject     INJ_EN      0      PWL(0 0 1 0)\n"
    append text "Vrestart    RESTART     0      PWL([join [lrange [pwl 1 [list [list $restart_time 0]]] 0 end-2]])\n"
    append text "\n* band, fine code and ratio\n"
    foreach line $lines {
        append text [format "%-11s %-11s 0      0\n" V$line $line]
    }
    append text "\n* blocks\n"
    append text "Xbias vdd IB vdd 0 crisp_bias\n"
    append text "Xdco REF SEL SELB [join $band] [join $fine] IB CKDIV CK F EDGE ADMIT vdd 0 crisp_dco\n"
    append text "Xdiv CK [join $ratio] INJ_EN RESTART MARK CKDIV vdd 0 crisp_div\n"
    append text "Xsel MARK CK F ADMIT SEL SELB vdd 0 crisp_sel\n"
    append text "\n* inputs of the DTC, output buffer and detector\n"
    append text "Cdtc        REF         0      $load_dtc\n"
    append text "Cbuffer     CK          0      $load_buffer\n"
    append text "Cdetector   EDGE        0      $load_detector\n"
    # KLU is named because these runs otherwise fall back to Sparse 1.3,
    # which gave the same edges at a sixth more CPU time.
    append text "\n.ic v(CK)=0\n"
    append text ".options method=trap klu\n"
    if {[llength $point] > 0} {
        append text "\n* nodeset from an earlier operating point at this ratio\n"
        foreach {node value} $point {
            append text ".nodeset v($node)=$value\n"
        }
    }
    append text ".end\n"
    return $text
}

# ------------------------------------------------------------------ operating points
# The operating point takes a gmin ramp of about 4000 Newton iterations at
# ff_cold, 13 s a pass.  The initial transient solution of an earlier pass at
# the same ratio, given as a nodeset, brings it in about 70 iterations to the
# same point.  A nodeset is parsed with the deck, so the session is opened
# again when a pass needs another ratio's nodeset.  A nodeset from the other
# ratio can miss the divider's state, and the ramp then runs as before.
set operating_points [dict create]
set session          {}
set session_ratio    {}
set session_count    0

# Initial transient solutions in a session's output, one {node value ...}
# list for each, without the nodes that sources drive and without CK, which
# the .ic holds.
proc initial_solutions {lines} {
    set driven [concat {vdd refsource inj_en restart ck} [string tolower [code_lines]]]
    return [lmap point [spice::initial_solutions $lines] {
        dict filter $point script {node value} { expr {$node ni $driven} }
    }]
}

proc session {} {
    global session session_ratio session_count operating_points folder
    if {$session eq {}} {
        file mkdir [file join $folder runs]
        set point {}
        if {$session_ratio ne {}} { set point [dict get $operating_points $session_ratio] }
        incr session_count
        set session [spice::open_session [file join $folder runs] window_$session_count [netlist $point]]
    }
    return $session
}

proc close_session {} {
    global session
    if {$session ne {}} { spice::close_session $session }
    set session {}
}

# Every pass must reach the bias point of the first ramp: a nodeset that
# left the bias in its zero-current state would show in IB.
proc check_operating_point {name point} {
    global operating_points
    if {![dict exists $point ib]} { error "$name: no initial transient solution in the session output" }
    dict for {ratio reference} $operating_points {
        if {abs([dict get $point ib] - [dict get $reference ib]) > 1e-3} {
            error [format "%s: IB is %.4f V at the operating point, %.4f V in the first pass at N = %d" \
                $name [dict get $point ib] [dict get $reference ib] $ratio]
        }
        break
    }
}

proc tran {period stop} {
    global steps_per_cycle
    set step [expr {$period / $steps_per_cycle}]
    return [format "%.3e %.6e 0 %.3e" [expr {$step / 5}] $stop $step]
}

# A pass is {name ratio code reference inject period stop vectors}, with
# the reference and INJ_EN as PWL points and period the ring period that
# sets the time step.  Vectors are saved in lower case, because an
# interactive save of v(CK) matches no vector and the analysis is refused.
proc pass_commands {pass} {
    global vdd
    lassign $pass name ratio code reference inject period stop vectors
    set commands {"set wr_singlescale" "set wr_vecnames" "delete all"}
    lappend commands "alter @vreference\[pwl\] = \[ [join $reference] \]"
    lappend commands "alter @vinject\[pwl\] = \[ [join $inject] \]"
    foreach line [code_lines] level [code_levels $ratio $code] {
        lappend commands "alter v$line dc = [expr {$level eq "vdd" ? $vdd : 0}]"
    }
    lappend commands "save [string tolower [join $vectors]]"
    lappend commands "tran [tran $period $stop]"
    lappend commands "wrdata $name.txt [join $vectors]"
    lappend commands "destroy all"
    return $commands
}

# Runs passes and returns their waveforms in the order given.  Passes at the
# ratio of the session's nodeset go first, so that a batch opens the session
# again at most once.  The first pass at a ratio leaves its operating point
# as that ratio's nodeset.
proc run_passes {passes} {
    global folder session session_ratio operating_points
    set order {}
    set index 0
    foreach pass $passes {
        lappend order [list [expr {[lindex $pass 1] != $session_ratio}] $index]
        incr index
    }
    foreach entry [lsort -integer -index 0 $order] {
        set pass [lindex $passes [lindex $entry 1]]
        set ratio [lindex $pass 1]
        if {$ratio != $session_ratio && [dict exists $operating_points $ratio]} {
            close_session
            set session_ratio $ratio
        }
        spice::send [session] [pass_commands $pass]
        set solutions [initial_solutions [spice::collect [session]]]
        if {[llength $solutions] != 1} {
            error "[lindex $pass 0]: [llength $solutions] initial transient solutions in the session output"
        }
        set point [lindex $solutions 0]
        if {![dict exists $operating_points $ratio]} {
            if {![dict exists $point ib]} { error "[lindex $pass 0]: no IB in the initial transient solution" }
            dict set operating_points $ratio $point
        }
        check_operating_point [lindex $pass 0] $point
    }
    return [lmap pass $passes {measure::wave [file join $folder runs [lindex $pass 0].txt]}]
}

# ------------------------------------------------------------------ code search
# The free ring with injection off and the reference low or running.  A
# running reference changes the ring's period within the reference period,
# so a measurement with it running averages over whole reference periods.
proc search_pass {ratio code running stop name} {
    global reference_period
    set reference [pwl 0 {}]
    if {$running} { set reference [reference_source [regular_rises 2e-9 $stop]] }
    return [list $name $ratio $code $reference [pwl 0 {}] [expr {$reference_period / $ratio}] $stop \
        {v(CK) v(F) v(CKDIV)}]
}

# A request is {ratio code running}.  With the reference low the frequency
# comes from 3 cycles after 3, which is enough to choose a band; with it
# running, from N / 4 spans of N cycles after 4, so each span is one
# reference period near the target.
set frequency_memo [dict create]
set alignment_memo [dict create]

proc rises_needed {ratio running} {
    return [expr {$running ? 5 + $ratio + $ratio / 4 : 7}]
}

# Each request's slowest expected frequency, one value for all of them or
# one per request, sets its run length, 2% past the rises needed, and its
# ratio sets the time step.  A run that falls short is made again twice as
# long.
proc frequencies {requests expected} {
    global frequency_memo alignment_memo
    if {[llength $expected] == 1} { set expected [lrepeat [llength $requests] $expected] }
    set todo [dict create]
    foreach request $requests guess $expected {
        if {![dict exists $frequency_memo $request]} { dict set todo $request $guess }
    }
    for {set attempt 0} {$attempt < 3 && [dict size $todo] > 0} {incr attempt} {
        set passes {}
        dict for {request guess} $todo {
            lassign $request ratio code running
            set stop [expr {(1.02 * [rises_needed $ratio $running] / $guess + 0.5e-9) * (1 << $attempt)}]
            set name [format "n%d_b%d_f%d_%s" $ratio {*}$code [expr {$running ? "running" : "low"}]]
            lappend passes [search_pass $ratio $code $running $stop $name]
        }
        set retry [dict create]
        foreach wave [run_passes $passes] {request guess} $todo {
            lassign $request ratio code running
            set rises [edges $wave v(ck) rise]
            if {[llength $rises] < [rises_needed $ratio $running]} {
                dict set retry $request $guess
                continue
            }
            if {$running} {
                set spans {}
                for {set k 4} {$k <= 4 + $ratio / 4} {incr k} {
                    lappend spans [expr {[lindex $rises [expr {$k + $ratio}]] - [lindex $rises $k]}]
                }
                set period [expr {[tcl::mathop::+ {*}$spans] / [llength $spans] / $ratio}]
            } else {
                set period [expr {([lindex $rises 6] - [lindex $rises 3]) / 3.0}]
            }
            dict set frequency_memo $request [expr {1.0 / $period}]
            if {$running} {
                set time [alignment $ratio $wave]
                if {$time ne {}} { dict set alignment_memo [list $ratio $code] $time }
            }
        }
        set todo $retry
    }
    if {[dict size $todo] > 0} { error "the free ring gave too few cycles at [dict keys $todo]" }
    return [lmap request $requests {dict get $frequency_memo $request}]
}

# Bands step the period about evenly, so each target's band first comes
# from the period line through two bands measured with the reference low.
# From then on every run has the reference running: a band whose mid code
# misses the target by more than 6% is replaced by its neighbour, and the
# fine code follows by steps from the measured codes that bracket the
# target, or from the nearest two.  A prediction within one code of the
# nearest code so far ends the search at that code without a run to confirm
# it.  Returns {band fine step} for each ratio, the step being the
# frequency change for one code from the chosen code to the measured code
# furthest from it.  Band 10 runs at 210 to 500 MHz over the
# corners and band 22 at 1.56 to 1.76 times that, and a run at a band's
# first code is sized for a ring 10% slow, at a predicted code for one 2%
# slow.
proc search {ratios targets {bands {}}} {
    if {$bands eq {}} {
        set low {}
        set guess 200e6
        foreach band {10 22} {
            set frequency [frequencies [list [list 16 [list $band 512] 0]] $guess]
            lappend low [list $band [expr {1.0 / $frequency}]]
            set guess [expr {1.4 * $frequency}]
        }
        lassign $low first second
        lassign $first band_a period_a
        lassign $second band_b period_b
        set bands [lmap target $targets {
            set band [expr {round($band_a + (1.0 / $target - $period_a) * ($band_b - $band_a) / ($period_b - $period_a))}]
            expr {min(31, max(0, $band))}
        }]
    }
    set guesses [lmap target $targets {list 512}]
    set points [lmap target $targets {dict create}]
    set visited [lmap band $bands {list $band}]
    for {set step 0} {$step < 8} {incr step} {
        set batch {}
        set expected {}
        foreach ratio $ratios band $bands guess $guesses target $targets known $points {
            if {$guess ne {}} {
                lappend batch [list $ratio [list $band $guess] 1]
                lappend expected [expr {([dict size $known] == 0 ? 0.9 : 0.98) * $target}]
            }
        }
        if {[llength $batch] == 0} break
        frequencies $batch $expected
        set next_bands {}
        set next_guesses {}
        set next_points {}
        set next_visited {}
        foreach ratio $ratios target $targets band $bands guess $guesses known $points seen $visited {
            if {$guess ne {}} {
                set frequency [frequencies [list [list $ratio [list $band $guess] 1]] $target]
                set neighbour [expr {$band + ($frequency < $target ? 1 : -1)}]
                if {[dict size $known] == 0 && abs($frequency / $target - 1) > 0.06
                        && $neighbour >= 0 && $neighbour <= 31 && $neighbour ni $seen} {
                    set band $neighbour
                    lappend seen $band
                } else {
                    dict set known $guess $frequency
                    set guess [expr {abs($frequency / $target - 1) <= 1e-4 ? {} : [next_code $known $target]}]
                    if {$guess ne {} && abs($guess - [nearest $known $target]) <= 1} { set guess {} }
                }
            }
            lappend next_bands $band
            lappend next_guesses $guess
            lappend next_points $known
            lappend next_visited $seen
        }
        set bands $next_bands
        set guesses $next_guesses
        set points $next_points
        set visited $next_visited
    }
    return [lmap band $bands known $points target $targets {
        set code [nearest $known $target]
        list $band $code [local_slope $known $code $target]
    }]
}

proc next_code {known target} {
    set nominal [expr {0.16 * $target / 1024}]
    set points [lsort -real -index 2 [lmap {code frequency} $known {
        list $code $frequency [expr {abs($frequency - $target)}]
    }]]
    set below [lsearch -inline -real -index 1 -bisect [lsort -real -index 1 $points] $target]
    set above {}
    foreach point [lsort -real -index 1 $points] {
        if {[lindex $point 1] >= $target} { set above $point; break }
    }
    if {$below ne {} && $above ne {}} {
        set pair [list $below $above]
    } else {
        set pair [lrange $points 0 1]
    }
    lassign [lindex $pair 0] code_a frequency_a
    set slope $nominal
    if {[llength $pair] == 2} {
        lassign [lindex $pair 1] code_b frequency_b
        if {$code_b != $code_a} { set slope [expr {($frequency_b - $frequency_a) / double($code_b - $code_a)}] }
    }
    if {$slope <= 0} { set slope $nominal }
    set code [expr {round($code_a + ($target - $frequency_a) / $slope)}]
    if {$code < 0 || $code > 1023} {
        error [format "%.2f MHz is outside the fine range of its band (code %d)" [expr {$target / 1e6}] $code]
    }
    return $code
}

# The band's slope at the chosen code, from the measured code furthest from
# it: a neighbour two or three codes away gives a slope that swings with a
# fraction of a ps of period noise, and the fast code 0.5% above with it.
proc local_slope {known code target} {
    set slope {}
    dict for {other frequency} $known {
        if {$other == $code} continue
        set value [expr {($frequency - [dict get $known $code]) / double($other - $code)}]
        if {$value > 0 && ($slope eq {} || abs($other - $code) > abs([lindex $slope 1] - $code))} {
            set slope [list $value $other]
        }
    }
    if {$slope eq {}} { return [expr {0.16 * $target / 1024}] }
    return [lindex $slope 0]
}

proc nearest {points target} {
    set best {}
    dict for {code frequency} $points {
        set error [expr {abs($frequency - $target)}]
        if {$best eq {} || $error < [lindex $best 1]} { set best [list $code $error] }
    }
    return [lindex $best 0]
}

# ------------------------------------------------------------------ waveforms
proc edges {wave vector dir} {
    global vdd
    return [measure::crossings [dict get $wave time] [dict get $wave $vector] [expr {$vdd / 2}] $dir]
}

proc index_after {times time} {
    set index 0
    foreach value $times {
        if {$value > $time} { return $index }
        incr index
    }
    error "no edge after [format %.4e $time]"
}

proc first_after {times time} {
    return [lindex $times [index_after $times $time]]
}

proc last_before {times time} {
    set found {}
    foreach value $times { if {$value < $time} { set found $value } }
    if {$found eq {}} { error "no edge before [format %.4e $time]" }
    return $found
}

proc largest {values} {
    set found 0.0
    foreach value $values { if {abs($value) > abs($found)} { set found $value } }
    return $found
}

proc percent {width ratio} {
    global reference_period
    return [expr {100.0 * $width * $ratio / $reference_period}]
}

# ------------------------------------------------------------------ alignment
# Every case deck repeats its alignment run up to the first window: the
# reference is low and injection enabled from the start, and neither acts
# before the divider's first mark.  The first reference rise is put on F's
# fall before the first marked edge.  A code that the search ran with the
# reference running takes that F fall from its search run instead, where
# the reference's edges before the mark move it by a few picoseconds (4 ps
# at tt).  At tt, ss_hot and ff_cold that first reference lies past the
# early side of the capture range, where CK's rise no longer follows it.
proc align_pass {ratio code stop name} {
    global reference_period
    return [list $name $ratio $code [pwl 0 {}] [pwl 1 {}] [expr {$reference_period / $ratio}] $stop \
        {v(CK) v(F) v(CKDIV)}]
}

proc alignment {ratio wave} {
    set rises [edges $wave v(ck) rise]
    set f_falls [edges $wave v(f) fall]
    foreach mark [edges $wave v(ckdiv) rise] {
        if {[catch {first_after $rises $mark} marked]} break
        return [last_before $f_falls $marked]
    }
    return {}
}

# The divider's first count after RESTART can take longer than N cycles, so
# a run that ends before it is made one reference period longer.
proc alignments {requests} {
    global reference_period restart_time alignment_memo
    set found [dict create]
    foreach request $requests {
        if {[dict exists $alignment_memo $request]} { dict set found $request [dict get $alignment_memo $request] }
    }
    for {set extra 0} {$extra < 3 && [dict size $found] < [llength $requests]} {incr extra} {
        set passes {}
        set missing {}
        foreach request $requests {
            if {[dict exists $found $request] || $request in $missing} continue
            lassign $request ratio code
            set stop [expr {$restart_time + (1.35 + $extra) * $reference_period}]
            lappend passes [align_pass $ratio $code $stop [format "align_n%d_b%d_f%d" $ratio {*}$code]]
            lappend missing $request
        }
        foreach request $missing wave [run_passes $passes] {
            set time [alignment [lindex $request 0] $wave]
            if {$time ne {}} {
                dict set found $request $time
                dict set alignment_memo $request $time
            }
        }
    }
    if {[dict size $found] < [llength $requests]} { error "the divider gave no count in the alignment runs" }
    return [lmap request $requests {dict get $found $request}]
}

# ------------------------------------------------------------------ cases
# A case is a list of windows {kind offset}, each window opened by one
# reference rise placed offset after one reference period from the last.
# INJ_EN starts at a level and changes at edges {window delay level}.  A
# hold {share count} stops the reference at that share of the last period,
# and the run goes on for count windows of the ring, with 15% to spare for
# a ring that the held level slows.
proc case_pass {name group ratio code align windows inject hold} {
    global reference_period
    set rises {}
    set kinds {}
    set time $align
    foreach window $windows {
        lassign $window kind offset
        if {[llength $rises] > 0} { set time [expr {$time + $reference_period + $offset}] }
        lappend rises $time
        lappend kinds [list $kind $offset $time]
    }
    set hold_time {}
    set held 0
    if {$hold ne {}} {
        lassign $hold share held
        set hold_time [expr {$time + $share * $reference_period}]
    }
    set stop [expr {$time + (1 + 1.15 * $held) * $reference_period + 0.2e-9}]
    set edges {}
    foreach edge [lassign $inject start] {
        lassign $edge window delay level
        lappend edges [list [expr {[lindex $kinds $window 2] + $delay}] $level]
    }
    set pass [list $name $ratio $code [reference_source $rises $hold_time] [pwl $start $edges] \
        [expr {$reference_period / $ratio}] $stop {v(CK) v(F) v(REF) v(CKDIV) v(SEL) v(SELB)}]
    return [list $pass [dict create name $name group $group ratio $ratio align $align kinds $kinds \
        held $held stop $stop]]
}

proc case_result {wave meta} {
    global reference_period
    set ratio  [dict get $meta ratio]
    set period [expr {$reference_period / $ratio}]
    set align  [dict get $meta align]
    set kinds  [dict get $meta kinds]
    set times  [dict get $wave time]

    set ck_rises   [edges $wave v(ck) rise]
    set ck_falls   [edges $wave v(ck) fall]
    set f_falls    [edges $wave v(f) fall]
    set f_rises    [edges $wave v(f) rise]
    set sel_rises  [edges $wave v(sel) rise]
    set sel_falls  [edges $wave v(sel) fall]
    set selb_rises [edges $wave v(selb) rise]
    set references [edges $wave v(ref) rise]
    if {[llength $references] != [llength $kinds]} {
        error "[dict get $meta name]: [llength $references] reference rises where the case has [llength $kinds]"
    }

    # While the reference runs, the windows are its periods, moved half a
    # ring period early so that no edge of a running ring sits on a
    # boundary.  With the reference stopped they are N periods of the ring
    # as it runs with the held level, from half a period before its first
    # edge, the period being the mean over the held run.
    set marks [lmap time $references {expr {$time - $period / 2}}]
    set held_start [expr {[lindex $references end] + $reference_period - $period / 2}]
    set held [dict get $meta held]
    set held_period {}
    if {$held > 0} {
        set held_rises [lmap time $ck_rises { if {$time <= $held_start} continue; set time }]
        if {[llength $held_rises] >= 2} {
            set held_period [expr {([lindex $held_rises end] - [lindex $held_rises 0]) / ([llength $held_rises] - 1)}]
            set first [expr {[lindex $held_rises 0] - $held_period / 2}]
        } else {
            # A ring that stops with the reference has no held period, so its
            # windows take the ring's period before the stop and count the
            # edges it still makes.
            set before [lmap time $ck_rises { if {$time > $held_start} continue; set time }]
            if {[llength $before] <= $ratio} { error "[dict get $meta name]: too few CK rises before the reference stopped" }
            set held_period [expr {([lindex $before end] - [lindex $before end-$ratio]) / $ratio}]
            set first $held_start
            puts "[dict get $meta name]: the ring stopped with the reference held"
        }
        for {set index 0} {$index <= $held} {incr index} {
            lappend marks [expr {$first + $index * $ratio * $held_period}]
        }
    } else {
        lappend marks $held_start
    }
    measure::covers $times [lindex $marks 0] [lindex $marks end]
    set counts [measure::count_between $marks $ck_rises]

    set pulses [lmap pulse [measure::pulse_widths $ck_rises $ck_falls] {
        if {[lindex $pulse 2] < $align - 1.5 * $period} continue
        set pulse
    }]

    # F's fall to CK's rise at the marked edges after the stop, and at the
    # ring's own edges
    set held_edges {}
    set natural {}
    set marked {}
    foreach mark [edges $wave v(ckdiv) rise] {
        if {$mark > $held_start && $mark < [lindex $ck_rises end]} { lappend marked [first_after $ck_rises $mark] }
    }
    # A marked rise that ADMIT sets under a reference held high can come a
    # few ps before F's own fall, so it is paired with the first F fall
    # after CK's preceding fall, which is its own cycle's, and may come out
    # negative.
    foreach rise $ck_rises {
        if {$rise <= $held_start + $period} continue
        if {$rise in $marked} {
            lappend held_edges [expr {$rise - [first_after $f_falls [last_before $ck_falls $rise]]}]
        } else {
            lappend natural [expr {$rise - [last_before $f_falls $rise]}]
        }
    }

    set window_rises {}
    foreach reference $references {
        lappend window_rises [lindex $ck_rises [index_after $ck_rises [expr {$reference - $period / 2}]]]
    }
    foreach rise $ck_rises {
        if {$rise <= $align + $period || $rise >= $held_start || $rise in $window_rises} continue
        lappend natural [expr {$rise - [last_before $f_falls $rise]}]
    }

    set windows {}
    foreach reference $references kind $kinds count [lrange $counts 0 [llength $references]-1] {
        set edge [index_after $ck_rises [expr {$reference - $period / 2}]]
        set rise [lindex $ck_rises $edge]
        set f_fall [last_before $f_falls $rise]
        set high {}
        foreach offset {-1 0 1} {
            set start [lindex $ck_rises [expr {$edge + $offset}]]
            lappend high [expr {[first_after $ck_falls $start] - $start}]
        }
        set window [dict create kind [lindex $kind 0] reference $reference edge $edge rise $rise \
            f_fall $f_fall high $high count $count]
        set opened {}
        foreach time $sel_rises { if {$time < $f_fall} { set opened $time } }
        if {$opened ne {} && $opened > $f_fall - $period} {
            dict set window set_margin   [expr {$f_fall - $opened}]
            dict set window reset_delay  [expr {[first_after $sel_falls $opened] - $rise}]
            dict set window reset_margin [expr {[first_after $f_rises $rise] - [first_after $selb_rises $opened]}]
        }
        lappend windows $window
    }
    return [dict create ratio $ratio counts $counts pulses $pulses windows $windows rises $ck_rises \
        held_start $held_start held_period $held_period held_edges $held_edges natural $natural]
}


# ------------------------------------------------------------------ codes
# Codes of the ratios at N times the reference, {ratio {tuned {band fine}
# fast {band fine}}}.  A tuned code too near the top of its band leaves no
# room for the fast code, so that ratio is searched again in the next band up.
# The ratios are searched in turn, N = 16 first as the band runs leave its
# session open, and the alignment runs of the tunes named in aligned follow
# each search, so a session is opened again only for the other nodeset.
proc tuned_codes {{aligned {}}} {
    global ratios reference_period detune
    set found [dict create]
    foreach ratio [lsort -integer -decreasing $ratios] {
        set target [expr {$ratio / $reference_period}]
        lassign [lindex [search [list $ratio] [list $target]] 0] band fine slope
        if {$fine + round($detune * $target / $slope) > 1023 && $band < 31} {
            lassign [lindex [search [list $ratio] [list $target] [list [expr {$band + 1}]]] 0] band fine slope
        }
        set fast [expr {$fine + round($detune * $target / $slope)}]
        if {$fast > 1023} { error "no fine code 0.5% above the tuned one at N = $ratio" }
        dict set found $ratio [list $band $fine $fast]
        if {[llength $aligned] > 0} {
            alignments [lmap tune $aligned {list $ratio [list $band [expr {$tune eq "fast" ? $fast : $fine}]]}]
        }
    }

    set codes [dict create]
    foreach ratio $ratios {
        lassign [dict get $found $ratio] band fine fast
        dict set codes $ratio tuned [list $band $fine]
        dict set codes $ratio fast  [list $band $fast]
        spice::figure band_$ratio $band %d
        spice::figure fine_$ratio $fine %d
        spice::figure fine_fast_$ratio $fast %d
    }
    return $codes
}

# Alignment times {ratio {tune time}} of the codes named in tunes
proc aligned_codes {codes tunes} {
    global ratios
    set requests {}
    foreach ratio $ratios {
        foreach tune $tunes { lappend requests [list $ratio [dict get $codes $ratio $tune]] }
    }
    set aligns [dict create]
    foreach request $requests time [alignments $requests] {
        lassign $request ratio code
        foreach tune $tunes {
            if {[dict get $codes $ratio $tune] eq $code} { dict set aligns $ratio $tune $time }
        }
    }
    return $aligns
}

# ------------------------------------------------------------------ case runs
set case_passes {}
set metas {}

proc add_deck {name group ratio tune windows inject hold} {
    global case_passes metas codes aligns
    lassign [case_pass $name $group $ratio [dict get $codes $ratio $tune] [dict get $aligns $ratio $tune] \
        $windows $inject $hold] pass meta
    lappend case_passes $pass
    lappend metas $meta
}

proc run_cases {} {
    global case_passes metas
    set waves [run_passes $case_passes]
    close_session
    set results {}
    foreach meta $metas wave $waves {
        lappend results [dict merge $meta [case_result $wave $meta]]
    }
    return $results
}

# Edge counts, and shortest pulses by case: the deck's group, a sweep up to
# its first step as steady, and the held reference after its last rise.
# Returns {shortest count_errors}.
proc pulse_summary {results cases} {
    global reference_period
    set shortest [dict create]
    foreach case $cases { dict set shortest $case 100.0 }
    set count_errors 0
    foreach result $results {
        set ratio [dict get $result ratio]
        set period [expr {$reference_period / $ratio}]
        set kinds [dict get $result kinds]
        set first_step [lsearch -index 0 $kinds test]
        set steady_end [expr {$first_step < 0 ? 0 : [lindex $kinds $first_step 2] - $period}]
        set held_start [expr {[lindex $kinds end 2] + $reference_period - $period / 2}]
        foreach pulse [dict get $result pulses] {
            lassign $pulse level width start
            set case [dict get $result group]
            if {[dict get $result held] > 0 && $start > $held_start} {
                set case held
            } elseif {$case eq "sweep" && $start < $steady_end} {
                set case steady
            }
            dict set shortest $case [expr {min([dict get $shortest $case], [percent $width $ratio])}]
        }
        set index 0
        foreach count [dict get $result counts] {
            if {$count != $ratio} {
                incr count_errors
                puts [format "%s: %d rising edges of CK in window %d" [dict get $result name] $count $index]
            }
            incr index
        }
    }
    return [list $shortest $count_errors]
}

# The free copy: CK's rises after the period with injection off, from the
# same point of the count.
proc free_copy {result} {
    global copy_edges
    set rises [dict get $result rises]
    set windows [dict get $result windows]
    set copy_edge [dict get [lindex $windows [lsearch -index 1 [lmap window $windows {list 0 [dict get $window kind]}] copy]] edge]
    # The edge N after a window belongs to the next window, so at most N - 1.
    return [lmap k [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} 1 [expr {min($copy_edges, [dict get $result ratio] - 1)}]] {
        expr {[lindex $rises $copy_edge+$k] - [lindex $rises $copy_edge]}
    }]
}

# The edges after a window against the free copy, over the next copy_edges
# rises of CK.
proc phase_step {rises edge reference} {
    set worst 0.0
    set k 1
    foreach free $reference {
        if {$edge + $k >= [llength $rises]} break
        set worst [largest [list $worst [expr {[lindex $rises $edge+$k] - [lindex $rises $edge] - $free}]]]
        incr k
    }
    return $worst
}

# The injected high time against its neighbours, and the phase step after
# every steady window of the decks with a free copy.
proc r1_figures {results} {
    global ratios
    set r1 [dict create]
    foreach ratio $ratios {
        set worst_high 0.0
        set worst_step 0.0
        foreach result $results {
            if {[dict get $result ratio] != $ratio || [dict get $result group] eq "enable"} continue
            foreach window [dict get $result windows] {
                if {[dict get $window kind] ne "steady"} continue
                lassign [dict get $window high] before injected after
                set worst_high [largest [list $worst_high [expr {$injected - ($before + $after) / 2}]]]
                set worst_step [largest [list $worst_step [phase_step [dict get $result rises] [dict get $window edge] [free_copy $result]]]]
            }
        }
        dict set r1 $ratio [list $worst_high $worst_step]
        spice::figure r1_high_ps_$ratio [expr {$worst_high * 1e12}] %.1f
        spice::figure r1_step_ps_$ratio [expr {$worst_step * 1e12}] %.1f
    }
    spice::figure r1_high_ps [expr {[largest [lmap {ratio pair} $r1 {lindex $pair 0}]] * 1e12}] %.1f
    spice::figure r1_step_ps [expr {[largest [lmap {ratio pair} $r1 {lindex $pair 1}]] * 1e12}] %.1f
}

# Window timing over every window that opened: SEL up before F's fall,
# SELB up before F's rise, SEL down after the injected CK rise.
proc margin_figures {results} {
    set set_margin {}
    set reset_margin {}
    set reset_delay {}
    foreach result $results {
        foreach window [dict get $result windows] {
            if {![dict exists $window set_margin]} continue
            lappend set_margin [dict get $window set_margin]
            lappend reset_margin [dict get $window reset_margin]
            lappend reset_delay [dict get $window reset_delay]
        }
    }
    spice::figure set_margin_ps [expr {[tcl::mathfunc::min {*}$set_margin] * 1e12}] %.0f
    spice::figure reset_margin_ps [expr {[tcl::mathfunc::min {*}$reset_margin] * 1e12}] %.0f
    spice::figure reset_delay_ps [expr {[tcl::mathfunc::max {*}$reset_delay] * 1e12}] %.0f
}
