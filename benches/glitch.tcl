# ==============================================================================
# glitch.tcl -- injection window pulses and edge counts
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

set corner  [spice::corner]
set vdd     [spice::vdd]
set folder  [spice::dir]
set started [clock milliseconds]

# ------------------------------------------------------------------ conditions
set reference_period  20e-9
set edge_time         100e-12
set ratios            {8 16}
set detune            0.005
set step_size         25e-12
set steps_early       4
set steps_late        10
set steps_unsettled   4
set steady_windows    2
set held_windows      2
set copy_edges        8
set steps_per_cycle   40

# Loads of the blocks outside this bench, from their input devices.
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

# PWL of a logic signal from its transitions {time level}, each time being
# the mid-point of a linear edge.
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
    return "PWL([join $points])"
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

# The ring starts from the operating point with CK held low, so the bias is
# settled and the ring starts at once.
proc netlist {title ratio code reference inject} {
    global vdd load_dtc load_buffer load_detector
    lassign $code band fine
    set text "* glitch bench: $title\n"
    append text [spice::includes]
    append text "\n* supply, reference from a 50 ohm source, injection enable\n"
    append text "Vrail       vdd         0      $vdd\n"
    append text "Vreference  refsource   0      $reference\n"
    append text "Rsource     refsource   REF    50\n"
    append text "Vinject     INJ_EN      0      $inject\n"
    append text "\n* blocks\n"
    append text "Xbias vdd IB vdd 0 crisp_bias\n"
    append text "Xdco REF SEL SELB [join [bits $band 5]] [join [bits $fine 10]] IB CKDIV CK F EDGE ADMIT vdd 0 crisp_dco\n"
    append text "Xdiv CK [join [bits $ratio 5]] INJ_EN 0 MARK CKDIV vdd 0 crisp_div\n"
    append text "Xsel MARK CK F ADMIT SEL SELB vdd 0 crisp_sel\n"
    append text "\n* inputs of the DTC, output buffer and detector\n"
    append text "Cdtc        REF         0      $load_dtc\n"
    append text "Cbuffer     CK          0      $load_buffer\n"
    append text "Cdetector   EDGE        0      $load_detector\n"
    append text "\n.ic v(CK)=0\n"
    append text ".options method=trap\n"
    return $text
}

proc tran {ratio stop} {
    global reference_period steps_per_cycle
    set step [expr {$reference_period / $ratio / $steps_per_cycle}]
    return [format "%.3e %.6e 0 %.3e" [expr {$step / 5}] $stop $step]
}

