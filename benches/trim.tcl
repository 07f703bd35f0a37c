# ==============================================================================
# trim.tcl -- the shipped trim on transistors, from the entry of TRIM
# ==============================================================================
# The analog top on transistors with the whole logic (crisp_digital as RTL,
# through d_cosim) on its code lines, at N = 16.  The band is the one that
# the sequencer's band search ends on (the highest whose mid code runs below
# N f_ref), and the fine code the band's code for N f_ref.  After reset the
# logic is put where ACQUIRE leaves it on a lock (benches/lib/
# crisp_trim_entry.sv): TRIM, PLL mode, the DTC at its reset code.  TRIM, its
# probes and INJECT then run under the logic alone, and the offset of the
# injected edge is read over the locked cycles.  An integer argument starts
# the loop that many codes from the searched fine code.

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib mdll.tcl]

set corner  [spice::corner]
set vdd     [spice::vdd]
set folder  [spice::dir]
set ratio   $mdll::ratio
set period  $mdll::reference_period
set target  [expr {$ratio / $period}]
set started [clock milliseconds]

# ------------------------------------------------------------------ settings
# Reset is released at 5 ns, and the logic is put at the entry of TRIM a
# quarter period after a reference rise past 50 ns, once its reset
# synchronisers have let go.  The run holds up to fifteen of the trim's
# probes and then INJECT to its lock flag and some thirty cycles on.
set release     5e-9
set length      5.0e-6
set pclk_period 5e-9
set search_cycles 32
set loop_options "method=trap xtrtol=7 klu"
set sources {
    rtl/crisp_digital.sv rtl/crisp_count.sv rtl/crisp_dlf.sv rtl/crisp_handshake.sv rtl/crisp_lock.sv
    rtl/crisp_refloss.sv rtl/crisp_refmon.sv rtl/crisp_regs.sv rtl/crisp_reset_sync.sv rtl/crisp_seq.sv
    rtl/crisp_sync.sv rtl/crisp_trim.sv
}

proc minutes {since} { return [expr {([clock milliseconds] - $since) / 60000.0}] }

# ------------------------------------------------------------------ band and fine code
# The sequencer's band search at mid code, bit by bit from the top: a bit
# stays when the ring runs below N f_ref.
set search [file join $folder search]
# Each run is long enough for 280 MHz, below the mid code of band 16.
proc frequency {band fine} {
    global search search_cycles target
    return [lindex [mdll::frequencies $search [list [list $band $fine]] $search_cycles [expr {0.35 * $target}]] 0]
}
set band 0
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set trial [expr {$band | (1 << $bit)}]
    set frequency [frequency $trial 512]
    dict set mids $trial $frequency
    if {$frequency < $target} { set band $trial }
}
if {![dict exists $mids $band]} {
    dict set mids $band [frequency $band 512]
}
# The fine code: the secant from mid code and the band's top, then once more.
set points [list [list 512 [dict get $mids $band]]]
lappend points [list 1023 [frequency $band 1023]]
for {set run 0} {$run < 2} {incr run} {
    lassign [lindex $points end-1] code_a frequency_a
    lassign [lindex $points end] code_b frequency_b
    if {$frequency_b == $frequency_a} break
    set fine [expr {min(1023, max(0, round($code_b + ($target - $frequency_b) * ($code_b - $code_a) / ($frequency_b - $frequency_a))))}]
    if {$fine in [lmap point $points {lindex $point 0}]} break
    lappend points [list $fine [frequency $band $fine]]
}
lassign [lindex [lsort -real -index 1 [lmap point $points {
    list [lindex $point 0] [expr {abs([lindex $point 1] - $target)}] [lindex $point 1]}]] 0] fine miss frequency
spice::figure band $band %d
spice::figure fine $fine %d
spice::figure fine_mhz [expr {$frequency / 1e6}] %.2f
# A case may start the loop that many codes from the searched code (the
# script's argument), as the static code of a band sweep does at ss_hot.
set shift [expr {$argc > 0 ? [lindex $argv 0] : 0}]
if {![string is integer -strict $shift]} { error "the starting code's shift must be an integer, got \"$shift\"" }
set fine [expr {min(1023, max(0, $fine + $shift))}]
spice::figure fine_start $fine %d
spice::figure search_minutes [minutes $started] %.1f

