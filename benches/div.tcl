# ==============================================================================
# div.tcl -- divider counts at the top of every band, size and cost
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

set vdd     [spice::vdd]
set folder  [spice::dir]

# ------------------------------------------------------------------ conditions
set bands            32
set fine             1023
set ratios           {8 16}
set probe_bands      {0 31}
set probe_times      {30e-9 15e-9}
set probe_step       40e-12
set periods_counted  1
set stride           1
set settle_cycles    4
set startup_cycles   2
set step_limit       80e-12
set band_edge        100e-12
set length_margin    1.01

# The reference run for the cost figure: the DCO at band 27, fine code 512
# (near 800 MHz), one divider at N = 16 with INJ_EN high, 20 ns at a 10 ps
# step.  The figure is the transient's CPU time per simulated ns, without
# the operating point, which does not grow with the run.  It is the same
# deck for any divider, so it compares divider cells.  The divider's first
# output rise comes about 12 CK cycles after the start (15.7 ns at tt).
set cost_band        27
set cost_fine        512
set cost_ratio       16
set cost_time        20e-9
set cost_step        10e-12

# Loads of the blocks outside this bench, from their input devices.  Both
# dividers hang on CK, so the second one stands in for the select latch.
set load_buffer      3f
set load_select_mark 7f
set load_select_f    3f
set load_admit       5f
set load_detector    2.5f
set load_ckdiv       10f
set load_divider     2.7f