# The analysis runs from the control block only, so it runs once.
proc wave_deck {title ratio code reference inject stop name {vectors {v(CK) v(F) v(REF) v(CKDIV) v(SEL) v(SELB)}}} {
    set text [netlist $title $ratio $code $reference $inject]
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran [tran $ratio $stop]\n"
    append text "wrdata $name.txt [join $vectors]\n"
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------ code search
# Frequency of the free ring over a count of cycles after four, with the
# reference low or running.  Each run is sized from the frequency expected
# and made three times longer when it held too few cycles.
set frequency_memo [dict create]

proc frequencies {requests} {
    global folder frequency_memo
    set todo [dict create]
    foreach request $requests {
        set key [lrange $request 0 3]
        if {![dict exists $frequency_memo $key]} { dict set todo $key [lindex $request 4] }
    }
    for {set attempt 0} {$attempt < 2 && [dict size $todo] > 0} {incr attempt} {
        set decks {}
        dict for {key expected} $todo {
            lassign $key ratio code running cycles
            set stop [expr {(1.25 * ($cycles + 6) / $expected + 2e-9) * (1 + 2 * $attempt)}]
            set reference 0
            if {$running} { set reference [reference_source [regular_rises 2e-9 $stop]] }
            set name [format "n%d_b%d_f%d_%s_%d" $ratio {*}$code [expr {$running ? "ref" : "low"}] $cycles]
            set title "free ring, band [lindex $code 0] fine [lindex $code 1]"
            lappend decks [list [file join $folder search] $name \
                [wave_deck $title $ratio $code $reference 0 $stop $name {v(CK)}]]
        }
        spice::batch $decks
        set retry [dict create]
        dict for {key expected} $todo {
            lassign $key ratio code running cycles
            set name [format "n%d_b%d_f%d_%s_%d" $ratio {*}$code [expr {$running ? "ref" : "low"}] $cycles]
            set rises [edges [measure::wave [file join $folder search] $name.txt] v(ck) rise]
            if {[llength $rises] < $cycles + 5} {
                dict set retry $key $expected
                continue
            }
            dict set frequency_memo $key [expr {$cycles / ([lindex $rises [expr {4 + $cycles}]] - [lindex $rises 4])}]
        }
        set todo $retry
    }
    if {[dict size $todo] > 0} { error "the free ring gave too few cycles at [dict keys $todo]" }
    return [lmap request $requests {dict get $frequency_memo [lrange $request 0 3]}]
}

proc frequency {ratio code running cycles expected} {
    return [lindex [frequencies [list [list $ratio $code $running $cycles $expected]]] 0]
}

# Bands step the period about evenly, so each target's band comes from the
# period line through the two measured bands nearest it, at mid fine code.
# The reference is low here, which is close enough to choose a band.
proc choose_bands {targets} {
    set measured {10 22}
    frequencies [lmap band $measured {list 16 [list $band 512] 0 12 300e6}]
    for {set round 0} {$round < 4} {incr round} {
        set wanted {}
        foreach target $targets {
            set points [lmap band $measured {
                set period [expr {1.0 / [frequency 16 [list $band 512] 0 12 300e6]}]
                list $band $period [expr {abs($period - 1.0 / $target)}]
            }]
            lassign [lsort -real -index 2 $points] first second
            lassign $first band_a period_a
            lassign $second band_b period_b
            set band [expr {round($band_a + (1.0 / $target - $period_a) * ($band_b - $band_a) / ($period_b - $period_a))}]
            set band [expr {min(31, max(0, $band))}]
            if {$band ni $measured && $band ni [lmap request $wanted {lindex $request 1 0}]} {
                lappend wanted [list 16 [list $band 512] 0 12 $target]
            }
        }
        if {[llength $wanted] == 0} break
        frequencies $wanted
        foreach request $wanted { lappend measured [lindex $request 1 0] }
    }
    return [lmap target $targets {
        set best {}
        foreach band $measured {
            set error [expr {abs([frequency 16 [list $band 512] 0 12 300e6] / $target - 1)}]
            if {$best eq {} || $error < [lindex $best 1]} { set best [list $band $error] }
        }
        lindex $best 0
    }]
}

# Fine codes by secant steps from mid code, with the reference running and
# the count spanning whole reference periods, for {ratio band target}
# requests side by side.
proc fine_codes {requests} {
    global reference_period
    set cycles {}
    set points {}
    foreach request $requests {
        lassign $request ratio band target
        lappend cycles [expr {2 * $ratio}]
        lappend points [dict create]
    }
    set guesses [lmap request $requests {list 512}]
    for {set step 0} {$step < 6} {incr step} {
        set batch {}
        foreach request $requests count $cycles guess $guesses {
            lassign $request ratio band target
            if {$guess ne {}} { lappend batch [list $ratio [list $band $guess] 1 $count $target] }
        }
        if {[llength $batch] == 0} break
        frequencies $batch
        set next {}
        foreach request $requests count $cycles guess $guesses known $points {
            lassign $request ratio band target
            if {$guess ne {}} {
                set repeated [dict exists $known $guess]
                dict set known $guess [frequency $ratio [list $band $guess] 1 $count $target]
                if {$repeated || abs([dict get $known $guess] / $target - 1) <= 1e-4} {
                    set guess {}
                } elseif {[dict size $known] == 1} {
                    set guess [expr {$target > [dict get $known $guess] ? 768 : 256}]
                } else {
                    set guess [secant $known $target]
                }
            }
            lappend next $guess
            lappend updated $known
        }
        set guesses $next
        set points $updated
        set updated {}
    }
    return [lmap request $requests known $points {nearest $known [lindex $request 2]}]
}

proc nearest {points target} {
    set best {}
    dict for {code frequency} $points {
        set error [expr {abs($frequency - $target)}]
        if {$best eq {} || $error < [lindex $best 1]} { set best [list $code $error] }
    }
    return [lindex $best 0]
}

proc secant {points target} {
    set codes [dict keys $points]
    set order [lsort -real -indices [lmap code $codes {expr {abs([dict get $points $code] - $target)}}]]
    set code_a [lindex $codes [lindex $order 0]]
    set code_b [lindex $codes [lindex $order 1]]
    set frequency_a [dict get $points $code_a]
    set frequency_b [dict get $points $code_b]
    set slope [expr {($frequency_b - $frequency_a) / double($code_b - $code_a)}]
    if {$slope <= 0} { error "fine code $code_a to $code_b does not raise the frequency" }
    set code [expr {round($code_a + ($target - $frequency_a) / $slope)}]
    if {$code < 0 || $code > 1023} {
        error [format "%.2f MHz is outside the fine range of its band (code %d)" [expr {$target / 1e6}] $code]
    }
    return $code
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
# fall in the first count that is clear of the start.
proc align_deck {ratio code name} {
    global reference_period
    set stop [expr {$reference_period + 6.0 * $reference_period / $ratio}]
    return [wave_deck "alignment at N = $ratio" $ratio $code 0 $::vdd $stop $name]
}

proc alignment {ratio wave} {
    global reference_period
    set period [expr {$reference_period / $ratio}]
    set rises [edges $wave v(ck) rise]
    set f_falls [edges $wave v(f) fall]
    foreach mark [edges $wave v(ckdiv) rise] {
        if {$mark < 4 * $period} continue
        set marked [first_after $rises $mark]
        return [last_before $f_falls $marked]
    }
    error "the divider gave no count in the alignment run at N = $ratio"
}

# ------------------------------------------------------------------ cases
# A case is a list of windows {kind offset}, each window opened by one
# reference rise placed offset after one reference period from the last.
# INJ_EN starts at a level and changes at edges {window delay level}; a hold stops the reference at a
# share of the last window's period and adds window ends after it.
proc case_deck {name group ratio code align windows inject hold} {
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
    set extra 1
    if {$hold ne {}} {
        lassign $hold share extra
        set hold_time [expr {$time + $share * $reference_period}]
    }
    set ends {}
    for {set index 1} {$index <= $extra} {incr index} { lappend ends [expr {$time + $index * $reference_period}] }
    set stop [expr {[lindex $ends end] + 0.2e-9}]
    set edges {}
    foreach edge [lassign $inject start] {
        lassign $edge window delay level
        lappend edges [list [expr {[lindex $kinds $window 2] + $delay}] $level]
    }
    set text [wave_deck "$group, N = $ratio" $ratio $code [reference_source $rises $hold_time] [pwl $start $edges] $stop $name]
    return [list $text [dict create name $name group $group ratio $ratio align $align kinds $kinds ends $ends \
        stop $stop held [expr {$hold ne {}}]]]
}

proc case_result {wave meta} {
    global reference_period
    set ratio  [dict get $meta ratio]
    set period [expr {$reference_period / $ratio}]
    set align  [dict get $meta align]
    set kinds  [dict get $meta kinds]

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

    # Windows of N ring periods end half a ring period before each reference
    # rise, so no edge of a running ring sits on a boundary.
    set marks [lmap time [concat $references [dict get $meta ends]] {expr {$time - $period / 2}}]
    measure::covers [dict get $wave time] [lindex $marks 0] [lindex $marks end]
    set counts [measure::count_between $marks $ck_rises]

    set pulses [lmap pulse [measure::pulse_widths $ck_rises $ck_falls] {
        if {[lindex $pulse 2] < $align - 1.5 * $period} continue
        set pulse
    }]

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
            dict set window reset_delay  [expr {[first_after $sel_falls $rise] - $rise}]
            dict set window reset_margin [expr {[first_after $f_rises $rise] - [first_after $selb_rises $rise]}]
        }
        lappend windows $window
    }
    return [dict create ratio $ratio counts $counts pulses $pulses windows $windows rises $ck_rises]
}

