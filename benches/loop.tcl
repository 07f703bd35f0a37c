# ==============================================================================
# loop.tcl -- MDLL loop bench: settling and transistor runs
# ==============================================================================

set here [file dirname [info script]]
set script [file normalize [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib mdll.tcl]
source [file join $here lib paths.tcl]
source [file join $here lib jitter.tcl]
source [file join $here lib coldstart.tcl]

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

# transistor run and the model's step run: the step response in PLL mode
# from the preset codes, then on transistors the injected cycles
set transistor_first  1
set reference_step    100e-12
set step_gear         1
set band_cycles       6
set limit_cycle       4
# Measuring starts with the first whole cycle at the last gear.
set acquire_gears     {0 0 11 2 14 3}
set settle_start      14
set measured          8

# code search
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
    # KLU takes 13% less CPU than Sparse 1.3 over the same time points of
    # the transistor loop, with CK's edges within 1e-5 ps (first 60 ns at
    # tt).  It cannot add the diagonal entry that a nodeset needs at a node
    # that only sources and bridge inputs load, so the logic's control lines
    # get no nodeset, and the model's decks, where the ring's code lines are
    # such nodes too, keep Sparse 1.3.
    set point $nodeset
    set options $loop_options
    if {[dict size $models] == 0} {
        set point [dict remove $nodeset gear0_a gear1_a inject_a load_a code]
        append options " klu"
    }
    append text [mdll::core [dict create band $band dtc $dtc_code dtc_switch $dtc_switch \
        reference [mdll::reference $rises] models $models nodeset $point]]
    append text [logic_deck $preset $controls]
    append text "\n.options $options\n"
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

# The free ring's frequency from the marked edges of a placing run, which
# come every N cycles.  The ring's start is left out.
proc marked_frequency {wave} {
    global ratio
    set edges {}
    foreach edge [rises $wave v(xtop.edged)] {
        if {$edge > 5e-9} { lappend edges $edge }
    }
    if {[llength $edges] < 2} { error "the placing run holds [llength $edges] marked edges, not two" }
    return [expr {$ratio * ([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Returns the reference's start, the DTC delay and the free ring's frequency.
proc place {subfolder band preset first wanted models {check 1} {run {}}} {
    global period
    if {$run eq {}} { set run [placing_run $subfolder place $band 2e-9 $preset $first $models] }
    lassign $run wave rises stop
    set frequency [marked_frequency $wave]

    # The DTC's first edge, 2 ns after the operating point, comes about
    # 90 ps early on transistors (tt), so it is left out.
    set delays {}
    set clocks [rises $wave v(xtop.refd)]
    foreach rise [lrange $rises 1 end] {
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
    if {!$check} { return [list $start $delay $frequency] }

    lassign [placing_run $subfolder check $band $start $preset $first $models] wave rises stop
    set error [phase_error $wave $rises $first]
    set start [expr {$start + $error - $wanted}]
    return [list $start $delay $frequency]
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
    # nothing is read past the last held cycle's code and injected edge
    set stop [expr {[lindex $rises [expr {$lock_first + $lock_last}]] + 3e-9}]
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
# The Verilog-A ring and the XSPICE divider, fitted here from the transistor
# search, paths and divider runs; bias, latch, DTCs, detector and buffer on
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

# Ring parameters of the model at the loop's one band: the band law pinned
# at that band's centre, the fine span from its ends, and the delays that
# are fitted below.
proc ring_parameters {band centre span fit admit edge ref_delay} {
    set text ""
    foreach letter {a b c d e f g} {
        append text [format " band_%s=%d period_%s=%.6e" $letter $band $letter [expr {1.0 / $centre}]]
    }
    append text [format " span_band_low=%d span_band_high=%d span_low=%.6f span_high=%.6f" $band $band $span $span]
    append text [format " fit=%.6f admit_lead=%.5f edge_delay=%.6e ref_delay=%.6e" $fit $admit $edge $ref_delay]
    # The stages drive a picofarad each, so the top's loads move them by
    # under 2%.
    append text " cap=1e-12"
    return [string trim $text]
}

proc settle_run {osdi band fine centre span lead tap ref_delay} {
    global target ratio vdd
    set folder [spice::dir]
    set started [clock milliseconds]

    # transistor divider
    lassign [divider_delays [file join $folder divider]] mark_delay ckdiv_delay
    spice::figure settle_model_mark_delay_ps [expr {$mark_delay * 1e12}] %.1f
    spice::figure settle_model_ckdiv_delay_ps [expr {$ckdiv_delay * 1e12}] %.1f
    set div_model [format "ratio=%d delay_mark=%.4gp delay_ckdiv=%.4gp supply=%s" $ratio \
        [expr {$mark_delay * 1e12}] [expr {$ckdiv_delay * 1e12}] $vdd]

    # Stage scale: the model runs at the preset code, which the transistor
    # search put at N f_ref, and every time constant of the free ring scales
    # with it.  The model bench's scale is about 1.3 at every corner.
    set fit 1.3
    set admit 0.8
    set edge [expr {max(1e-12, $tap - 28e-12)}]
    for {set run 0} {$run < 3} {incr run} {
        set models [dict create osdi $osdi ring [ring_parameters $band $centre $span $fit $admit $edge $ref_delay] \
            dco "supply=$vdd" div $div_model]
        set frequency [lindex [mdll::frequencies [file join $folder scale$run] [list [list $band $fine]] 32 \
            [expr {0.9 * $target}] [dict create models $models]] 0]
        set fit [expr {$fit * $frequency / $target}]
        if {abs($frequency / $target - 1) < 5e-5} break
    }
    spice::figure settle_model_mhz [expr {$frequency / 1e6}] %.3f

    # EDGE tap and REF-to-CK delay on the ring alone
    set paths [coldstart::fit_paths [file join $folder paths] $osdi \
        [ring_parameters $band $centre $span $fit $admit $edge $ref_delay] $band $fine [expr {1.0 / $target}] $tap $ref_delay]
    regexp {edge_delay=(\S+)} [dict get $paths parameters] -> edge
    regexp {ref_delay=(\S+)} [dict get $paths parameters] -> model_ref_delay
    spice::figure settle_model_tap_ps [expr {[dict get $paths tap] * 1e12}] %.1f
    spice::figure settle_model_ref_delay_ps [expr {[dict get $paths ref_delay] * 1e12}] %.1f

    # ADMIT's stage, from the lead of the whole deck at the preset code: a
    # first probe half a stage slower, then the secant.  ADMIT does not load
    # the free-running ring, so the frequency stays.
    set tries {}
    for {set run 0} {$run < 4} {incr run} {
        set models [dict create osdi $osdi ring [ring_parameters $band $centre $span $fit $admit $edge $model_ref_delay] \
            dco "supply=$vdd" div $div_model]
        set model_lead [lindex [mdll::leads [file join $folder fit$run] [list [list $band $fine]] \
            $target [dict create models $models]] 0]
        lappend tries [list $admit $model_lead]
        if {abs($model_lead - $lead) < 2e-12} break
        if {[llength $tries] == 1} {
            set admit [expr {$admit + ($model_lead > $lead ? 0.5 : -0.5)}]
        } else {
            lassign [lindex $tries end-1] admit_a lead_a
            lassign [lindex $tries end] admit_b lead_b
            if {$lead_b == $lead_a} { error "ADMIT's stage does not move the model's lead" }
            set admit [expr {$admit_b + ($lead - $lead_b) * ($admit_b - $admit_a) / ($lead_b - $lead_a)}]
        }
        if {$admit < 0.05 || $admit > 4} {
            error [format "ADMIT's lead of %.1f ps is out of the model's reach" [expr {$lead * 1e12}]]
        }
    }
    set models [dict create osdi $osdi ring [ring_parameters $band $centre $span $fit $admit $edge $model_ref_delay] \
        dco "supply=$vdd" div $div_model]
    spice::figure settle_model_span_pct [expr {$span * 100}] %.2f
    spice::figure settle_model_fit $fit %.4f
    spice::figure settle_model_admit_lead $admit %.3f
    spice::figure settle_model_admit_lead_ps [expr {$model_lead * 1e12}] %.1f
    spice::figure settle_fit_minutes [minutes $started] %.1f

    set channel [open [file join $folder models] w]
    puts $channel $models
    close $channel

    lassign [lock_run settle_ [file join $folder closed] $band $fine $models] wave start stop locked
    spice::figure settle_run_minutes [minutes $started] %.1f
    return $locked
}

# ==================================================================== step and transistor runs
# The loop starts from the preset codes with the reference placed a
# reference_step late on its first acting cycle, in PLL mode at the step
# gear, and must settle inside its limit-cycle band.  On transistors
# injection then goes on with the gears of the sequencer's INJECT state,
# because an injected ring does not run at its free-running code (8 LSB off
# at ss_hot), and the code must hold only over the measured cycles.  The
# model's step run starts from the same codes, gears and phase error that
# the transistor run met, so the two responses are compared from one state.
proc step_run {prefix subfolder band preset lsb_hz models wanted {preset_hz {}}} {
    global period ratio target transistor_first measured settle_start reference_step acquire_gears
    global kp band_cycles step_gear limit_cycle
    set started [clock milliseconds]
    file mkdir $subfolder
    set transistors [expr {[dict size $models] == 0}]

    # The loop deck's time steps run the ring up to 0.06% off the frequency
    # runs that set the preset code (0.05% fast on transistors at tt, about
    # 3 LSB, which kept the step from settling in its cycles).  So the
    # transistor's preset moves by the whole LSBs that its placing run
    # shows, and is placed again.  Codes a few LSB apart differ by up to
    # 0.2% on transistors, because every DAC cell switched on speeds the
    # running ring by about four LSB (799.02 MHz at code 464 against 800.41
    # MHz at 467, two cells more, tt), so the model's ring is scaled, in its own
    # placing runs, to the frequency that the transistor's settled code
    # gives (preset_hz).  Its cheap placing run is checked, so its phase
    # error is the transistor run's within a few picoseconds.
    if {$transistors} {
        lassign [place $subfolder $band $preset $transistor_first $wanted $models 0] start delay frequency
        set shift [expr {round(($target - $frequency) / $lsb_hz)}]
        spice::figure ${prefix}preset_shift $shift %d
        if {$shift != 0} {
            set preset [expr {min(1023, max(0, $preset + $shift))}]
            lassign [place $subfolder $band $preset $transistor_first $wanted $models 0] start delay frequency
        }
    } else {
        # A free run that meets the frequency is the placing run itself.
        set free {}
        for {set run 0} {$run < 3} {incr run} {
            set free [placing_run $subfolder free$run $band 2e-9 $preset $transistor_first $models]
            set frequency [marked_frequency [lindex $free 0]]
            if {abs($frequency / $preset_hz - 1) < 6e-5} break
            set free {}
            regexp {(?:^| )fit=(\S+)} [dict get $models ring] -> fit
            dict set models ring [coldstart::set_parameter [dict get $models ring] fit [expr {$fit * $frequency / $preset_hz}]]
        }
        lassign [place $subfolder $band $preset $transistor_first $wanted $models 1 $free] start delay frequency
    }
    spice::figure ${prefix}preset_fine $preset %d
    spice::figure ${prefix}dtc_delay_ps [expr {$delay * 1e12}] %.1f
    spice::figure ${prefix}preset_mhz [expr {$frequency / 1e6}] %.4f
    spice::figure ${prefix}place_minutes [minutes $started] %.1f

    # PLL cycles the proportional path needs for the step, with six more for
    # the latency and the preset's frequency error left under an LSB, then
    # the band held.  The bang-bang limit cycle swings about twice the
    # proportional step a cycle.
    set phase_lsb [expr {$lsb_hz / $target * $period}]
    set proportional [expr {($kp >> $step_gear) * $phase_lsb}]
    set correction [expr {int(ceil($reference_step / $proportional)) + 6}]
    set band_half [expr {2 * $proportional + 5e-12}]
    set step_last [expr {$transistor_first + $correction + $band_cycles}]
    set inject_first [expr {$step_last + 1}]
    set measure_start [expr {$inject_first + $settle_start}]
    set measure_stop  [expr {$measure_start + $measured}]
    set last [expr {$transistors ? $measure_stop : $step_last}]
    spice::figure ${prefix}band_half_ps [expr {$band_half * 1e12}] %.1f
    spice::figure ${prefix}cycles $last %d

    set rises {}
    for {set k 0} {$k <= $last + 1} {incr k} { lappend rises [expr {$start + $k * $period}] }
    set gears [list [quarter $start [expr {$transistor_first - 1}]] $step_gear]
    set inject {}
    if {$transistors} {
        foreach {k gear} $acquire_gears { lappend gears [quarter $start [expr {$inject_first - 1 + $k}]] $gear }
        set inject [list [quarter $start [expr {$inject_first - 1}]] 1]
    }
    set controls [dict create gear $gears inject $inject load [list [quarter $start $transistor_first] 0]]
    # The model's last code is read three quarters of a period after its
    # rise.  The transistor run reads no code in its last cycle, only the
    # detector's edges and the CLKOUT edge one ring period after the rise.
    set tail [expr {$transistors ? 3e-9 : 0.75 * $period + 1e-9}]
    set stop [expr {[lindex $rises $last] + $tail}]
    set vectors {v(REF) v(xtop.refd) v(xtop.edged) v(xtop.ck) v(xtop.sel) v(CLKOUT) v(code) v(BB)
                 i(Vsupply_bias) i(Vsupply_dco) i(Vsupply_div) i(Vsupply_sel)
                 i(Vsupply_dtc) i(Vsupply_bbpd) i(Vsupply_buf)}
    lassign [loop_run $subfolder loop $band $rises $stop $preset $controls $vectors $models] wave steps cost cpu
    spice::figure ${prefix}steps $steps %.0f
    spice::figure ${prefix}cpu_s_per_ns $cost %.3f
    spice::figure ${prefix}minutes [minutes $started] %.1f

    # step response: phase error and code against the preset
    set response {}
    set code_response {}
    for {set k $transistor_first} {$k <= $step_last} {incr k} {
        lappend response [phase_error $wave $rises $k]
        lappend code_response [expr {[code_after $wave $rises $k] - $preset}]
    }
    spice::figure ${prefix}initial_phase_error_ps [expr {[lindex $response 0] * 1e12}] %.2f
    set channel [open [file join [spice::dir] response] w]
    foreach error $response code $code_response { puts $channel "$error $code" }
    close $channel

    # Settled once the phase error stays inside the band to the end, at the
    # crossing into it, interpolated within its cycle.
    set inside 0
    foreach error [lreverse $response] {
        if {abs($error) > $band_half} break
        incr inside
    }
    set settled [expr {$inside >= $band_cycles}]
    spice::figure ${prefix}step_settled $settled %d
    if {$settled && $inside < [llength $response]} {
        set outside [expr {[llength $response] - $inside - 1}]
        set before [expr {abs([lindex $response $outside])}]
        set after [expr {abs([lindex $response [expr {$outside + 1}]])}]
        spice::figure ${prefix}step_settle_cycles [expr {$outside + ($before - $band_half) / ($before - $after)}] %.3f
    }

    # Peaks: the phase error averaged over one limit cycle, which takes out
    # the bang-bang dither, and the code.
    set averages {}
    for {set index 0} {$index + $limit_cycle <= [llength $response]} {incr index} {
        set window [lrange $response $index [expr {$index + $limit_cycle - 1}]]
        lappend averages [expr {[tcl::mathop::+ {*}$window] / $limit_cycle}]
    }
    spice::figure ${prefix}step_peak_ps [expr {[tcl::mathfunc::max {*}[lmap value $averages {expr {abs($value)}}]] * 1e12}] %.2f
    spice::figure ${prefix}step_code_peak [tcl::mathfunc::max {*}[lmap value $code_response {expr {abs($value)}}]] %d
    if {!$transistors} {
        spice::figure ${prefix}run_minutes [minutes $started] %.1f
        return $settled
    }

    # held over the measured cycles; the code of the last one is read after
    # the run's end, so it is left out
    set errors {}
    set codes {}
    for {set k $measure_start} {$k <= $measure_stop} {incr k} {
        lappend errors [phase_error $wave $rises $k]
        if {$k < $measure_stop} { lappend codes [code_after $wave $rises $k] }
    }
    set acquired [lindex $codes 0]
    set drift [slope $errors]
    set code_move [tcl::mathfunc::max {*}[lmap code $codes {expr {abs($code - $acquired)}}]]
    spice::figure ${prefix}acquired_fine $acquired %d
    spice::figure ${prefix}acquisition_code_shift [expr {$acquired - $preset}] %d
    spice::figure ${prefix}phase_error_ps [expr {[tcl::mathop::+ {*}$errors] / [llength $errors] * 1e12}] %.1f
    spice::figure ${prefix}drift_ps_per_cycle [expr {$drift * 1e12}] %.2f
    spice::figure ${prefix}code_move $code_move %d
    set held [expr {abs($drift) <= 4e-12 && $code_move <= 1}]

    # windows exactly in the injected cycles
    set window_errors 0
    for {set k [expr {$transistor_first - 1}]} {$k <= $measure_stop} {incr k} {
        if {[window_at $wave $rises $k] != ($k >= $inject_first)} { incr window_errors }
    }
    spice::figure ${prefix}window_errors $window_errors %d

    # injected cycles
    set count_errors [injected_figures $prefix $wave [lindex $rises $measure_start] [lindex $rises $measure_stop] $measured]
    set ck_edges [rises $wave v(xtop.ck)]
    set injected {}
    foreach reference [rises $wave v(ref)] {
        if {$reference < [lindex $rises $measure_start] - 1e-9 || $reference >= [lindex $rises $measure_stop] - 1e-9} continue
        lappend injected [expr {[lsearch -sorted -real -bisect $ck_edges $reference] + 1}]
    }
    spice::figure ${prefix}offset_injected_ps [expr {[measure::offset $ck_edges $injected [expr {$ratio / 2}]] * 1e12}] %.1f

    spice::figure ${prefix}run_minutes [minutes $started] %.1f
    set locked [expr {$held && $window_errors == 0 && $count_errors == 0 && $settled}]
    spice::figure ${prefix}locked $locked %d
    return $locked
}

# ==================================================================== children
if {$mode eq "settle"} {
    lassign [lrange $argv 1 end] library osdi band fine centre span lead dtc_lsb tap ref_delay
    set mdll::libraries [dict create logic $library]
    settle_run $osdi $band $fine $centre $span $lead $tap $ref_delay
    exit 0
}
if {$mode eq "model"} {
    lassign [lrange $argv 1 end] library models_path band fine lsb_hz wanted preset_hz
    set mdll::libraries [dict create logic $library]
    set channel [open $models_path]
    set models [string trim [read $channel]]
    close $channel
    step_run model_ [file join [spice::dir] step] $band $fine $lsb_hz $models $wanted $preset_hz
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
    step_run transistor_ [file join [spice::dir] closed] $band $fine $lsb_hz {} $reference_step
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
        # Two runs at nearby codes differ by up to 0.15%, about ten LSB,
        # because every DAC cell switched on speeds the running ring by about
        # four LSB, so a step toward the target is never shorter than
        # bracket_spacing codes.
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
# apart are too close for a gain, because of the cells' steps.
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

# ------------------------------------------------------------------ the runs
# One after the other, so that the bench keeps to the one core that signoff
# gives it: runs beside each other on a loaded machine cost up to twice the
# CPU time a simulated ns.  The model's step run takes the phase error that
# the transistor run met.
set osdi [coldstart::ring_model [file join $folder build]]
set injected_delay [dict get $paths_result injected_delay]
spice::figure transistor_tap_delay_ps [expr {$tap_delay * 1e12}] %.1f
spice::figure transistor_ref_delay_ps [expr {$injected_delay * 1e12}] %.1f
proc child {name arguments} {
    global folder script
    set subfolder [file join $folder $name]
    file mkdir $subfolder
    set ::env(SIGNOFF_DIR) $subfolder
    set status [catch {exec tclsh $script {*}$arguments > [file join $subfolder figures] 2> [file join $subfolder errors]}]
    set ::env(SIGNOFF_DIR) $folder
    set channel [open [file join $subfolder figures]]
    set figures [read $channel]
    close $channel
    puts -nonewline $figures
    set results [dict create]
    foreach line [split $figures \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} { dict set results $figure $value }
    }
    if {$status} {
        set channel [open [file join $subfolder errors]]
        puts stderr "$name run failed: [string trim [read $channel]]"
        close $channel
        dict set results failed 1
    }
    return $results
}

# The loop decks start with the fine lines low, as the code-0 end run had
# them.
file mkdir [file join $folder transistor]
set channel [open [file join $folder transistor nodeset] w]
puts $channel [nearest_point $band 0]
close $channel
set results [child settle [list settle $library $osdi $band $interpolated $centre $span $lead \
    $dtc_lsb $tap_delay $injected_delay]]
set results [dict merge $results [child transistor [list transistor $library $band $interpolated $lsb_hz $trim]]]
set failed [dict exists $results failed]
# The transistor ring's frequency at the preset is read from its step: the
# code over the band cycles, which the last cycle's injection leaves out,
# is what brings it to N f_ref.
set state {transistor_initial_phase_error_ps transistor_preset_fine transistor_step_settled}
set response [file join $folder transistor response]
if {[dict size [dict filter $results key {*}$state]] == [llength $state] && [dict get $results transistor_step_settled]
    && [file exists $response] && [file exists [file join $folder settle models]]} {
    set wanted [expr {[dict get $results transistor_initial_phase_error_ps] * 1e-12}]
    set channel [open $response]
    set codes [lmap line [lrange [split [string trim [read $channel]] \n] end-$band_cycles end-1] {lindex $line 1}]
    close $channel
    set settled_code [expr {[tcl::mathop::+ {*}$codes] / double([llength $codes])}]
    set preset_hz [expr {$target - $settled_code * $lsb_hz}]
    spice::figure transistor_settled_code_shift $settled_code %.2f
    set model [child model [list model $library [file join $folder settle models] $band \
        [dict get $results transistor_preset_fine] $lsb_hz $wanted $preset_hz]]
    dict unset model failed
    set results [dict merge $results $model]
} else {
    puts stderr "model step run not made: the transistor step did not settle or the fit gave no model"
}

# ------------------------------------------------------------------ model against transistors
# Both step responses start from one state, and are compared on the
# interpolated settling time and on the peaks of the averaged phase error
# and of the code.
set names {step_settle_cycles step_peak_ps step_code_peak}
set compared 1
foreach name $names {
    foreach run {model transistor} {
        if {![dict exists $results ${run}_$name]} { set compared 0 }
    }
}
if {$compared} {
    set errors {}
    foreach name $names floor {0.1 1 1} {
        set model [dict get $results model_$name]
        set transistor [dict get $results transistor_$name]
        lappend errors [expr {abs($model - $transistor) / max(double($floor), abs(double($transistor)))}]
    }
    spice::figure model_settle_error_pct [expr {100 * [lindex $errors 0]}] %.1f
    spice::figure model_peak_error_pct [expr {100 * [lindex $errors 1]}] %.1f
    spice::figure model_code_error_pct [expr {100 * [lindex $errors 2]}] %.1f
    spice::figure model_error_pct [expr {100 * [tcl::mathfunc::max {*}$errors]}] %.1f
} else {
    puts stderr "model_error_pct not measured: the model's and the transistor run's steps did not both settle"
}

# injected edge offset at the paths DTC code
if {[dict exists $results transistor_offset_injected_ps]} {
    spice::figure offset_ps [expr {abs([dict get $results transistor_offset_injected_ps])}] %.1f
}

spice::cost
if {$failed || ![dict exists $results settle_locked] || ![dict exists $results transistor_locked]} { exit 1 }
spice::figure locked [expr {[dict get $results settle_locked] && [dict get $results transistor_locked]}] %d
