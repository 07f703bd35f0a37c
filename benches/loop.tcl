# ==============================================================================
# loop.tcl -- MDLL loop bench: settling and transistor runs
# ==============================================================================

set here [file dirname [info script]]
set script [file normalize [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib mdll.tcl]
source [file join $here lib paths.tcl]

# No argument runs the transistor and settling runs, as CI does; "full"
# runs the whole transistor loop from preset codes to lock.  The other
# three modes are the processes of the two runs and the model's step.
set mode [expr {$argc > 0 ? [lindex $argv 0] : "both"}]
if {$mode ni {both full settle model transistor}} { error "unknown mode $mode" }

set corner  [spice::corner]
set vdd     [spice::vdd]
set folder  [spice::dir]
set ratio   $mdll::ratio
set period  $mdll::reference_period
set target  [expr {$ratio / $period}]
set started [clock milliseconds]

# ------------------------------------------------------------------ loop settings
set kp          16
set ki          8
set phase_step  200e-12

# settling and full runs, in reference cycles from the first acting one
set lock_first   2
set pll_gears    {0 0 12 1}
set single_at    20
set inject_at    26
set mdll_gears   {25 0 36 2 39 3}
set hold         32
set lock_last    73

# transistor run
set transistor_first  1
set acquire_gears     {0 0 11 2 14 3}
set settle_start      16
set measured          8
set reference_step    100e-12
set step_gear         1
set band_cycles       6
set release_cycles    8
set bracket_cycles    12
set bracket_settle    4
set bracket_spacing   24

# XSPICE parts drop ngspice's truncation tolerance to 1, which rejected a
# quarter of the time points of the transistor loop at tt.  At 7, the value
# of the decks without them, the transistor run at tt cost 45% less CPU a
# simulated ns and still locked, with the spur and power within 0.2 dB and
# 0.02 mW and the injected offset within 6 ps, inside the bang-bang dither.
set loop_options      "method=trap xtrtol=7"

# DTC code of the loop's decks: the reset code, or in the transistor run the
# code that the paths measurement gives.  The settling and full runs start at
# the reset code and move, after their single injection, by the offset that
# it showed over the DTC's LSB from the paths measurement.
set dtc_code          $paths::reset_code
set dtc_lsb           {}
set dtc_switch        {}

# Every loop deck of one process is the same circuit at its operating
# point, so the first run's initial solution is the nodeset of the others.
set nodeset           {}

proc minutes {since} { return [expr {([clock milliseconds] - $since) / 60000.0}] }

# Controls change a quarter period after a reference rise, clear of the fall
# on which the logic samples them.
proc quarter {start k} {
    global period
    return [expr {$start + $k * $period + $period / 4}]
}

# ------------------------------------------------------------------ logic
# A control input as a PWL source from its initial level and {time level}
# changes.
proc levels {name node initial changes} {
    global vdd
    set text "0 [expr {$initial ? $vdd : 0}]"
    set level $initial
    foreach {time next} $changes {
        append text [format " %.6e %s %.6e %s" $time [expr {$level ? $vdd : 0}] \
            [expr {$time + 50e-12}] [expr {$next ? $vdd : 0}]]
        set level $next
    }
    return "$name $node 0 PWL($text)\n"
}

# Bit lists go to d_cosim most significant bit first.
proc logic_deck {preset controls} {
    global vdd kp ki
    set text "\n* logic through d_cosim\n"
    append text ".model crisp_logic_adc adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p\n"
    append text ".model crisp_logic_dac dac_bridge out_low=0 out_high=$vdd t_rise=100p t_fall=100p\n"

    set gear0 {}
    set gear1 {}
    foreach {time value} [dict get $controls gear] {
        lappend gear0 $time [expr {$value & 1}]
        lappend gear1 $time [expr {($value >> 1) & 1}]
    }
    append text [levels Vgear0 gear0_a 0 $gear0]
    append text [levels Vgear1 gear1_a 0 $gear1]
    append text [levels Vinject inject_a 0 [dict get $controls inject]]
    append text [levels Vload load_a 1 [dict get $controls load]]

    set inputs  [concat [lreverse [mdll::bits P $preset 10]] load_a \
                        [lreverse [mdll::bits K $ki 6]] [lreverse [mdll::bits K $kp 5]] \
                        gear1_a gear0_a inject_a BB vdd REF]
    set digital {}
    set index [llength $inputs]
    foreach node $inputs { lappend digital logic_in[incr index -1] }
    append text "Alogic_in \[[join $inputs]\] \[[join $digital]\] crisp_logic_adc\n"
    set lines [spice::fine_ports]
    set driven [lmap line $lines {string tolower ${line}_d}]
    # most significant first: T15..T1, then L5..L0
    set ordered [concat [lreverse [lrange $driven 0 14]] [lreverse [lrange $driven 15 end]]]
    append text "Alogic \[[join $digital]\] \[decision_d rail_high rail_low inj_en_d [join $ordered]\] crisp_logic\n"
    append text "Alogic_out \[[join $driven] inj_en_d\] \[[join $lines] INJ_EN\] crisp_logic_dac\n"
    set weights [concat [lrepeat 15 64] {1 2 4 8 16 32}]
    append text "Bcode code 0 V = ([join [lmap line $lines weight $weights {format "%d*v(%s)" $weight $line}] +])/$vdd\n"
    return $text
}

proc loop_netlist {name band rises preset controls models} {
    global dtc_code dtc_switch loop_options nodeset
    set text "* MDLL loop, $name\n"
    append text [mdll::core [dict create band $band dtc $dtc_code dtc_switch $dtc_switch \
        reference [mdll::reference $rises] models $models nodeset $nodeset]]
    append text [logic_deck $preset $controls]
    append text "\n.options $loop_options\n"
    return $text
}

proc loop_deck {name band rises stop preset controls vectors models} {
    set text [loop_netlist $name $band $rises $preset $controls $models]
    append text ".control\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "save [join $vectors]\n"
    append text "tran 2p [format %.6e $stop] 0 25p\n"
    append text "let tran_steps = length(time)\nprint tran_steps\n"
    append text "wrdata $name.txt [join $vectors]\n"
    append text ".endc\n.end\n"
    return $text
}

# Runs a loop deck and returns its waveform, transient steps and CPU seconds
# per simulated nanosecond.
proc loop_run {subfolder name band rises stop preset controls vectors models} {
    global edge_cache nodeset
    unset -nocomplain edge_cache
    set log [spice::run $subfolder $name [loop_deck $name $band $rises $stop $preset $controls $vectors $models]]
    set point [mdll::operating $log]
    if {[llength $point] > 0} { set nodeset $point }
    set steps [spice::value [spice::values $log] tran_steps]
    set cpu [spice::cpu $subfolder $name]
    set wave [measure::wave [file join $subfolder $name.txt]]
    return [list $wave $steps [expr {$cpu / ($stop * 1e9)}] $cpu]
}

# ------------------------------------------------------------------ waveform reading
proc rises {wave node} {
    global vdd
    return [measure::crossings [dict get $wave time] [dict get $wave $node] [expr {$vdd / 2}] rise]
}

proc nearest {times at} {
    set best {}
    foreach time $times {
        if {$best eq {} || abs($time - $at) < abs($best - $at)} { set best $time }
    }
    return $best
}

proc first_after {times at {within 2e-9}} {
    foreach time $times {
        if {$time >= $at && $time < $at + $within} { return $time }
    }
    error [format "no edge within %.1f ns after %.3f ns" [expr {$within * 1e9}] [expr {$at * 1e9}]]
}

proc sample {times values at} {
    set index [lsearch -sorted -real -bisect $times $at]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error [format "no sample at %.3f ns" [expr {$at * 1e9}]]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Detector phase error of reference cycle k (marked edge minus REFD, positive
# for a late ring) and the fine code after the fall that used it.
proc phase_error {wave rises k} {
    global edge_cache
    if {![info exists edge_cache]} {
        set edge_cache [list [rises $wave v(xtop.refd)] [rises $wave v(xtop.edged)]]
    }
    lassign $edge_cache clocks edges
    set clock [first_after $clocks [lindex $rises $k]]
    return [expr {[nearest $edges $clock] - $clock}]
}

# An injection window of cycle k: SEL rises in the marked cycle, shortly
# before the reference.
proc window_at {wave rises k} {
    global vdd
    set rise [lindex $rises $k]
    foreach time [measure::crossings [dict get $wave time] [dict get $wave v(xtop.sel)] [expr {$vdd / 2}] rise] {
        if {$time > $rise - 2e-9 && $time < $rise + 1e-9} { return 1 }
    }
    return 0
}

proc code_after {wave rises k} {
    global period
    return [expr {round([sample [dict get $wave time] [dict get $wave v(code)] [expr {[lindex $rises $k] + 0.75 * $period}]])}]
}

proc slope {values} {
    set count [llength $values]
    set mean_x [expr {($count - 1) / 2.0}]
    set mean_y [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    set x 0
    foreach value $values {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($value - $mean_y)}]
        incr x
    }
    return [expr {$sxy / $sxx}]
}

# ------------------------------------------------------------------ placing
# The ring runs from the kick at the preset code, whatever the reference
# does, until the loop acts.  One run with the code held and injection off
# gives the marked edges and the DTC delay, and the reference is then placed
# so that cycle `first` sees the wanted phase error.  A second run at that
# place removes the few picoseconds that the time steps move the ring by; a
# run that injects from its first cycle has no use for it.  Marked edges come
# every reference period, so a run to one period past cycle `first` always
# holds one to place on.
proc placing_run {subfolder name band start preset first models} {
    global period
    set rises {}
    for {set k 0} {$k <= $first + 1} {incr k} { lappend rises [expr {$start + $k * $period}] }
    set stop [expr {[lindex $rises end] + 2e-9}]
    set controls [dict create gear {} inject {} load {}]
    lassign [loop_run $subfolder $name $band $rises $stop $preset $controls \
        {v(REF) v(xtop.refd) v(xtop.edged)} $models] wave steps cost cpu
    return [list $wave $rises $stop]
}

proc place {subfolder band preset first wanted models {check 1}} {
    global period
    lassign [placing_run $subfolder place $band 2e-9 $preset $first $models] wave rises stop

    set delays {}
    set clocks [rises $wave v(xtop.refd)]
    foreach rise $rises {
        set reference [first_after [rises $wave v(ref)] $rise 1e-9]
        lappend delays [expr {[first_after $clocks $reference] - $reference}]
    }
    set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]

    set start {}
    foreach edge [rises $wave v(xtop.edged)] {
        set candidate [expr {$edge - $wanted - $delay - 0.05e-9 - $first * $period}]
        if {$candidate >= 2e-9} {
            set start $candidate
            break
        }
    }
    if {$start eq {}} { error "the placing run holds no marked edge to place the reference on" }
    if {!$check} { return [list $start $delay] }

    lassign [placing_run $subfolder check $band $start $preset $first $models] wave rises stop
    set error [phase_error $wave $rises $first]
    set start [expr {$start + $error - $wanted}]
    return [list $start $delay]
}

# ------------------------------------------------------------------ PLL to lock
# The single injection's edge against the ring's preceding edges.  The PLL's
# dither puts the natural edge off its locked place by the detector's phase
# error of that cycle, which is added back.
proc single_offset {wave rises cycle0} {
    global single_at ratio
    set ck_edges [rises $wave v(xtop.ck)]
    set references [rises $wave v(ref)]
    set reference [first_after $references [lindex $rises [expr {$cycle0 + $single_at}]] 1e-9]
    set index [lsearch -sorted -real -bisect $ck_edges $reference]
    incr index
    if {$index >= [llength $ck_edges] || [lindex $ck_edges $index] - $reference > 1e-9} {
        error "no CK rise within 1 ns of the single injection"
    }
    foreach k [list [expr {$single_at - 1}] $single_at [expr {$single_at + 1}]] {
        if {[window_at $wave $rises [expr {$cycle0 + $k}]] != ($k == $single_at)} {
            error "the single injection's window is not in its own cycle alone (cycle $k)"
        }
    }
    set dither [phase_error $wave $rises [expr {$cycle0 + $single_at}]]
    set offset [measure::offset $ck_edges [list $index] [expr {$ratio / 2}]]
    return [list [expr {$offset + $dither}] $dither]
}

# From the preset code and a 200 ps phase error: PLL mode, one injection at
# the DTC's reset code for the untrimmed offset, the DTC moved on the next
# fall by that offset over its LSB, then injection on and 32 held cycles.
# The run pauses after the single injection to measure it, which is what
# the logic's trim would do over a few probes.
proc lock_run {prefix subfolder band preset models} {
    global period ratio lock_first pll_gears single_at inject_at mdll_gears hold lock_last
    global phase_step vdd dtc_lsb dtc_switch
    set started [clock milliseconds]
    file mkdir $subfolder

    lassign [place $subfolder $band $preset $lock_first $phase_step $models] start delay
    spice::figure ${prefix}dtc_delay_ps [expr {$delay * 1e12}] %.1f

    set rises {}
    for {set k 0} {$k <= $lock_first + $lock_last + 1} {incr k} { lappend rises [expr {$start + $k * $period}] }
    set gears {}
    foreach {k gear} [concat $pll_gears $mdll_gears] { lappend gears [quarter $start [expr {$lock_first + $k}]] $gear }
    set inject {}
    foreach {k level} [list [expr {$single_at - 1}] 1 $single_at 0 [expr {$inject_at - 1}] 1] {
        lappend inject [quarter $start [expr {$lock_first + $k}]] $level
    }
    set controls [dict create gear $gears inject $inject load [list [quarter $start $lock_first] 0]]
    set stop [expr {[lindex $rises end] + 2e-9}]
    set vectors {v(REF) v(xtop.refd) v(xtop.edged) v(xtop.ck) v(xtop.sel) v(CLKOUT) v(code) v(BB)
                 i(Vsupply_bias) i(Vsupply_dco) i(Vsupply_div) i(Vsupply_sel)
                 i(Vsupply_dtc) i(Vsupply_bbpd) i(Vsupply_buf)}
    # The single injection and the trimmed run are one transient in a
    # session.  It stops at the DTC switch, a reference fall and so already a
    # breakpoint, and the DTC lines' PWL sources then take the trim and keep
    # their corners, so the time steps are those of a run with the trim in
    # place from the start.
    set switch [format %.6e [expr {[lindex $rises [expr {$lock_first + $single_at + 1}]] + $period / 2}]]
    set dtc_switch [list $switch $paths::reset_code]
    set netlist [loop_netlist loop $band $rises $preset $controls $models]
    set dtc_switch {}
    # The interactive parser takes no i() on a command line, so the supply
    # currents go by their branch names and take their usual names back.
    set names [lmap vector $vectors {regsub {^i\((\w+)\)$} [string tolower $vector] {\1#branch}}]
    set session [spice::open_session $subfolder loop $netlist]
    set failed [catch {
        spice::send $session [list "set wr_singlescale" "set wr_vecnames" "save [join $names]" \
            "stop when time = $switch" "tran 2p [format %.6e $stop] 0 25p" "wrdata single.txt [join $names]"]
        if {![regexp {condition met: stop} [join [spice::collect $session] \n]]} {
            error "the locking run did not stop at the DTC switch"
        }
        unset -nocomplain ::edge_cache
        set single_wave [measure::wave [file join $subfolder single.txt]]
        lassign [single_offset $single_wave $rises $lock_first] untrimmed dither
        spice::figure ${prefix}single_phase_error_ps [expr {$dither * 1e12}] %.1f
        spice::figure ${prefix}offset_untrimmed_ps [expr {$untrimmed * 1e12}] %.1f
        set trim [expr {min(127, max(0, $paths::reset_code + round($untrimmed / $dtc_lsb)))}]
        spice::figure ${prefix}switched_dtc_code $trim %d

        set commands {}
        foreach node [mdll::names D 7] from [mdll::bits D $paths::reset_code 7] to [mdll::bits D $trim 7] {
            set low  [expr {$from eq "vdd" ? $vdd : 0}]
            set high [expr {$to eq "vdd" ? $vdd : 0}]
            lappend commands [format "alter @v%s\[pwl\] = \[ 0 %s %s %s %.6e %s \]" [string tolower $node] \
                $low $switch $low [expr {$switch + 50e-12}] $high]
        }
        lappend commands resume "let tran_steps = length(time)" "print tran_steps" "wrdata loop.txt [join $names]"
        spice::send $session $commands
        set steps [spice::value [spice::values [join [spice::collect $session] \n]] tran_steps]
        set cpu [spice::session_cpu $session]
    } result]
    spice::close_session $session
    if {$failed} { error $result }
    unset -nocomplain ::edge_cache
    set wave {}
    dict for {name values} [measure::wave [file join $subfolder loop.txt]] {
        dict set wave [regsub {^(\w+)#branch$} $name {i(\1)}] $values
    }
    set cost [expr {$cpu / ($stop * 1e9)}]
    spice::figure ${prefix}steps $steps %.0f
    spice::figure ${prefix}cpu_s_per_ns $cost %.3f
    spice::figure ${prefix}minutes [minutes $started] %.1f

    set times [dict get $wave time]
    set cycle0 $lock_first
    spice::figure ${prefix}initial_phase_error_ps [expr {[phase_error $wave $rises $cycle0] * 1e12}] %.1f

    # lock over the held cycles
    set worst 0.0
    set codes {}
    for {set k [expr {$lock_last - $hold}]} {$k < $lock_last} {incr k} {
        set error [phase_error $wave $rises [expr {$cycle0 + $k}]]
        if {abs($error) > abs($worst)} { set worst $error }
        lappend codes [code_after $wave $rises [expr {$cycle0 + $k}]]
    }
    set codes [lsort -integer $codes]
    set code_low  [lindex $codes 0]
    set code_high [lindex $codes end]
    set centre [expr {round(($code_low + $code_high) / 2.0)}]
    set locked [expr {abs($worst) <= 20e-12 && $code_high - $centre <= 2 && $centre - $code_low <= 2}]
    spice::figure ${prefix}locked $locked %d
    spice::figure ${prefix}phase_error_max_ps [expr {$worst * 1e12}] %.1f
    spice::figure ${prefix}fine_code_low $code_low %d
    spice::figure ${prefix}fine_code_high $code_high %d

    set ck_edges [rises $wave v(xtop.ck)]
    set references [rises $wave v(ref)]

    # injected edges over the held cycles
    set window_start [lindex $rises [expr {$cycle0 + $lock_last - $hold}]]
    set window_stop  [lindex $rises [expr {$cycle0 + $lock_last}]]
    set injected {}
    foreach reference $references {
        if {$reference < $window_start || $reference >= $window_stop} continue
        lappend injected [expr {[lsearch -sorted -real -bisect $ck_edges $reference] + 1}]
    }
    spice::figure ${prefix}offset_held_ps [expr {[measure::offset $ck_edges $injected [expr {$ratio / 2}]] * 1e12}] %.1f
    return [list $wave $window_start $window_stop $locked]
}

# ------------------------------------------------------------------ injected figures
# CK rises per reference period, spur at CLKOUT and supply power over
# [start, stop), which spans whole reference cycles.
proc injected_figures {prefix wave start stop cycles} {
    global ratio vdd
    set times [dict get $wave time]
    measure::covers $times $start $stop
    set references {}
    foreach time [rises $wave v(ref)] {
        if {$time >= $start - 1e-9 && $time <= $stop + 1e-9} { lappend references $time }
    }
    if {[llength $references] != $cycles + 1} {
        error "[llength $references] reference edges in $cycles measured cycles"
    }
    set ck_edges [rises $wave v(xtop.ck)]
    set errors 0
    foreach count [measure::count_between $references $ck_edges] {
        if {$count != $ratio} { incr errors }
    }
    spice::figure ${prefix}count_errors $errors %d

    set out_edges [rises $wave v(clkout)]
    set first [lsearch -sorted -real -bisect $out_edges [lindex $references 0]]
    set out_window [lrange $out_edges [expr {$first + 1}] [expr {$first + 1 + $cycles * $ratio}]]
    spice::figure spur_dbc [measure::spur $out_window $ratio] %.1f

    set total 0.0
    foreach block {bias dco div sel dtc bbpd buf} {
        set power [measure::mean_power $times [dict get $wave i(vsupply_$block)] $vdd \
            [lindex $references 0] [lindex $references end]]
        spice::figure ${prefix}power_${block}_mw [expr {$power * 1e3}] %.3f
        set total [expr {$total + $power}]
    }
    spice::figure power_mw [expr {$total * 1e3}] %.3f
    return $errors
}

# ==================================================================== settling run
# Ring and divider behavioural, fitted here from the transistor search and a
# transistor divider run; bias, latch, DTCs, detector and buffer on
# transistors.
proc divider_delays {subfolder} {
    global vdd target ratio
    set half [expr {0.5 / $target - 60e-12}]
    set text "* divider delays at N = $ratio\n"
    append text [spice::includes]
    append text "Vdd vdd 0 $vdd\n"
    append text "Vck ck 0 PULSE(0 $vdd 1n 60p 60p [format %.6e $half] [format %.6e [expr {1.0 / $target}]])\n"
    append text "Xdiv ck [join [mdll::bits N $ratio 5]] vdd 0 mark ckdiv vdd 0 crisp_div\n"
    append text "* wire and latch input on MARK, EDGE tap, logic and wire on CKDIV\n"
    append text "Cmark mark 0 9f\nCckdiv ckdiv 0 14f\n"
    append text ".options method=trap\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran 2p [format %.6e [expr {1e-9 + 2.5 * $ratio / $target}]] 0 10p\n"
    append text "wrdata divider.txt v(ck) v(mark) v(ckdiv)\n.endc\n.end\n"
    spice::run $subfolder divider $text
    set wave [measure::wave [file join $subfolder divider.txt]]
    set times [dict get $wave time]
    set falls [measure::crossings $times [dict get $wave v(ck)] [expr {$vdd / 2}] fall]
    set result {}
    foreach {node direction} {v(mark) rise v(ckdiv) rise v(ckdiv) fall} {
        set edges [measure::crossings $times [dict get $wave $node] [expr {$vdd / 2}] $direction]
        set delays {}
        foreach edge $edges {
            set index [expr {[lsearch -sorted -real -bisect $falls $edge]}]
            if {$index < 0} continue
            lappend delays [expr {$edge - [lindex $falls $index]}]
        }
        if {[llength $delays] == 0} { error "the divider gave no $direction on $node" }
        lappend result [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    }
    lassign $result mark ckdiv_rise ckdiv_fall
    return [list $mark [expr {($ckdiv_rise + $ckdiv_fall) / 2}]]
}

proc settle_run {band fine centre span lead lsb_hz edge} {
    global target
    set folder [spice::dir]
    set started [clock milliseconds]

    # transistor divider
    lassign [divider_delays [file join $folder divider]] mark_delay ckdiv_delay
    spice::figure settle_model_mark_delay_ps [expr {$mark_delay * 1e12}] %.1f
    spice::figure settle_model_ckdiv_delay_ps [expr {$ckdiv_delay * 1e12}] %.1f
    set div_model [format "delay_mark=%.4gp delay_ckdiv=%.4gp" [expr {$mark_delay * 1e12}] [expr {$ckdiv_delay * 1e12}]]

    # The loop holds one band, so the ring's band law is pinned at that
    # band's centre alone, with no step between bands.
    set band_span $span
    set period_step 0.0
    set period_top [expr {1.0 / $centre}]

    # Model runs at the band's centre scale the stage delay (fit), which the
    # loads of the top also slow, and set ADMIT's stage (admit_lead).  ADMIT
    # does not load the free-running ring, so the second run changes only it.
    # The stage delay is fitted first, on a free-running run alone, because
    # the admission run needs the window's timing at the right period.
    set fit 0.62
    set admit 0.8
    # The model's EDGE chain adds about 28 ps to its edge_delay, and its tap is
    # set to the transistor tap's delay from the paths measurement.
    set ring [format "period_top=%.6gn period_step=%.6gn span=%.5f edge_delay=%.4gp" [expr {$period_top * 1e9}] \
        [expr {$period_step * 1e9}] $band_span [expr {max(1.0, ($edge - 28e-12) * 1e12)}]]
    set code_scale [expr {1 + $band_span * ($fine - 512) / 1024.0}]
    set wanted [expr {$lead * $code_scale}]
    set models [dict create dco [format "%s fit=%.5f admit_lead=%.4f" $ring $fit $admit] div $div_model]
    set log [spice::run [file join $folder scale] band${band}_fine512 \
        [mdll::frequency_deck $band 512 16 [expr {0.5 * $target}] [dict create models $models]]]
    set values [spice::values $log]
    set model_centre [expr {16 / ([spice::value $values final] - [spice::value $values first])}]
    set fit [expr {$fit * $model_centre / $centre}]
    set tries {}
    for {set run 0} {$run < 3} {incr run} {
        set models [dict create dco [format "%s fit=%.5f admit_lead=%.4f" $ring $fit $admit] div $div_model]
        set model_lead [lindex [mdll::leads [file join $folder fit$run] [list [list $band 512]] \
            $centre [dict create models $models]] 0]
        lappend tries [list $admit $model_lead]
        if {abs($model_lead - $wanted) < 2e-12} break
        if {[llength $tries] == 1} {
            set admit [expr {1 - (1 - $admit) * $wanted / $model_lead}]
        } else {
            lassign [lindex $tries end-1] admit_a lead_a
            lassign [lindex $tries end] admit_b lead_b
            set admit [expr {$admit_b + ($wanted - $lead_b) * ($admit_b - $admit_a) / ($lead_b - $lead_a)}]
        }
        if {$admit < 0.05 || $admit > 0.95} {
            error [format "ADMIT's lead of %.1f ps is out of the model's reach" [expr {$lead * 1e12}]]
        }
    }
    set models [dict create dco [format "%s fit=%.5f admit_lead=%.4f" $ring $fit $admit] div $div_model]
    spice::figure settle_model_span_pct [expr {$band_span * 100}] %.2f
    spice::figure settle_model_fit $fit %.4f
    spice::figure settle_model_admit_lead $admit %.3f

    # searched code of the model: one run at the transistor code, then secant steps
    set points {}
    set code $fine
    for {set step 0} {$step < 4} {incr step} {
        set frequency [lindex [mdll::frequencies [file join $folder search] [list [list $band $code]] 32 \
            [expr {0.9 * $target}] [dict create models $models]] 0]
        lappend points [list $code $frequency]
        if {abs($frequency - $target) / $target < 5e-5} break
        if {[llength $points] == 1} {
            set next [expr {round($code + ($target - $frequency) / ($target * $band_span / 1024))}]
        } else {
            lassign [lindex $points end-1] code_a frequency_a
            lassign [lindex $points end] code_b frequency_b
            if {$frequency_b == $frequency_a} break
            set next [expr {round($code_b + ($target - $frequency_b) * ($code_b - $code_a) / ($frequency_b - $frequency_a))}]
        }
        set next [expr {min(1023, max(0, $next))}]
        if {$next in [lmap point $points {lindex $point 0}]} break
        set code $next
    }
    lassign [lindex [lsort -real -index 1 [lmap point $points {
        list [lindex $point 0] [expr {abs([lindex $point 1] - $target)}] [lindex $point 1]}]] 0] code miss frequency
    spice::figure settle_preset_fine $code %d
    spice::figure settle_preset_mhz [expr {$frequency / 1e6}] %.3f
    spice::figure settle_model_admit_lead_ps [expr {$model_lead / $code_scale * 1e12}] %.1f
    spice::figure settle_fit_minutes [minutes $started] %.1f

    lassign [lock_run settle_ [file join $folder closed] $band $code $models] wave start stop locked
    spice::figure settle_run_minutes [minutes $started] %.1f

    # The model's step run follows in a process of its own.  Its response
    # only feeds the comparison, so its failure is reported without failing
    # the settling run.
    global script
    set channel [open [file join $folder models] w]
    puts $channel $models
    close $channel
    set command [list tclsh $script model [dict get $mdll::libraries logic] $band $code $lsb_hz]
    set status [catch {exec {*}$command > [file join $folder step_figures] 2> [file join $folder step_errors]}]
    set channel [open [file join $folder step_figures]]
    puts -nonewline [read $channel]
    close $channel
    if {$status} {
        set channel [open [file join $folder step_errors]]
        puts stderr "model step run failed: [string trim [read $channel]]"
        close $channel
    }
    return $locked
}

# ==================================================================== transistor run
# Every block on transistors from the interpolated fine code, injection on
# from the first cycle.  The loop first acquires with the gears of the
# sequencer's INJECT state, because an injected ring does not run at its
# free-running code (9 LSB below it at ff_cold and 8 above at ss_hot), and
# the code must hold only over the measured cycles.  After them injection
# goes off, the reference steps and PLL mode must settle inside its
# limit-cycle band.  The settling run's model takes the same schedule at its
# own code, and its response is compared with this one.
proc step_run {prefix subfolder band preset lsb_hz models} {
    global period ratio target transistor_first measured settle_start reference_step acquire_gears
    global kp band_cycles step_gear release_cycles
    set started [clock milliseconds]
    file mkdir $subfolder

    lassign [place $subfolder $band $preset $transistor_first 0.0 $models 0] start delay
    spice::figure ${prefix}dtc_delay_ps [expr {$delay * 1e12}] %.1f
    spice::figure ${prefix}place_minutes [minutes $started] %.1f

    # PLL cycles the proportional path needs for the step, with four more for
    # the latency and the frequency left over from injection, then the band
    # held.  The free-running ring wants a code up to 10 LSB from the one that
    # held injection, which the integral path slews at half an LSB a cycle,
    # so release_cycles more.  The bang-bang limit cycle swings about twice
    # the proportional step a cycle.
    set phase_lsb [expr {$lsb_hz / $target * $period}]
    set proportional [expr {($kp >> $step_gear) * $phase_lsb}]
    set correction [expr {int(ceil($reference_step / $proportional)) + 4}]
    set band_half [expr {2 * $proportional + 5e-12}]
    set step_cycles [expr {$correction + $band_cycles + $release_cycles + 1}]
    set measure_start [expr {$transistor_first + $settle_start}]
    set measure_stop  [expr {$measure_start + $measured}]
    set last [expr {$measure_stop + $step_cycles}]
    spice::figure ${prefix}band_half_ps [expr {$band_half * 1e12}] %.1f
    spice::figure ${prefix}cycles $last %d

    set rises {}
    for {set k 0} {$k <= $last + 1} {incr k} {
        lappend rises [expr {$start + $k * $period + ($k > $measure_stop ? $reference_step : 0)}]
    }
    set on  [quarter $start [expr {$transistor_first - 1}]]
    set off [quarter $start $measure_stop]
    set gears {}
    foreach {k gear} $acquire_gears { lappend gears [quarter $start [expr {$transistor_first - 1 + $k}]] $gear }
    lappend gears $off $step_gear
    set controls [dict create gear $gears inject [list $on 1 $off 0] \
        load [list [quarter $start $transistor_first] 0]]
    # the last code is read three quarters of a period after its rise
    set stop [expr {[lindex $rises $last] + 0.75 * $period + 1e-9}]
    set vectors {v(REF) v(xtop.refd) v(xtop.edged) v(xtop.ck) v(xtop.sel) v(CLKOUT) v(code) v(BB)
                 i(Vsupply_bias) i(Vsupply_dco) i(Vsupply_div) i(Vsupply_sel)
                 i(Vsupply_dtc) i(Vsupply_bbpd) i(Vsupply_buf)}
    lassign [loop_run $subfolder loop $band $rises $stop $preset $controls $vectors $models] wave steps cost cpu
    spice::figure ${prefix}steps $steps %.0f
    spice::figure ${prefix}cpu_s_per_ns $cost %.3f
    spice::figure ${prefix}minutes [minutes $started] %.1f

    # held before the step; the fall of the last injected cycle already
    # runs in PLL mode, so its code is left out
    set errors {}
    set codes {}
    for {set k $transistor_first} {$k <= $measure_stop} {incr k} {
        lappend errors [phase_error $wave $rises $k]
        if {$k < $measure_stop} { lappend codes [code_after $wave $rises $k] }
    }
    set measured_errors [lrange $errors $settle_start end]
    set measured_codes [lrange $codes $settle_start end]
    set acquired [lindex $measured_codes 0]
    set drift [slope $measured_errors]
    set code_move [tcl::mathfunc::max {*}[lmap code $measured_codes {expr {abs($code - $acquired)}}]]
    spice::figure ${prefix}acquired_fine $acquired %d
    spice::figure ${prefix}acquisition_code_shift [expr {$acquired - $preset}] %d
    set centre [expr {[tcl::mathop::+ {*}$measured_errors] / [llength $measured_errors]}]
    spice::figure ${prefix}phase_error_ps [expr {$centre * 1e12}] %.1f
    spice::figure ${prefix}drift_ps_per_cycle [expr {$drift * 1e12}] %.2f
    spice::figure ${prefix}code_move $code_move %d
    set held [expr {abs($drift) <= 4e-12 && $code_move <= 1}]

    # windows exactly in the injected cycles
    set window_errors 0
    for {set k [expr {$transistor_first - 1}]} {$k <= $measure_stop + 2} {incr k} {
        set wanted [expr {$k >= $transistor_first && $k <= $measure_stop}]
        if {[window_at $wave $rises $k] != $wanted} { incr window_errors }
    }
    spice::figure ${prefix}window_errors $window_errors %d

    # injected cycles; spur and power only on transistors
    set count_errors 0
    if {[dict size $models] == 0} {
        set count_errors [injected_figures $prefix $wave [lindex $rises $measure_start] [lindex $rises $measure_stop] $measured]
    }
    set ck_edges [rises $wave v(xtop.ck)]
    set injected {}
    foreach reference [rises $wave v(ref)] {
        if {$reference < [lindex $rises $measure_start] - 1e-9 || $reference >= [lindex $rises $measure_stop] - 1e-9} continue
        lappend injected [expr {[lsearch -sorted -real -bisect $ck_edges $reference] + 1}]
    }
    spice::figure ${prefix}offset_injected_ps [expr {[measure::offset $ck_edges $injected [expr {$ratio / 2}]] * 1e12}] %.1f

    # step response in PLL mode, relative to the phase and code before the step
    set response {}
    set code_response {}
    set absolute {}
    set code_before [lindex $codes end]
    for {set k [expr {$measure_stop + 1}]} {$k <= $last} {incr k} {
        set error [phase_error $wave $rises $k]
        lappend absolute $error
        lappend response [expr {$error - $centre}]
        lappend code_response [expr {[code_after $wave $rises $k] - $code_before}]
    }
    set channel [open [file join [spice::dir] response] w]
    foreach error $response code $code_response { puts $channel "$error $code" }
    close $channel
    set peak [tcl::mathfunc::max {*}[lmap error $response {expr {abs($error)}}]]
    spice::figure ${prefix}step_peak_ps [expr {$peak * 1e12}] %.1f
    # The trim is not built, so the injected lock point sits off the
    # detector's zero by the untrimmed offset, and PLL mode settles about zero.
    set inside 0
    foreach error [lreverse $absolute] {
        if {abs($error) > $band_half} break
        incr inside
    }
    set settled [expr {$inside >= $band_cycles}]
    if {$settled} {
        spice::figure ${prefix}step_settle_cycles [expr {[llength $response] - $inside + 1}] %d
    }
    spice::figure ${prefix}step_settled $settled %d
    spice::figure ${prefix}run_minutes [minutes $started] %.1f
    set locked [expr {$held && $window_errors == 0 && $count_errors == 0 && $settled}]
    if {!$settled} { file delete [file join [spice::dir] response] }
    spice::figure ${prefix}locked $locked %d
    return $locked
}

# ==================================================================== children
if {$mode eq "settle"} {
    lassign [lrange $argv 1 end] library band fine centre span lead lsb_hz dtc_lsb edge
    set mdll::libraries [dict create logic $library]
    settle_run $band $fine $centre $span $lead $lsb_hz $edge
    exit 0
}
if {$mode eq "model"} {
    lassign [lrange $argv 1 end] library band fine lsb_hz
    set mdll::libraries [dict create logic $library]
    set channel [open [file join [spice::dir] models]]
    set models [string trim [read $channel]]
    close $channel
    step_run model_ [file join [spice::dir] step] $band $fine $lsb_hz $models
    exit 0
}
if {$mode eq "transistor"} {
    lassign [lrange $argv 1 end] library band fine lsb_hz dtc_code
    set mdll::libraries [dict create logic $library]
    set path [file join [spice::dir] nodeset]
    if {[file exists $path]} {
        set channel [open $path]
        set nodeset [string trim [read $channel]]
        close $channel
    }
    step_run transistor_ [file join [spice::dir] closed] $band $fine $lsb_hz {}
    exit 0
}

# ==================================================================== codes
# The paths measurement at N searches the band and fine code in one session
# on the DCO with its loads, and gives the DTC code at which the injected
# edge meets the ring's own edge with the detector balanced.
set library [dict get [mdll::libraries [file join $folder build]] logic]
set paths_result [lindex [paths::measure [file join $folder paths] [list $ratio]] 0]
set band [dict get $paths_result band]
set trim [dict get $paths_result trim]
spice::figure paths_band $band %d
set delays [dict get $paths_result delays]
set dtc_lsb [expr {([dict get $delays 127] - [dict get $delays 0]) / 127.0}]
set untrimmed [dict get [dict get $paths_result offsets] $paths::reset_code]
spice::figure paths_fine [dict get $paths_result fine] %d
spice::figure offset_untrimmed_ps [expr {$untrimmed * 1e12}] %.1f
spice::figure trim_code $trim %d
spice::figure dtc_lsb_ps [expr {$dtc_lsb * 1e12}] %.2f
# The tap alone: F to EDGED less the matched DTC at the reset code.
set tap_delay [expr {[dict get $paths_result edge_delay] - [dict get $delays $paths::reset_code]}]
spice::figure paths_minutes [minutes $started] %.1f

# ------------------------------------------------------------------ fine code of the loop
# Short runs of the whole analog top, with the loop's own loads, from the
# paths code: the second jumps by the frequency error over the paths band's
# mean LSB, and further runs follow the secant until two runs bracket the
# target, between which the code is interpolated.  The admission run for the
# lead goes with the first of them.
# Each run after the first takes its nodeset from the band's nearest code
# run so far.
set operating_points [dict create]
proc nearest_point {band code} {
    global operating_points
    set best {}
    set distance {}
    dict for {key point} $operating_points {
        lassign $key other_band other_code
        if {$other_band != $band} continue
        if {$best eq {} || abs($other_code - $code) < $distance} {
            set best $point
            set distance [expr {abs($other_code - $code)}]
        }
    }
    return $best
}
proc bracket_deck {band code} {
    global bracket_cycles bracket_settle target
    return [mdll::frequency_deck $band $code $bracket_cycles [expr {0.9 * $target}] \
        [dict create nodeset [nearest_point $band $code]] $bracket_settle]
}
proc bracket_frequency {log} {
    global bracket_cycles
    set values [spice::values $log]
    set span [expr {[spice::value $values final] - [spice::value $values first]}]
    if {$span <= 0} { error "no oscillation in a bracket run" }
    return [expr {$bracket_cycles / $span}]
}
proc bracket_run {folder band code} {
    global operating_points
    set log [spice::run $folder band${band}_fine$code [bracket_deck $band $code]]
    set point [mdll::operating $log]
    if {[llength $point] > 0} { dict set operating_points [list $band $code] $point }
    return [bracket_frequency $log]
}
# Runs in one band from a first code until two bracket the target.  Returns
# the points run, and the bracketing pair when there is one.
proc bracket_band {folder band first lsb} {
    global target
    global bracket_spacing
    set points [list [list $first [bracket_run $folder $band $first]]]
    set next [expr {$first + round(($target - [lindex $points 0 1]) / $lsb)}]
    for {set run 0} {$run < 4} {incr run} {
        # Two runs at nearby codes differ by up to 0.15% from the time steps
        # alone, about ten LSB, so a step toward the target is never shorter
        # than bracket_spacing codes.
        lassign [lindex $points end] code_b frequency_b
        set toward [expr {$frequency_b < $target ? 1 : -1}]
        if {($next - $code_b) * $toward < $bracket_spacing} { set next [expr {$code_b + $toward * $bracket_spacing}] }
        set next [expr {min(1023, max(0, $next))}]
        if {$next in [lmap point $points {lindex $point 0}]} break
        lappend points [list $next [bracket_run $folder $band $next]]
        set below {}
        set above {}
        foreach point [lsort -real -index 1 $points] {
            if {[lindex $point 1] <= $target} { set below $point }
            if {[lindex $point 1] >= $target && $above eq {}} { set above $point }
        }
        if {$below ne {} && $above ne {}} { return [list $points $below $above] }
        lassign [lindex $points end-1] code_a frequency_a
        lassign [lindex $points end] code_b frequency_b
        if {$frequency_b == $frequency_a} continue
        set next [expr {round($code_b + ($target - $frequency_b) * ($code_b - $code_a) / ($frequency_b - $frequency_a))}]
    }
    return [list $points {} {}]
}

# The loop's loads can move the ring by more than the paths code's distance
# to a rail (1.5% faster than the paths netlist at ss_hot, where the paths
# code was 68), so a band whose fine range misses the target gives way to
# its neighbour, entered at mid code.
set bracket [file join $folder bracket]
set first [dict get $paths_result fine]
lassign [dict get $paths_result ends] paths_low paths_high
set paths_lsb [expr {($paths_high - $paths_low) / 1023.0}]
if {$paths_lsb <= 0} { error "the paths search's band does not rise with the fine code" }
set runs 0
for {set move 0} {1} {incr move} {
    lassign [bracket_band $bracket $band $first $paths_lsb] points below above
    incr runs [llength $points]
    if {$below ne {} && $above ne {}} break
    set fast [expr {[tcl::mathfunc::min {*}[lmap point $points {lindex $point 1}]] > $target}]
    set slow [expr {[tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]] < $target}]
    if {$move == 2 || !($fast || $slow) || ($fast && $band == 0) || ($slow && $band == 31)} {
        error [format "band %d has no fine code on each side of %.1f MHz" $band [expr {$target / 1e6}]]
    }
    incr band [expr {$fast ? -1 : 1}]
    set first 512
}
lassign $below low low_hz
lassign $above high high_hz
set interpolated [expr {$high == $low ? $low : round($low + ($target - $low_hz) * ($high - $low) / ($high_hz - $low_hz))}]
spice::figure preset_band $band %d
spice::figure bracket_runs $runs %d
spice::run $bracket admit${band}_fine$interpolated [mdll::admission_deck $band $interpolated [expr {0.9 * $target}] \
    [dict create nodeset [nearest_point $band $interpolated]]]
set lead [mdll::admission [file join $bracket admit${band}_fine$interpolated.txt] $target]

# Gain and band centre from the band's ends, with f = centre (1 + span
# (code - 512) / 1024) for the settling run's ring.  Runs a few tens of codes
# apart are too close for a gain, because of their time-step spread.
set ends {}
foreach code {0 1023} {
    set found [lsearch -inline -integer -index 0 $points $code]
    if {$found ne {}} {
        lappend ends [lindex $found 1]
    } else {
        lappend ends [bracket_run $bracket $band $code]
    }
}
lassign $ends band_low band_high
set lsb_hz [expr {($band_high - $band_low) / 1023.0}]
if {$lsb_hz <= 0} { error "the ring's frequency does not rise with the fine code in band $band" }
set ratio_ends [expr {$band_high / $band_low}]
set span [expr {($ratio_ends - 1) / (511.0 / 1024 + $ratio_ends / 2)}]
set centre [expr {$band_low / (1 - $span / 2)}]
spice::figure preset_fine $interpolated %d
spice::figure kdco_khz_per_lsb [expr {$lsb_hz / 1e3}] %.2f
spice::figure transistor_bracket_low_mhz [expr {$low_hz / 1e6}] %.3f
spice::figure transistor_bracket_high_mhz [expr {$high_hz / 1e6}] %.3f
spice::figure admit_lead_ps [expr {$lead * 1e12}] %.1f
spice::figure search_minutes [minutes $started] %.1f

if {$mode eq "full"} {
    lassign [lock_run full_ [file join $folder closed] $band $interpolated {}] wave start stop locked
    injected_figures "" $wave $start $stop $hold
    spice::cost
    exit 0
}

# ------------------------------------------------------------------ the two runs
# One after the other, so that the bench keeps to the one core that signoff
# gives it: runs beside each other on a loaded machine cost up to twice the
# CPU time a simulated ns.
set children [dict create \
    transistor [list transistor $library $band $interpolated $lsb_hz $trim] \
    settle     [list settle $library $band $interpolated $centre $span $lead $lsb_hz $dtc_lsb $tap_delay]]
dict for {name arguments} $children {
    set subfolder [file join $folder $name]
    file mkdir $subfolder
    # The loop decks start with the fine lines low, as the code-0 end run had
    # them.
    if {$name eq "transistor"} {
        set channel [open [file join $subfolder nodeset] w]
        puts $channel [nearest_point $band 0]
        close $channel
    }
    set ::env(SIGNOFF_DIR) $subfolder
    set status [catch {exec tclsh $script {*}$arguments > [file join $subfolder figures] 2> [file join $subfolder errors]}]
    set channel [open [file join $subfolder rc] w]
    puts $channel $status
    close $channel
}
set ::env(SIGNOFF_DIR) $folder

set failed 0
set results [dict create]
foreach name [dict keys $children] {
    set channel [open [file join $folder $name figures]]
    set figures [read $channel]
    close $channel
    puts -nonewline $figures
    foreach line [split $figures \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} { dict set results $figure $value }
    }
    set channel [open [file join $folder $name rc]]
    set rc [string trim [read $channel]]
    close $channel
    if {$rc ne "0"} {
        set channel [open [file join $folder $name errors]]
        puts stderr "$name run failed: [string trim [read $channel]]"
        close $channel
        set failed 1
    }
}
# ------------------------------------------------------------------ model against transistors
# Both step responses, relative to their values before the step, compared on
# settling time and on the peak excursions of phase error and fine code.
proc response {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [list [lmap line $lines {lindex $line 0}] [lmap line $lines {lindex $line 1}]]
}
proc peak {values} { return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]] }

set model_file [file join $folder settle response]
set transistor_file [file join $folder transistor response]
if {[file exists $model_file] && [file exists $transistor_file]
    && [dict exists $results model_step_settle_cycles] && [dict exists $results transistor_step_settle_cycles]} {
    lassign [response $model_file] model_phase model_code
    lassign [response $transistor_file] transistor_phase transistor_code
    set settle_model [dict get $results model_step_settle_cycles]
    set settle_transistor [dict get $results transistor_step_settle_cycles]
    set errors [list \
        [expr {abs($settle_model - $settle_transistor) / double($settle_transistor)}] \
        [expr {abs([peak $model_phase] - [peak $transistor_phase]) / [peak $transistor_phase]}] \
        [expr {abs([peak $model_code] - [peak $transistor_code]) / max(1.0, [peak $transistor_code])}]]
    spice::figure model_error_pct [expr {100 * [tcl::mathfunc::max {*}$errors]}] %.1f
} else {
    puts stderr "model_error_pct not measured: the model's and the transistor run's steps did not both settle"
}

# offset after trim, from the transistor run's injected cycles
if {[dict exists $results transistor_offset_injected_ps]} {
    spice::figure offset_ps [expr {abs([dict get $results transistor_offset_injected_ps])}] %.1f
}

spice::cost
if {$failed || ![dict exists $results settle_locked] || ![dict exists $results transistor_locked]} { exit 1 }
spice::figure locked [expr {[dict get $results settle_locked] && [dict get $results transistor_locked]}] %d