# ------------------------------------------------------------------ codes
set targets [lmap ratio $ratios {expr {$ratio / $reference_period}}]
set bands [choose_bands $targets]
set requests {}
foreach ratio $ratios target $targets band $bands {
    lappend requests [list $ratio $band $target] [list $ratio $band [expr {$target * (1 + $detune)}]]
}
set codes [dict create]
foreach ratio $ratios band $bands {tuned fast} [fine_codes $requests] {
    dict set codes $ratio tuned [list $band $tuned]
    dict set codes $ratio fast  [list $band $fast]
    spice::figure band_$ratio $band %d
    spice::figure fine_$ratio $tuned %d
    spice::figure fine_fast_$ratio $fast %d
}

# ------------------------------------------------------------------ alignment runs
set decks {}
foreach ratio $ratios {
    foreach tune {tuned fast} {
        lappend decks [list [file join $folder cases] align_${tune}_$ratio \
            [align_deck $ratio [dict get $codes $ratio $tune] align_${tune}_$ratio]]
    }
}
spice::batch $decks
set aligns [dict create]
foreach ratio $ratios {
    foreach tune {tuned fast} {
        set wave [measure::wave [file join $folder cases align_${tune}_$ratio.txt]]
        dict set aligns $ratio $tune [alignment $ratio $wave]
    }
}

# ------------------------------------------------------------------ case decks
set phases {}
for {set k 0} {$k < 8} {incr k} { lappend phases [expr {($k + 0.5) / 8}] }

