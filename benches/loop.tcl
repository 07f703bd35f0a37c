# ==============================================================================
# loop.tcl -- closed MDLL loop on transistors at one corner
# ==============================================================================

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

# ------------------------------------------------------------------ schedule
# Counted in reference cycles from the first cycle in which the loop acts.
set kp          16
set ki          8
set phase_step  200e-12
# Injection moves the lock point by the untrimmed offset, so the integral
# path starts at a full LSB a cycle before it gears down.
set pll_gears   {0 0 12 1}
set mdll_gears  {24 0 52 2 58 3}
set inject_at   24
set hold        32
set last_cycle  92
set start_edge  80e-9

# ------------------------------------------------------------------ preset codes
mdll::libraries [file join $folder build]
lassign [mdll::search [file join $folder search] $target] band fine preset_hz lsb_hz
spice::figure preset_band $band %d
spice::figure preset_fine $fine %d
spice::figure preset_mhz [expr {$preset_hz / 1e6}] %.3f
spice::figure kdco_khz_per_lsb [expr {$lsb_hz / 1e3}] %.2f
spice::figure search_minutes [expr {([clock milliseconds] - $started) / 60000.0}] %.1f
set placing [clock milliseconds]

# ------------------------------------------------------------------ logic
# Bit lists go to d_cosim most significant bit first.
proc logic_deck {preset gears inject_time load_time} {
    global vdd kp ki
    set text "\n* logic through d_cosim\n"
    append text ".model crisp_logic_adc adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p\n"
    append text ".model crisp_logic_dac dac_bridge out_low=0 out_high=$vdd t_rise=100p t_fall=100p\n"

    # gear changes as PWL steps, one source a bit
    set gear0 "0 0"
    set gear1 "0 0"
    set previous 0
    foreach {time value} $gears {
        foreach bit {0 1} {
            set old [expr {($previous >> $bit) & 1 ? $vdd : 0}]
            set new [expr {($value >> $bit) & 1 ? $vdd : 0}]
            append gear$bit [format " %.6e %s %.6e %s" $time $old [expr {$time + 50e-12}] $new]
        }
        set previous $value
    }
    append text "Vgear0 gear0_a 0 PWL($gear0)\n"
    append text "Vgear1 gear1_a 0 PWL($gear1)\n"
    if {$inject_time ne ""} {
        append text "Vinject inject_a 0 PWL(0 0 [format %.6e $inject_time] 0 [format %.6e [expr {$inject_time + 50e-12}]] $vdd)\n"
    } else {
        append text "Vinject inject_a 0 0\n"
    }
    if {$load_time ne ""} {
        append text "Vload load_a 0 PWL(0 $vdd [format %.6e $load_time] $vdd [format %.6e [expr {$load_time + 50e-12}]] 0)\n"
    } else {
        append text "Vload load_a 0 $vdd\n"
    }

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
    append text "Alogic \[[join $digital]\] \[rail_high rail_low inj_en_d [join $ordered]\] crisp_logic\n"
    append text "Alogic_out \[[join $driven] inj_en_d\] \[[join $lines] INJ_EN\] crisp_logic_dac\n"
    set weights [concat [lrepeat 15 64] {1 2 4 8 16 32}]
    append text "Bcode code 0 V = ([join [lmap line $lines weight $weights {format "%d*v(%s)" $weight $line}] +])/$vdd\n"
    return $text
}

proc loop_deck {name reference_delay stop preset gears inject_time load_time vectors} {
    global band
    set text "* MDLL loop, $name\n"
    append text [mdll::core [dict create band $band dtc 64 reference [mdll::pulse $reference_delay]]]
    append text [logic_deck $preset $gears $inject_time $load_time]
    append text "\n.options method=trap\n"
    append text ".control\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "save [join $vectors]\n"
    append text "tran 2p [format %.6e $stop] 0 25p\n"
    append text "rusage time\n"
    append text "let tran_steps = length(time)\nprint tran_steps\n"
    append text "wrdata $name.txt [join $vectors]\n"
    append text ".endc\n.end\n"
    return $text
}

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

# ------------------------------------------------------------------ phase step
# Short runs with the logic held at the preset place the reference so that
# the ring's marked edge comes a set time after REFD when the loop starts.
# The ring runs at code 0 until the first reference edge loads the preset, so
# moving the reference also moves the ring (about 6% of the shift); secant
# steps take that in.
set reference_delay 5e-9
set slope -0.94
set vectors {v(REF) v(xtop.refd) v(xtop.edged) v(xtop.ck) v(CLKOUT) v(code) v(BB)}
set placed 0
set previous {}
for {set pass 0} {$pass < 6 && !$placed} {incr pass} {
    set log [spice::run [file join $folder place] place$pass \
        [loop_deck place$pass $reference_delay [expr {$start_edge + 2 * $period}] $fine {} {} {} $vectors]]
    set wave [measure::wave [file join $folder place place$pass.txt]]
    set edges  [rises $wave v(xtop.edged)]
    set clocks [rises $wave v(xtop.refd)]
    set marked {}
    foreach edge $edges { if {$edge >= $start_edge} { set marked $edge; break } }
    if {$marked eq {}} { error "no marked edge after [expr {$start_edge * 1e9}] ns at the preset codes" }
    set error [expr {$marked - [nearest $clocks $marked]}]
    if {abs($error - $phase_step) < 3e-12} { set placed 1; break }

    if {$previous ne {}} {
        lassign $previous last_delay last_error
        if {abs($reference_delay - $last_delay) > 1e-12 && abs($reference_delay - $last_delay) < $period / 2} {
            set slope [expr {($error - $last_error) / ($reference_delay - $last_delay)}]
        }
    }
    set previous [list $reference_delay $error]
    set reference_delay [expr {$reference_delay + ($phase_step - $error) / $slope}]
    while {$reference_delay < 2e-9} { set reference_delay [expr {$reference_delay + $period}] }
    while {$reference_delay >= 2e-9 + 2 * $period} { set reference_delay [expr {$reference_delay - $period}] }
}
if {!$placed} { error [format "the phase step could not be placed, %.1f ps after %d runs" [expr {$error * 1e12}] $pass] }
spice::figure initial_phase_error_ps [expr {$error * 1e12}] %.1f
spice::figure place_runs [expr {$pass + 1}] %d
spice::figure place_minutes [expr {([clock milliseconds] - $placing) / 60000.0}] %.1f
set closing [clock milliseconds]

