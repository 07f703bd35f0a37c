# ==============================================================================
# div.tcl -- divider counts at the top of every band, size and cost
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

set started [clock milliseconds]
set vdd     [spice::vdd]
set folder  [spice::dir]

# ------------------------------------------------------------------ conditions
set bands            32
set fine             1023
set ratios           {8 16}
set probe_bands      {0 31}
set probe_time       30e-9
set probe_step       10e-12
set periods_counted  1
set steps_per_cycle  16
set step_limit       80e-12
set length_margin    1.15

# The reference run for the cost figure: the DCO at band 27, fine code 512
# (near 800 MHz), one divider at N = 16 with INJ_EN high, 40 ns at a 10 ps
# step.  It is the same deck for any divider, so its CPU time per simulated
# ns compares divider cells.
set cost_band        27
set cost_fine        512
set cost_ratio       16
set cost_time        40e-9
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
proc netlist {band code ratios dividers} {
    global vdd load_buffer load_select_mark load_select_f load_admit
    global load_detector load_ckdiv load_divider
    set last [lindex $ratios end]
    set text "* divider bench: band $band, fine code $code\n"
    append text [spice::includes]
    append text "\nVrail       vdd      0  $vdd\n"
    append text "Xbias       vdd IB vdd 0 crisp_bias\n"
    append text "Xdco        0 0 vdd [join [bits $band 5]] [join [spice::fine_nodes $code]] IB CKDIV$last"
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
    append text ".options method=trap\n"
    return $text
}

proc deck {band code ratios dividers name step stop vectors} {
    set text [netlist $band $code $ratios $dividers]
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "save [join $vectors]\n"
    append text [format "tran %.3e %.6e 0 %.3e\n" [expr {$step / 5}] $stop $step]
    append text "rusage time\n"
    append text "wrdata $name.txt [join $vectors]\n"
    append text ".endc\n.end\n"
    return $text
}

proc rises {wave vector} {
    global vdd
    return [measure::crossings [dict get $wave time] [dict get $wave $vector] [expr {$vdd / 2}] rise]
}

# CPU seconds of the analysis, as ngspice reports them.
proc analysis_seconds {log} {
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]
        || ![string is double -strict $seconds] || $seconds <= 0} {
        error "the run reports no analysis time"
    }
    return $seconds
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

# ------------------------------------------------------------------ probes and cost
# The slowest and fastest bands set the time step and length of the counting
# runs, with periods spread evenly over the band code in between.  The cost
# run goes in the same batch.
set decks {}
foreach band $probe_bands {
    lappend decks [list [file join $folder probe] probe$band \
        [deck $band $fine $ratios 0 probe$band $probe_step $probe_time {v(CK)}]]
}
lappend decks [list [file join $folder cost] cost \
    [deck $cost_band $cost_fine $cost_ratio 1 cost $cost_step $cost_time {v(CK) v(CKDIV16)}]]
set logs [spice::batch $decks]

set probed [dict create]
foreach band $probe_bands {
    set wave [measure::wave [file join $folder probe probe$band.txt]]
    measure::covers [dict get $wave time] 0 $probe_time
    dict set probed $band [late_period $wave $probe_time "band $band"]
}

set wave [measure::wave [file join $folder cost cost.txt]]
measure::covers [dict get $wave time] 0 $cost_time
if {[llength [rises $wave v(ckdiv16)]] < 2} { error "the cost run's divider gave no count" }
set cost [expr {[analysis_seconds [lindex $logs end]] / ($cost_time * 1e9)}]

# ------------------------------------------------------------------ counting runs
# The first CKDIV edge comes within one count and ends the start-up count.  A
# run then counts periods_counted periods at the slowest ratio, and as many
# more at the others as fit in the same time.  It only counts edges, so it
# takes fewer time steps a ring cycle than a frequency run, but never a step
# longer than step_limit: the divider's own edges take tens of ps, and longer
# steps in the slow bands misplace them and drop counts that finer steps keep.
# A run that ends short is repeated once at twice the length.
set slowest [lindex $ratios end]
set vectors {v(CK)}
foreach ratio $ratios { lappend vectors v(CKDIV$ratio) v(MARK$ratio) }

proc estimate {band} {
    global probed probe_bands
    lassign $probe_bands low high
    set share [expr {double($band - $low) / ($high - $low)}]
    return [expr {[dict get $probed $low] + $share * ([dict get $probed $high] - [dict get $probed $low])}]
}

proc count_decks {pending scale} {
    global folder fine ratios slowest periods_counted steps_per_cycle step_limit length_margin vectors
    set decks {}
    set stops [dict create]
    foreach band $pending {
        set period [estimate $band]
        set stop [format %.6e [expr {$scale * $length_margin * ($periods_counted + 2) * $slowest * $period}]]
        dict set stops $band $stop
        lappend decks [list [file join $folder count] count$band \
            [deck $band $fine $ratios 1 count$band [expr {min($period / $steps_per_cycle, $step_limit)}] $stop $vectors]]
    }
    spice::batch $decks
    return $stops
}

# Counts of CK rises between successive rises of one output after its first,
# which ends the start-up count, or {} when the run holds too few of them.
proc output_counts {wave ck vector wanted} {
    set marks [lrange [rises $wave $vector] 1 end]
    if {[llength $marks] < $wanted + 1} { return {} }
    return [measure::count_between [lrange $marks 0 $wanted] $ck]
}

set results [dict create]
set pending {}
for {set band 0} {$band < $bands} {incr band} { lappend pending $band }
foreach scale {1 2} {
    set stops [count_decks $pending $scale]
    set again {}
    foreach band $pending {
        set wave [measure::wave [file join $folder count count$band.txt]]
        measure::covers [dict get $wave time] 0 [dict get $stops $band]
        set ck [rises $wave v(ck)]
        set counts [dict create]
        foreach ratio $ratios {
            set wanted [expr {$periods_counted * $slowest / $ratio}]
            foreach output {ckdiv mark} {
                dict set counts $ratio $output [output_counts $wave $ck v($output$ratio) $wanted]
            }
        }
        set short 0
        dict for {ratio pair} $counts {
            dict for {output list} $pair { if {$list eq {}} { set short 1 } }
        }
        if {$short && $scale == 1} {
            lappend again $band
            continue
        }
        dict set results $band [list [expr {1.0 / [late_period $wave [dict get $stops $band] "band $band"]}] $counts]
    }
    set pending $again
    if {[llength $pending] == 0} break
}

# ------------------------------------------------------------------ counts
# Every counted period of CKDIV and of MARK must hold exactly N rising edges
# of CK.  A run that still ends short counts each missing period as an error.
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
spice::figure run_minutes [expr {([clock milliseconds] - $started) / 60000.0}] %.2f