set decks {}
set metas {}
foreach ratio $ratios {
    set tuned [dict get $codes $ratio tuned]
    set fast  [dict get $codes $ratio fast]

    # Steady injection, then the reference stepped across the window from
    # its steady place.  An early step is undone in the next period, because
    # a reference ahead of ADMIT leaves the ring where it was; a late step
    # moves the ring, so the reference keeps the shift.  Steps past the first
    # few get one more period to settle after a time-out.
    set steps {}
    for {set index $steps_early} {$index >= 1} {incr index -1} {
        set offset [expr {-$index * $step_size}]
        lappend steps [list [list test $offset] [list settle [expr {-$offset}]]]
    }
    for {set index 1} {$index <= $steps_late} {incr index} {
        set step [list [list test [expr {$index * $step_size}]]]
        if {$index > $steps_unsettled} { lappend step {settle 0} }
        lappend steps $step
    }
    set half [expr {([llength $steps] + 1) / 2}]
    set first [list {capture 0}]
    for {set index 0} {$index < $steady_windows} {incr index} { lappend first {steady 0} }
    set second [list {capture 0} {steady 0}]
    foreach step [lrange $steps 0 $half-1] { lappend first {*}$step }
    foreach step [lrange $steps $half end] { lappend second {*}$step }
    lappend second {steady 0}
    set align [dict get $aligns $ratio tuned]
    lassign [case_deck sweep_a_$ratio sweep $ratio $tuned $align $first 1 {}] text meta
    lappend decks [list [file join $folder cases] sweep_a_$ratio $text [dict get $meta stop]]
    lappend metas $meta

    # The second half ends with the reference held high from a phase in its
    # high half; phases 0.5/8 to 3.5/8 give the same waveform.
    lassign [case_deck sweep_b_$ratio sweep $ratio $tuned $align $second 1 [list [lindex $phases 0] $held_windows]] text meta
    lappend decks [list [file join $folder cases] sweep_b_$ratio $text [dict get $meta stop]]
    lappend metas $meta

    # Injection disabled at each phase and enabled at the same phase one
    # period later, the ring running 0.5% fast.  A fast ring meets the
    # reference late, inside the capture range; a slow one would meet it
    # early, where the range is one gate wide.  The deck ends with the
    # reference held low from a phase in its low half.
    set windows [list {capture 0} {steady 0}]
    set inject 1
    foreach phase $phases {
        set on [llength $windows]
        lappend windows {on 0} {off 0}
        lappend inject [list $on [expr {$phase * $reference_period}] 0]
        lappend inject [list [expr {$on + 1}] [expr {$phase * $reference_period}] 1]
    }
    lappend windows {relock 0} {steady 0}
    set align [dict get $aligns $ratio fast]
    lassign [case_deck enable_$ratio enable $ratio $fast $align $windows $inject [list [lindex $phases end] $held_windows]] text meta
    lappend decks [list [file join $folder cases] enable_$ratio $text [dict get $meta stop]]
    lappend metas $meta

    # the free copy: the steady case with injection off
    set windows [list {capture 0} {steady 0} {steady 0}]
    lassign [case_deck copy_$ratio copy $ratio $tuned [dict get $aligns $ratio tuned] $windows 0 {}] text meta
    lappend decks [list [file join $folder cases] copy_$ratio $text [dict get $meta stop]]
    lappend metas $meta
}
spice::batch [lsort -decreasing -real -index 3 $decks]

# ------------------------------------------------------------------ results
set results {}
foreach meta $metas {
    set wave [measure::wave [file join $folder cases [dict get $meta name].txt]]
    lappend results [dict merge $meta [case_result $wave $meta]]
}

# Edge counts and shortest pulses by case.  The steady part is the first
# sweep deck up to its first step.
set shortest [dict create steady 100.0 sweep 100.0 enable 100.0 held 100.0]
set count_errors 0
foreach result $results {
    set group [dict get $result group]
    if {$group eq "copy"} continue
    set ratio [dict get $result ratio]
    set kinds [dict get $result kinds]
    set last_reference [lindex $kinds end 2]
    set first_step [lsearch -index 0 $kinds test]
    set steady_end [expr {$first_step < 0 ? 0 : [lindex $kinds $first_step 2] - $reference_period / $ratio}]
    foreach pulse [dict get $result pulses] {
        lassign $pulse level width start
        set value [percent $width $ratio]
        set case $group
        if {[dict get $result held] && $start > $last_reference + $reference_period - $reference_period / $ratio / 2} {
            set case held
        }
        dict set shortest $case [expr {min([dict get $shortest $case], $value)}]
        if {$group eq "sweep" && $start < $steady_end} {
            dict set shortest steady [expr {min([dict get $shortest steady], $value)}]
        }
    }
    foreach count [dict get $result counts] index [lsearch -all [dict get $result counts] *] {
        if {$count != $ratio} {
            incr count_errors
            puts [format "%s: %d rising edges of CK in window %d" [dict get $result name] $count $index]
        }
    }
}