# ------------------------------------------------------------------ device count
# Transistors of crisp_div in the netlist under test, with their multipliers.
# Continuation lines are joined first, so a device split over lines counts once.
proc device_count {path} {
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    close $channel

    set inside 0
    set found 0
    set count 0
    foreach line $lines {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+crisp_div\s} "$line "]} {
            set inside 1
            incr found
            continue
        }
        if {!$inside} continue
        if {[regexp {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {![regexp {^[xm]} $line]} continue
        if {![regexp {sky130_fd_pr__[np]fet_\S+} $line]} continue
        set multiplier 1
        regexp {\sm\s*=\s*([0-9]+)} $line -> multiplier
        incr count $multiplier
    }
    if {$found != 1} { error "crisp_div is defined $found times in $path" }
    if {$inside} { error "crisp_div has no .ends in $path" }
    if {$count == 0} { error "crisp_div in $path holds no transistor" }
    return $count
}

set devices [device_count [spice::env SIGNOFF_NETLIST]]

# ------------------------------------------------------------------ decks
proc bits {value width} {
    set nodes {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend nodes [expr {($value >> $bit) & 1 ? "vdd" : "0"}]
    }
    return $nodes
}

# REF and SEL low and SELB high keep the ring free-running.  The DCO's CKDIV
# comes from the divider at the last ratio.  Runs without dividers load CK
# with their input capacitance instead.
proc netlist {title band code ratios dividers} {
    global vdd load_buffer load_select_mark load_select_f load_admit
    global load_detector load_ckdiv load_divider
    set last [lindex $ratios end]
    set text "* divider bench: $title, fine code $code\n"
    append text [spice::includes]
    append text "\nVrail       vdd      0  $vdd\n"
    append text "Xbias       vdd IB vdd 0 crisp_bias\n"
    append text "Xdco        0 0 vdd [join $band] [join [spice::fine_nodes $code]] IB CKDIV$last"
    append text " CK F EDGE ADMIT vdd 0 crisp_dco\n"
    foreach ratio $ratios {
        if {$dividers} {
            append text "Xdiv$ratio   CK [join [bits $ratio 5]] vdd 0 MARK$ratio CKDIV$ratio vdd 0 crisp_div\n"
            append text "Cmark$ratio  MARK$ratio   0  $load_select_mark\n"
        } else {
            append text "Cdiv$ratio   CK       0  $load_divider\n"
            append text "Rdiv$ratio   CKDIV$ratio  0  1meg\n"
        }
        append text "Cckdiv$ratio CKDIV$ratio  0  $load_ckdiv\n"
    }
    if {[llength $ratios] == 1} { append text "Cdivider    CK       0  $load_divider\n" }
    append text "Cbuffer     CK       0  $load_buffer\n"
    append text "Cselect     F        0  $load_select_f\n"
    append text "Cadmit      ADMIT    0  $load_admit\n"
    append text "Cdetector   EDGE     0  $load_detector\n"
    append text "\n.ic v(CK)=0\n"
    append text ".options method=trap klu\n"
    return $text
}

proc rises {wave vector} {
    global vdd
    return [measure::crossings [dict get $wave time] [dict get $wave $vector] [expr {$vdd / 2}] rise]
}

# CPU seconds of the transient, as ngspice reports them.
proc transient_seconds {log} {
    if {![regexp {Transient analysis time = ([0-9.eE+-]+)} $log -> seconds]
        || ![string is double -strict $seconds] || $seconds <= 0} {
        error "the run reports no transient time"
    }
    return $seconds
}

# ------------------------------------------------------------------ probes and cost
proc plain_deck {title band code ratios dividers name step stop vectors} {
    set text [netlist $title [bits $band 5] $code $ratios $dividers]
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "save [join $vectors]\n"
    append text [format "tran %.3e %.6e 0 %.3e\n" [expr {$step / 5}] $stop $step]
    append text "rusage trantime\n"
    append text "wrdata $name.txt [join $vectors]\n"
    append text ".endc\n.end\n"
    return $text
}

# Mean ring period over the second half of a run.
proc late_period {wave stop what} {
    set late {}
    foreach edge [rises $wave v(ck)] {
        if {$edge >= $stop / 2} { lappend late $edge }
    }
    if {[llength $late] < 3} { error "$what gave [llength $late] CK edges in the second half of its run" }
    return [expr {([lindex $late end] - [lindex $late 0]) / ([llength $late] - 1)}]
}

# Ring periods spread evenly over the band code between the probed bands.
proc estimate {band} {
    global probed probe_bands
    lassign $probe_bands low high
    set share [expr {double($band - $low) / ($high - $low)}]
    return [expr {[dict get $probed $low] + $share * ([dict get $probed $high] - [dict get $probed $low])}]
}

# ------------------------------------------------------------------ band chains
# A chain deck visits the bands first, first + stride, ... up to 31 in one
# run.  A counter on the testbench side steps the band code at every rise
# of MARK16, and each band's counted periods are those that open from the
# MARK16 rise that stepped to it up to the next one, so every band holds
# for exactly one N = 16 period.  An output whose rise falls later in the
# period closes its last counted period in the next band, which is faster.
# The ring settles within two CK rises of a step (at tt, the first whole
# period after the step from band 30 to 0 is 19% short and the next is
# within 0.12%).  The bands rise along a chain, so those first rises run
# between the band below and the band's own frequency, and every terminal
# count and reload runs at or above the band's own frequency.  The code is
# held at the last band for the periods that close after its step.
# The run starts at the chain's last band, whose code the counter holds
# before its first step, which ends the start-up count.  Its length comes
# from the probed periods, because a stop on a condition ends the run with
# a convergence error in this ngspice.  A chain of one band runs with its
# code held and no counter, and counts after the ring has settled.  All
# bands go in one deck, because every deck pays its own parse, operating
# point, start-up and tail.
proc chain_bits {stride} {
    set low 0
    while {(1 << $low) < $stride} { incr low }
    set counter {}
    for {set bit $low} {$bit < 5} {incr bit} { lappend counter $bit }
    return $counter
}

proc chain_bands {first stride} {
    set list {}
    for {set band $first} {$band < 32} {incr band $stride} { lappend list $band }
    return $list
}

proc chain_deck {name first stride scale} {
    global vdd fine ratios step_limit band_edge length_margin startup_cycles
    set counter [chain_bits $stride]
    set sequence [chain_bands $first $stride]
    set slowest [lindex $ratios end]

    set nodes {}
    for {set bit 0} {$bit < 5} {incr bit} {
        if {$bit in $counter} {
            lappend nodes B$bit
        } else {
            lappend nodes [expr {($first >> $bit) & 1 ? "vdd" : "0"}]
        }
    }
    set text [netlist "bands [join $sequence ,]" $nodes $fine $ratios 1]
    append text ".options klu\n"

    # A chain takes the start-up count at its start band, one period a
    # band and the last band's closing periods.  A band alone takes the
    # start-up count and two periods.
    set start [lindex $sequence end]
    set time [expr {($slowest + $startup_cycles) * [estimate $start]}]
    if {[llength $sequence] == 1} {
        set time [expr {$time + 2 * $slowest * [estimate $start]}]
    } else {
        foreach band $sequence { set time [expr {$time + $slowest * [estimate $band]}] }
        set time [expr {$time + (2 * $slowest + $startup_cycles) * [estimate $start]}]
    }
    set stop [format %.6e [expr {$scale * $length_margin * $time}]]

    # The first MARK16 rise ends the start-up count and its fall arms the
    # counter, so the start band runs one whole period more.  Counter bits
    # start high, so the first step wraps them to the first band.  Once
    # they have wrapped, the hold flop sets as the counter reaches the last
    # band again, before the next step, so the band lines never glitch.
    # Digital nodes never share a name with an analog node, which ngspice
    # would leave unknown.
    if {[llength $counter] > 0} {
        append text "\n* band sequencer\n"
        append text "Ahigh       one      high\n"
        append text "Asense      \[MARK$slowest\] \[mark\] sense\n"
        append text "Amark_n     mark     mark_n   gate_not\n"
        append text "Aarm        one mark_n NULL NULL armed armed_n flop_arm\n"
        append text "Astep       \[mark armed\] step gate_and\n"
        set clock step
        set driven {}
        set analog {}
        set bits {}
        foreach bit $counter {
            append text "Abit$bit       one $clock NULL NULL q$bit q${bit}_n flop_high\n"
            set clock q${bit}_n
            append text "Ahold$bit      \[q$bit hold\] line$bit hold_or\n"
            lappend bits q$bit
            lappend driven line$bit
            lappend analog B$bit
        }
        append text "Awrapped    one $clock NULL NULL wrapped wrapped_n flop_arm\n"
        append text "Alast       \[[join $bits] wrapped\] last gate_and\n"
        append text "Ahold       one last NULL NULL hold hold_n flop_arm\n"
        append text "Adrive      \[[join $driven]\] \[[join $analog]\] drive\n"
        append text ".model high      d_pullup(load=0)\n"
        append text [format ".model sense     adc_bridge(in_low=%.3f in_high=%.3f rise_delay=1e-12 fall_delay=1e-12)\n" \
            [expr {0.45 * $vdd}] [expr {0.55 * $vdd}]]
        append text ".model flop_high d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12"
        append text " rise_delay=1e-12 fall_delay=1e-12 ic=1)\n"
        append text ".model flop_arm  d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12"
        append text " rise_delay=1e-12 fall_delay=1e-12 ic=0)\n"
        append text ".model gate_not  d_inverter(rise_delay=1e-12 fall_delay=1e-12)\n"
        append text ".model gate_and  d_and(rise_delay=1e-12 fall_delay=1e-12)\n"
        append text ".model hold_or   d_or(rise_delay=1e-12 fall_delay=1e-12)\n"
        append text [format ".model drive     dac_bridge(out_low=0 out_high=%s out_undef=0 t_rise=%.3e t_fall=%.3e)\n" \
            $vdd $band_edge $band_edge]
    }

    # ngspice lowers trtol from 7 to 1 when a circuit holds XSPICE devices.
    # xtrtol keeps the default that every other run of the bench uses.
    set vectors {v(CK)}
    foreach ratio $ratios { lappend vectors v(CKDIV$ratio) v(MARK$ratio) }
    foreach bit $counter { lappend vectors v(B$bit) }
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "set xtrtol=7\n"
    append text "save [join $vectors]\n"
    append text [format "tran %.3e %s 0 %.3e\n" [expr {$step_limit / 5}] $stop $step_limit]
    append text "wrdata $name.txt [join $vectors]\n"
    append text ".endc\n.end\n"
    return [list $text $sequence $counter $stop]
}

# Band code at every sample, from the counter's bit lines.
proc band_segments {wave first counter} {
    global vdd
    set times [dict get $wave time]
    set fixed $first
    foreach bit $counter { set fixed [expr {$fixed & ~(1 << $bit)}] }
    set codes {}
    set index 0
    foreach time $times {
        set code $fixed
        foreach bit $counter {
            if {[lindex [dict get $wave v(b$bit)] $index] > $vdd / 2} { incr code [expr {1 << $bit}] }
        }
        lappend codes $code
        incr index
    }

    # Runs of one code, with the short codes of a ripple step dropped.
    set segments {}
    set start [lindex $times 0]
    set code [lindex $codes 0]
    foreach time [lrange $times 1 end] next [lrange $codes 1 end] {
        if {$next == $code} continue
        lappend segments [list $code $start $time]
        set start $time
        set code $next
    }
    lappend segments [list $code $start [lindex $times end]]
    set kept {}
    foreach segment $segments {
        lassign $segment code start stop
        if {$stop - $start < 0.5e-9} continue
        if {[llength $kept] > 0 && [lindex $kept end 0] == $code} {
            lset kept end 2 $stop
        } else {
            lappend kept $segment
        }
    }
    return $kept
}

# Counts of CK rises between successive rises of one output inside a band's
# settled stretch, or {} when it holds too few of them.  Every output's first
# rise ends its start-up count and never opens a counted period.
proc output_counts {ck marks wanted from to} {
    set inside {}
    foreach mark [lrange $marks 1 end] {
        if {$mark >= $from && $mark <= $to} { lappend inside $mark }
    }
    if {[llength $inside] < $wanted + 1} { return {} }
    return [measure::count_between [lrange $inside 0 $wanted] $ck]
}

# CK falls that open a band's counted periods in a chain: from the one
# behind the MARK16 rise that stepped to the band, to the one behind the
# next MARK16 rise.  Both dividers count on CK's fall, and every output
# rise follows its fall within a CK period.
proc stepped_window {falls marks from what} {
    set step [lsearch -sorted -real -bisect $marks $from]
    if {$step < 1 || $step + 1 >= [llength $marks]} { return {-1 -1} }
    set first [lsearch -sorted -real -bisect $falls [lindex $marks $step]]
    set last [lsearch -sorted -real -bisect $falls [lindex $marks $step+1]]
    if {$first < 0 || $last <= $first} { error "$what has no CK fall inside its MARK16 period" }
    return [list $first $last]
}

# Counts of CK rises over the periods of one output that open in a stepped
# window, or {} when the run ends before they close.
proc window_counts {ck falls rises wanted first last} {
    if {$first < 0} { return {} }
    set periods {}
    foreach rise [lrange $rises 1 end] {
        if {[llength $periods] == 0 && [lsearch -sorted -real -bisect $falls $rise] < $first} continue
        lappend periods $rise
        if {[llength $periods] > $wanted} break
    }
    if {[llength $periods] < $wanted + 1} { return {} }
    if {[lsearch -sorted -real -bisect $falls [lindex $periods 0]] >= $last} { return {} }
    return [measure::count_between $periods $ck]
}

# Mean ring period over a band's settled stretch in a chain, and for a band
# alone over its counted N = 16 period, or its settled stretch when that
# period is missing.
proc mean_period {ck from to what} {
    set edges {}
    foreach edge $ck {
        if {$edge >= $from && $edge <= $to} { lappend edges $edge }
    }
    if {[llength $edges] < 3} { error "$what gave [llength $edges] CK edges in its settled stretch" }
    return [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
}

# Results of one chain: band -> {frequency counts short} for every band it
# reached, where short marks a band with a counted period missing.
proc chain_results {name first stride sequence counter stop} {
    global folder ratios settle_cycles vdd periods_counted
    set wave [measure::wave [file join $folder count $name.txt]]
    set times [dict get $wave time]
    measure::covers $times 0 $stop

    set segments [band_segments $wave $first $counter]
    if {[llength $sequence] > 1} {
        if {[lindex $segments 0 0] != [lindex $sequence end]} {
            error "$name starts at band [lindex $segments 0 0], not at [lindex $sequence end]"
        }
        set segments [lrange $segments 1 end]
    }

    set ck [rises $wave v(ck)]
    set falls [measure::crossings [dict get $wave time] [dict get $wave v(ck)] [expr {$vdd / 2}] fall]
    set outputs [dict create]
    foreach ratio $ratios {
        foreach output {ckdiv mark} { dict set outputs $output$ratio [rises $wave v($output$ratio)] }
    }
    set slowest [lindex $ratios end]
    set results [dict create]
    foreach band $sequence segment $segments {
        if {$band eq {} || $segment eq {}} break
        lassign $segment code from to
        if {$code != $band} { error "$name reached band $code where band $band was due" }

        set later {}
        foreach edge $ck { if {$edge > $from} { lappend later $edge } }
        if {[llength $later] < $settle_cycles} continue
        set settled [lindex $later [expr {$settle_cycles - 1}]]

        set counts [dict create]
        set short 0
        if {[llength $counter] > 0} {
            set opening [stepped_window $falls [dict get $outputs mark$slowest] $from "$name band $band"]
        }
        foreach ratio $ratios {
            set wanted [expr {$periods_counted * $slowest / $ratio}]
            foreach output {ckdiv mark} {
                set rises [dict get $outputs $output$ratio]
                if {[llength $counter] > 0} {
                    set list [window_counts $ck $falls $rises $wanted {*}$opening]
                } else {
                    set list [output_counts $ck $rises $wanted $settled $to]
                }
                if {$list eq {}} { set short 1 }
                dict set counts $ratio $output $list
            }
        }

        if {[llength $counter] == 0} {
            set marks {}
            foreach mark [lrange [dict get $outputs ckdiv$slowest] 1 end] {
                if {$mark >= $settled && $mark <= $to} { lappend marks $mark }
            }
            if {[llength $marks] > 0} { set settled [lindex $marks 0] }
        }
        set period [mean_period $ck $settled $to "band $band"]
        dict set results $band [list [expr {1.0 / $period}] $counts $short]
    }
    return $results
}

# ------------------------------------------------------------------ runs
# The slowest and fastest bands set the length of the chains.  The top
# band's probe is half as long, and its second half still holds about eight
# periods.  The cost run goes in the same batch.
set decks {}
foreach band $probe_bands time $probe_times {
    lappend decks [list [file join $folder probe] probe$band \
        [plain_deck "band $band" $band $fine $ratios 0 probe$band $probe_step $time {v(CK)}]]
}
lappend decks [list [file join $folder cost] cost \
    [plain_deck "band $cost_band" $cost_band $cost_fine $cost_ratio 1 cost $cost_step $cost_time {v(CK) v(CKDIV16)}]]
set logs [spice::batch $decks]

set probed [dict create]
foreach band $probe_bands time $probe_times {
    set wave [measure::wave [file join $folder probe probe$band.txt]]
    measure::covers [dict get $wave time] 0 $time
    dict set probed $band [late_period $wave $time "band $band"]
}

set wave [measure::wave [file join $folder cost cost.txt]]
measure::covers [dict get $wave time] 0 $cost_time
if {[llength [rises $wave v(ckdiv16)]] < 1} { error "the cost run's divider gave no count" }
set cost [expr {[transient_seconds [lindex $logs end]] / ($cost_time * 1e9)}]

# A band that a chain left short or never reached runs again alone, at twice
# the length.
set decks {}
set chains {}
for {set first 0} {$first < $stride} {incr first} {
    set name chain$first
    lassign [chain_deck $name $first $stride 1] text sequence counter stop
    lappend decks [list [file join $folder count] $name $text]
    lappend chains [list $name $first $stride $sequence $counter $stop]
}
spice::batch $decks

set results [dict create]
foreach chain $chains {
    dict for {band result} [chain_results {*}$chain] {
        if {![lindex $result 2]} { dict set results $band $result }
    }
}

set pending {}
for {set band 0} {$band < $bands} {incr band} {
    if {![dict exists $results $band]} { lappend pending $band }
}
if {[llength $pending] > 0} {
    set decks {}
    set chains {}
    foreach band $pending {
        set name alone$band
        lassign [chain_deck $name $band $bands 2] text sequence counter stop
        lappend decks [list [file join $folder count] $name $text]
        lappend chains [list $name $band $bands $sequence $counter $stop]
    }
    spice::batch $decks
    foreach chain $chains band $pending {
        set alone [chain_results {*}$chain]
        if {![dict exists $alone $band]} { error "band $band gave no settled stretch when run alone" }
        dict set results $band [dict get $alone $band]
    }
}

# ------------------------------------------------------------------ counts
# Every counted period of CKDIV and of MARK must hold exactly N rising edges
# of CK.  A band that still ends short counts each missing period as an error.
set slowest [lindex $ratios end]
set miscounted 0
set fastest 0.0
set errors [dict create]
set checked [dict create]
foreach ratio $ratios {
    dict set errors $ratio 0
    dict set checked $ratio 0
}
for {set band 0} {$band < $bands} {incr band} {
    lassign [dict get $results $band] frequency counts
    set exact 1
    foreach ratio $ratios {
        set wanted [expr {$periods_counted * $slowest / $ratio}]
        foreach output {ckdiv mark} {
            set list [dict get $counts $ratio $output]
            if {$list eq {}} {
                dict incr errors $ratio $wanted
                dict incr checked $ratio $wanted
                set exact 0
                continue
            }
            foreach count $list {
                dict incr checked $ratio
                if {$count != $ratio} {
                    dict incr errors $ratio
                    set exact 0
                }
            }
        }
    }
    if {$band == $bands - 1} { set top $frequency }
    if {$exact} {
        set fastest [expr {max($fastest, $frequency)}]
    } else {
        incr miscounted
    }
}

spice::figure miscounted_bands $miscounted %d
spice::figure fmax_counted_mhz [expr {$fastest / 1e6}] %.1f
spice::figure top_band_mhz [expr {$top / 1e6}] %.1f
foreach ratio $ratios {
    spice::figure periods_n$ratio [dict get $checked $ratio] %d
    spice::figure count_errors_n$ratio [dict get $errors $ratio] %d
}
spice::figure device_count $devices %d
spice::figure cost_s_per_ns $cost %.3f
spice::cost