# ------------------------------------------------------------------ logic
set build [file join $folder logic]
file mkdir $build
set wrapper [file join $build crisp_trim_entry.sv]
set channel [open [file join $here lib crisp_trim_entry.sv]]
set text [read $channel]
close $channel
# the band and fine code found above, as the wrapper's parameters
regsub {BAND = 5'd\d+} $text "BAND = 5'd$band" text
regsub {FINE = 10'd\d+} $text "FINE = 10'd$fine" text
set channel [open $wrapper w]
puts -nonewline $channel $text
close $channel
set library [mdll::build $build crisp_trim_entry [concat [list [file join $folder logic crisp_trim_entry.sv]] $sources]]

# ------------------------------------------------------------------ deck
proc pwl {name node changes} {
    global vdd
    set text "$name $node 0 PWL(0 0"
    set level 0
    foreach {time next} $changes {
        append text [format " %.6e %s %.6e %s" $time [expr {$level ? $vdd : 0}] [expr {$time + 10e-12}] [expr {$next ? $vdd : 0}]]
        set level $next
    }
    return "$text)\n"
}

# The deck with the reference's first rise at first_rise: the logic enters
# TRIM a quarter period after the rise that follows 50 ns, and the run ends
# `after` past the entry.  The ring runs at mid code until the entry, so its
# phase there hardly depends on the reference's.
proc deck {name first_rise after vectors} {
    global band fine ratio vdd period library release pclk_period loop_options enter
    set enter [expr {$first_rise + ceil((50e-9 - $first_rise) / $period) * $period + $period / 4}]
    set text "* shipped trim from the entry of TRIM, band $band fine $fine, N = $ratio\n"
    append text [mdll::core [dict create band $band dtc 64 dtc_lines 1 reference [mdll::pulse $first_rise]]]
    append text "\n* logic through d_cosim\n"
    append text ".model trim_adc adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p\n"
    append text ".model trim_dac dac_bridge out_low=0 out_high=$vdd t_rise=100p t_fall=100p\n"
    append text ".model trim_logic d_cosim simulation=\"$library\"\n"
    append text [format "Vpclk pclk 0 PULSE(0 %s 0 10p 10p %.6e %.6e)\n" $vdd [expr {$pclk_period / 2 - 10e-12}] $pclk_period]
    append text [pwl Vreset reset_a [list $release 1]]
    append text [pwl Venter enter_a [list $enter 1]]
    append text "Alogic_in \[enter_a BB reset_a pclk CKDIV REF\] \[enter_d bb_d reset_d pclk_d ckdiv_d ref_d\] trim_adc\n"
    set lines [spice::fine_ports]
    set driven [lmap line $lines {string tolower ${line}_d}]
    set dtc [lmap node [mdll::names D 7] {string tolower ${node}_d}]
    # most significant first: flags, INJ_EN, D6..D0, L5..L0, T15..T1
    set outputs [concat trim_d inject_d locked_d inj_en_d [lreverse $dtc] [lreverse [lrange $driven 15 end]] \
        [lreverse [lrange $driven 0 14]]]
    append text "Alogic \[enter_d bb_d reset_d pclk_d ckdiv_d ref_d\] \[[join $outputs]\] trim_logic\n"
    append text "Alogic_out \[[join $driven] [join $dtc] inj_en_d trim_d inject_d locked_d\]"
    append text " \[[join $lines] [join [mdll::names D 7]] INJ_EN trim inject locked\] trim_dac\n"
    set weights [concat [lrepeat 15 64] {1 2 4 8 16 32}]
    append text "Bcode code 0 V = ([join [lmap line $lines weight $weights {format "%d*v(%s)" $weight $line}] +])/$vdd\n"
    append text "Bdtc dtc 0 V = ([join [lmap node [mdll::names D 7] weight {1 2 4 8 16 32 64} {format "%d*v(%s)" $weight $node}] +])/$vdd\n"
    append text "\n.options $loop_options\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\nsave [join $vectors]\n"
    append text "tran 2p [format %.6e [expr {$enter + $after}]] 0 25p\n"
    append text "let tran_steps = length(time)\nprint tran_steps\n"
    append text "wrdata $name.txt [join $vectors]\n.endc\n.end\n"
    return $text
}

# ACQUIRE hands TRIM a locked PLL, so the reference is placed where the
# detector balances: a short run to the first decision after the entry
# gives the marked edge against REFD, and the reference moves by that.
set first_rise 10e-9
for {set pass 0} {$pass < 4} {incr pass} {
    spice::run $folder place$pass [deck place$pass $first_rise [expr {$period + 2e-9}] {v(REF) v(xtop.refd) v(xtop.edged)}]
    set placing [measure::wave [file join $folder place$pass.txt]]
    set ptimes [dict get $placing time]
    set clock [lindex [lmap edge [measure::crossings $ptimes [dict get $placing v(xtop.refd)] [expr {$vdd / 2}] rise] {
        if {$edge > $enter} {set edge} else continue}] 0]
    set marked [measure::crossings $ptimes [dict get $placing v(xtop.edged)] [expr {$vdd / 2}] rise]
    if {$clock eq {} || [llength $marked] == 0} { error "placing run $pass holds no decision after the entry" }
    set nearest [lindex $marked 0]
    foreach edge $marked { if {abs($edge - $clock) < abs($nearest - $clock)} { set nearest $edge } }
    set error [expr {$nearest - $clock}]
    puts [format "placing run %d: reference's first rise at %.4f ns, marked edge %+.1f ps from REFD" \
        $pass [expr {$first_rise * 1e9}] [expr {$error * 1e12}]]
    if {abs($error) < 10e-12} break
    set first_rise [expr {$first_rise + $error}]
    while {$first_rise < 6e-9} { set first_rise [expr {$first_rise + $period}] }
    while {$first_rise >= 6e-9 + $period} { set first_rise [expr {$first_rise - $period}] }
}
spice::figure placed_error_ps [expr {$error * 1e12}] %.1f

set vectors {v(REF) v(xtop.ck) v(CLKOUT) v(code) v(dtc) v(INJ_EN) v(trim) v(inject) v(locked) v(xtop.refd) v(xtop.edged)}
set text [deck trim $first_rise $length $vectors]
set stop [expr {$enter + $length}]
set log [spice::run $folder trim $text]
spice::figure steps [spice::value [spice::values $log] tran_steps] %.0f
spice::figure run_cpu_s_per_ns [expr {[spice::cpu $folder trim] / ($stop * 1e9)}] %.3f

# ------------------------------------------------------------------ reading
set wave [measure::wave [file join $folder trim.txt]]
set times [dict get $wave time]
set half [expr {$vdd / 2}]
proc rises {node} {
    global wave times half
    return [measure::crossings $times [dict get $wave $node] $half rise]
}
proc falls {node} {
    global wave times half
    return [measure::crossings $times [dict get $wave $node] $half fall]
}
proc sample {node at} {
    global wave times
    set index [lsearch -sorted -real -bisect $times $at]
    if {$index < 0 || $index >= [llength $times] - 1} { error [format "no sample at %.3f ns" [expr {$at * 1e9}]] }
    return [lindex [dict get $wave $node] $index]
}
set references [lmap edge [rises v(ref)] {if {$edge > $enter} {set edge} else continue}]
set ck_edges [rises v(xtop.ck)]
set fit [expr {$ratio / 2}]

# the injected CK rise of each reference rise: the first CK rise after it
proc injected_index {reference} {
    global ck_edges
    set index [expr {[lsearch -sorted -real -bisect $ck_edges $reference] + 1}]
    if {$index >= [llength $ck_edges] || [lindex $ck_edges $index] - $reference > 1e-9} {
        error [format "no CK rise within 1 ns of the reference at %.3f ns" [expr {$reference * 1e9}]]
    }
    return $index
}

# TRIM: the DTC code at each reference fall, and each probe's injected edge
set trim_end [lindex [falls v(trim)] 0]
if {$trim_end eq {}} { error "the logic did not leave TRIM within the run" }
if {[sample v(inject) [expr {$trim_end + $period / 2}]] < $half} {
    error [format "the logic left TRIM at %.3f us for a state other than INJECT" [expr {($trim_end - $enter) * 1e6}]]
}
set codes {}
foreach reference $references {
    if {$reference > $trim_end + $period} break
    set code [expr {round([sample v(dtc) [expr {$reference + 0.75 * $period}]])}]
    if {[llength $codes] == 0 || [lindex $codes end] != $code} { lappend codes $code }
}
set refd_edges [rises v(xtop.refd)]
set edged_edges [rises v(xtop.edged)]
foreach reference $references {
    if {$reference > $trim_end} break
    # a probe: INJ_EN high at the reference's rise
    if {[sample v(inj_en) $reference] < $half} continue
    set index [injected_index $reference]
    set code [expr {round([sample v(dtc) $reference])}]
    set after [expr {round([sample v(dtc) [expr {$reference + 3.75 * $period}]])}]
    puts [format "probe at %.3f us, DTC code %d: injected edge %+.1f ps against the line through the 8 CK rises before it; code %d three cycles on" \
        [expr {($reference - $enter) * 1e6}] $code [expr {[measure::offset $ck_edges [list $index] $fit] * 1e12}] $after]
    # What the probe's decision reads: the marked edge against REFD one
    # reference on, and the 16 CK periods after the injected edge against
    # the reference period, beside the 16 before the probe's cycle, with the
    # first of them against the mean of the other 15.
    set next [lindex $references [expr {[lsearch -exact $references $reference] + 1}]]
    set refd [lindex [lmap edge $refd_edges {if {$edge > $next} {set edge} else continue}] 0]
    set marked [lindex $edged_edges 0]
    foreach edge $edged_edges { if {abs($edge - $refd) < abs($marked - $refd)} { set marked $edge } }
    set span [expr {[lindex $ck_edges [expr {$index + $ratio}]] - [lindex $ck_edges $index] - $period}]
    set before [expr {[lindex $ck_edges [expr {$index - $ratio}]] - [lindex $ck_edges [expr {$index - 2 * $ratio}]] - $period}]
    set first [expr {[lindex $ck_edges [expr {$index + 1}]] - [lindex $ck_edges $index]
        - ([lindex $ck_edges [expr {$index + $ratio}]] - [lindex $ck_edges [expr {$index + 1}]]) / ($ratio - 1)}]
    puts [format "  marked edge %+.1f ps from REFD; 16 periods after it %+.1f ps from T_ref (%+.1f ps the 16 before the probe's cycle); first period %+.1f ps from the other 15; fine code %d, %d, %d at -T/4, T/4 and 3T/4 from the reference" \
        [expr {($marked - $refd) * 1e12}] [expr {$span * 1e12}] [expr {$before * 1e12}] [expr {$first * 1e12}] \
        [expr {round([sample v(code) [expr {$reference - 0.25 * $period}]])}] \
        [expr {round([sample v(code) [expr {$reference + 0.25 * $period}]])}] \
        [expr {round([sample v(code) [expr {$reference + 0.75 * $period}]])}]]
}
set trimmed [lindex $codes end]
puts "DTC codes in TRIM: [join $codes {, }]"
spice::figure trim_code $trimmed %d
spice::figure trim_us [expr {($trim_end - $enter) * 1e6}] %.2f

# INJECT: the lock flag and the injected edges over the locked cycles
set lock_at [lindex [lmap edge [rises v(locked)] {if {$edge > $trim_end} {set edge} else continue}] 0]
if {$lock_at eq {}} { error "no lock flag in INJECT within the run" }
spice::figure lock_us [expr {($lock_at - $enter) * 1e6}] %.2f
set held {}
set held_references {}
foreach reference $references {
    if {$reference < $lock_at || $reference > [lindex $times end] - $period} continue
    lappend held [injected_index $reference]
    lappend held_references $reference
}
if {[llength $held] < 4} { error "only [llength $held] injected cycles after the lock flag" }
spice::figure locked_cycles [llength $held] %d
set offset [measure::offset $ck_edges $held $fit]
# the injected period less the mean of the ring's other periods
set differences {}
foreach index $held {
    if {$index < $ratio} continue
    set injected [expr {[lindex $ck_edges $index] - [lindex $ck_edges [expr {$index - 1}]]}]
    set others [expr {([lindex $ck_edges [expr {$index - 1}]] - [lindex $ck_edges [expr {$index - $ratio}]]) / ($ratio - 1)}]
    lappend differences [expr {$injected - $others}]
}
spice::figure offset_signed_ps [expr {$offset * 1e12}] %.1f
spice::figure offset_ps [expr {abs($offset) * 1e12}] %.1f
spice::figure offset_period_ps [expr {[tcl::mathop::+ {*}$differences] / [llength $differences] * 1e12}] %.1f
set codes_held [lmap reference $held_references {expr {round([sample v(code) [expr {$reference + 0.75 * $period}]])}}]
spice::figure inject_fine_low [tcl::mathfunc::min {*}$codes_held] %d
spice::figure inject_fine_high [tcl::mathfunc::max {*}$codes_held] %d
spice::cost