# Injected high time against its neighbours, and the next edges against the
# free copy from the same point of its count.
set r1_high {}
set r1_step {}
foreach ratio $ratios {
    foreach result $results { if {[dict get $result name] eq "copy_$ratio"} { set copy $result } }
    set copy_rises [dict get $copy rises]
    set copy_edge [dict get [lindex [dict get $copy windows] 1] edge]
    set worst_high 0.0
    set worst_step 0.0
    foreach result $results {
        if {[dict get $result name] ne "sweep_a_$ratio"} continue
        set rises [dict get $result rises]
        foreach window [dict get $result windows] {
            if {[dict get $window kind] ne "steady"} continue
            lassign [dict get $window high] before injected after
            set worst_high [largest [list $worst_high [expr {$injected - ($before + $after) / 2}]]]
            set edge [dict get $window edge]
            for {set k 1} {$k <= $copy_edges} {incr k} {
                set ring [expr {[lindex $rises $edge+$k] - [lindex $rises $edge]}]
                set free [expr {[lindex $copy_rises $copy_edge+$k] - [lindex $copy_rises $copy_edge]}]
                set worst_step [largest [list $worst_step [expr {$ring - $free}]]]
            }
        }
    }
    spice::figure r1_high_ps_$ratio [expr {$worst_high * 1e12}] %.1f
    spice::figure r1_step_ps_$ratio [expr {$worst_step * 1e12}] %.1f
    lappend r1_high $worst_high
    lappend r1_step $worst_step

    set copy_windows [dict get $copy windows]
    set copy_period [expr {([dict get [lindex $copy_windows 2] rise] - [dict get [lindex $copy_windows 1] rise]) / $ratio}]
    spice::figure tune_error_ps_$ratio [expr {($reference_period - $ratio * $copy_period) * 1e12}] %.1f
}

# Capture range: the steps whose CK rise keeps the steady delay from the
# reference within 10 ps, given as reference rise minus F's natural fall.
foreach ratio $ratios {
    set delays {}
    set steps {}
    foreach result $results {
        if {[dict get $result group] ne "sweep" || [dict get $result ratio] != $ratio} continue
        foreach window [dict get $result windows] {
            set delay [expr {[dict get $window rise] - [dict get $window reference]}]
            set offset [expr {[dict get $window reference] - [dict get $window f_fall]}]
            switch -- [dict get $window kind] {
                steady { lappend delays $delay }
                test   { lappend steps [list $offset $delay] }
            }
        }
    }
    set delays [lsort -real $delays]
    set steady [lindex $delays [expr {[llength $delays] / 2}]]
    set captured {}
    foreach step [lsort -real -index 0 $steps] {
        lassign $step offset delay
        puts [format "N = %d: reference %+5.0f ps from F's fall, CK rise %4.0f ps after it" \
            $ratio [expr {$offset * 1e12}] [expr {$delay * 1e12}]]
        if {abs($delay - $steady) <= 10e-12} { lappend captured $offset }
    }
    if {[llength $captured] == 0} { error "no step of the sweep at N = $ratio kept the steady delay" }
    spice::figure injection_delay_ps_$ratio [expr {$steady * 1e12}] %.1f
    spice::figure capture_early_ps_$ratio [expr {[tcl::mathfunc::min {*}$captured] * 1e12}] %.0f
    spice::figure capture_late_ps_$ratio [expr {[tcl::mathfunc::max {*}$captured] * 1e12}] %.0f
}

# Window timing over every window that opened: SEL up before F's fall,
# SELB up before F's rise, SEL down after the injected CK rise.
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

# ------------------------------------------------------------------ figures
foreach case {steady sweep enable held} {
    spice::figure ${case}_min_pulse_pct [dict get $shortest $case] %.2f
}
spice::figure r1_high_ps [expr {[largest $r1_high] * 1e12}] %.1f
spice::figure r1_step_ps [expr {[largest $r1_step] * 1e12}] %.1f
spice::figure min_pulse_pct [tcl::mathfunc::min {*}[dict values $shortest]] %.2f
spice::figure count_errors $count_errors %d
puts [format "glitch bench at %s: %.1f minutes" $corner [expr {([clock milliseconds] - $started) / 60000.0}]]