# ------------------------------------------------------------------ closed loop
# The first acting reference edge is the one just after the marked edge.
set first [expr {$reference_delay + $period * ceil(($marked - $reference_delay) / $period)}]
proc cycle {k} { global first period; return [expr {$first + $k * $period}] }

set gears {}
foreach {k gear} [concat $pll_gears $mdll_gears] { lappend gears [expr {[cycle $k] - $period / 2}] $gear }
set gears [lrange $gears 2 end]
set stop [expr {[cycle $last_cycle] + 2e-9}]
set log [spice::run [file join $folder closed] loop \
    [loop_deck loop $reference_delay $stop $fine $gears \
        [expr {[cycle $inject_at] - $period / 2}] [expr {[cycle 0] - $period / 2}] \
        [concat $vectors i(Vsupply_bias) i(Vsupply_dco) i(Vsupply_div) i(Vsupply_sel) \
                i(Vsupply_dtc) i(Vsupply_bbpd) i(Vsupply_buf)]]]
set values [spice::values $log]
spice::figure loop_steps [spice::value $values tran_steps] %.0f
spice::figure loop_minutes [expr {([clock milliseconds] - $closing) / 60000.0}] %.1f
spice::figure run_minutes [expr {([clock milliseconds] - $started) / 60000.0}] %.1f

# ------------------------------------------------------------------ figures
set wave  [measure::wave [file join $folder closed loop.txt]]
set times [dict get $wave time]
set window_start [cycle [expr {$last_cycle - $hold}]]
set window_stop  [cycle $last_cycle]
measure::covers $times $window_start $window_stop

# lock: detector phase error and fine code over the held cycles
set edges  [rises $wave v(xtop.edged)]
set clocks [rises $wave v(xtop.refd)]
set worst 0.0
set errors {}
foreach clock $clocks {
    if {$clock < $window_start || $clock >= $window_stop} continue
    set error [expr {[nearest $edges $clock] - $clock}]
    lappend errors $error
    if {abs($error) > abs($worst)} { set worst $error }
}
if {[llength $errors] < $hold - 1} { error "only [llength $errors] detector decisions in the held cycles" }
set codes {}
foreach time $times code [dict get $wave v(code)] {
    if {$time >= $window_start && $time < $window_stop} { lappend codes [expr {round($code)}] }
}
set codes [lsort -integer $codes]
set code_low  [lindex $codes 0]
set code_high [lindex $codes end]
set centre [expr {round(($code_low + $code_high) / 2.0)}]
set locked [expr {abs($worst) <= 20e-12 && $code_high - $centre <= 2 && $centre - $code_low <= 2}]
spice::figure locked $locked %d
spice::figure phase_error_max_ps [expr {$worst * 1e12}] %.1f
spice::figure fine_code_low $code_low %d
spice::figure fine_code_high $code_high %d

# untrimmed offset of the injected edges
set references [rises $wave v(ref)]
set ck_edges [rises $wave v(xtop.ck)]
set injected {}
foreach reference $references {
    if {$reference < $window_start || $reference >= $window_stop} continue
    set index [lsearch -sorted -real -bisect $ck_edges $reference]
    lappend injected [expr {$index + 1}]
}
set offset [measure::offset $ck_edges $injected [expr {$ratio / 2}]]
spice::figure offset_untrimmed_ps [expr {$offset * 1e12}] %.1f

# spur from the serializer's clock
set out_edges [rises $wave v(clkout)]
set start_index [lsearch -sorted -real -bisect $out_edges [lindex $references [lsearch -sorted -real -bisect $references $window_start]]]
set out_window [lrange $out_edges [expr {$start_index + 1}] [expr {$start_index + 1 + $hold * $ratio}]]
spice::figure spur_dbc [measure::spur $out_window $ratio] %.1f

# supply power over whole reference cycles
set total 0.0
foreach block {bias dco div sel dtc bbpd buf} {
    set power [measure::mean_power $times [dict get $wave i(vsupply_$block)] $vdd $window_start $window_stop]
    spice::figure power_${block}_mw [expr {$power * 1e3}] %.3f
    set total [expr {$total + $power}]
}
spice::figure power_mw [expr {$total * 1e3}] %.3f
