# ==============================================================================
# coldstart.tcl -- cold start and relock on the MDLL model
# ==============================================================================

namespace eval coldstart {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable ratios           {8 16}
    variable reference_period 20e-9
    variable pclk_period      5e-9

    # Fifty steps a cycle at 800 MHz.  The bridges place an edge at the end
    # of the step that crosses, so the step is one for every ratio and sets
    # the detector's resolution.
    variable step             25e-12

    # reset, the ratio's bus write, then the status read held on the bus
    variable release          200e-9
    variable write_at         300e-9

    # The reference stops a microsecond after the first lock for two
    # microseconds, held high at N = 8 and low at N = 16.
    variable stop_after       1e-6
    variable stop_length      2e-6
    variable stop_high        {8 1 16 0}

    # Ratios between the two ends, whose cold starts end at the first lock
    variable between_ratios   {9 10 11 12 13 14 15}
    variable lock_limit       40e-6
    variable relock_limit     12e-6

    # bands run at fine code 512 for the band law, besides 0, 31 and the
    # bands of the two ratios
    variable probe_bands      {8 16 24 4 12 20 28}
    variable table_size       7

    variable sources {
        rtl/crisp_digital_cosim.sv rtl/crisp_digital.sv rtl/crisp_count.sv rtl/crisp_dlf.sv
        rtl/crisp_handshake.sv rtl/crisp_lock.sv rtl/crisp_refloss.sv rtl/crisp_refmon.sv
        rtl/crisp_regs.sv rtl/crisp_reset_sync.sv rtl/crisp_seq.sv rtl/crisp_sync.sv rtl/crisp_trim.sv
    }
}

# ------------------------------------------------------------------ builds
proc coldstart::logic {folder} {
    variable sources
    return [mdll::build [file join $folder logic] crisp_digital_cosim $sources]
}

# The compiled model stays in the run folder.
proc coldstart::ring_model {folder} {
    variable root
    file mkdir $folder
    set osdi [file join $folder crisp_ring.osdi]
    file delete -force $osdi
    set log [file join $folder openvaf.log]
    if {[catch {exec openvaf [file join $root model crisp_ring.va] -o $osdi >& $log}] || ![file exists $osdi]} {
        error "openvaf failed, see $log"
    }
    return $osdi
}

# ------------------------------------------------------------------ transistor frequencies
proc coldstart::rate {wave} {
    return [paths::frequency $wave]
}

proc coldstart::wave {folder name ratio} {
    return [measure::wave [file join $folder ${name}_$ratio.txt]]
}

# Band and fine code of N f_ref for each ratio, the ends of those bands, and
# the ring at fine code 512 in enough bands for the band law, all on the
# DCO with the loads of the analog top.  The DTCs stay in, although they
# stand still: without them these coarse runs put the band law 0.01% off,
# and the cold start at N = 8 then relocked 16% later (tt).  The bottom and
# top probes serve every ratio and run in a session of their own, whose
# first initial solution gives the nodesets of the session for the rest.
# From those, Newton finds each operating point in tens of iterations
# against hundreds in gmin stepping.  With kept set, that session stays
# open in the result and the kept ratio's code is not run here, because its
# free pass runs the same code on the same deck.
proc coldstart::transistor_ring {folder {kept {}}} {
    variable ratios
    variable reference_period
    variable probe_bands
    variable table_size
    file mkdir $folder
    set options [dict create ref "PWL(0 0 1 0)" sel "PWL(0 0 1 0)" selb "PWL(0 0 1 0)" \
        ckdiv "PWL(0 0 1 0)" band 0 fine 0 dtc 64 probes [file join $folder probes.spice]]
    jitter::probe_cells $folder
    set targets [lmap ratio $ratios {expr {$ratio / $reference_period}}]
    set first [lindex $ratios 0]

    # bottom and top probes
    set session [spice::open_session $folder probe [jitter::netlist "ring probes" $options]\n.end\n]
    lassign [jitter::round $session [list [paths::frequency_pass $first probe_bottom 0 512 250e6] \
        [paths::frequency_pass $first probe_top 31 512 1.1e9]]] waves solutions
    spice::close_session $session
    lassign [lmap wave $waves {coldstart::rate $wave}] bottom top
    if {[llength $solutions] == 0} { error "the probe session printed no initial solution" }
    dict set options nodesets [jitter::nodesets [lindex $solutions 0]]
    set session [spice::open_session $folder ring [jitter::netlist "ring" $options]\n.end\n]

    # codes and band ends
    set result [dict create codes [dict create] ends [dict create] centres [dict create 0 $bottom 31 $top]]
    set codes {}
    foreach ratio $ratios found [jitter::search $session $ratios $targets $bottom $top] {
        lassign $found band fine low high
        lappend codes [list $band $fine]
        dict set result codes $ratio [list $band $fine]
        dict set result ends $band [list $low $high]
    }

    # Fine code 512 in the ratios' bands and in probe bands up to the
    # table's size, and each ratio's own code.
    set wanted [lsort -integer -unique [lmap code $codes {lindex $code 0}]]
    foreach band $probe_bands {
        if {[llength [lsort -unique [concat 0 31 $wanted]]] >= $table_size} break
        if {$band ni $wanted} { lappend wanted $band }
    }
    set passes {}
    foreach band $wanted {
        set guess [expr {1.0 / (1.0 / $bottom + $band / 31.0 * (1.0 / $top - 1.0 / $bottom))}]
        lappend passes [jitter::frequency_pass $first centre$band $band 512 $guess]
    }
    foreach ratio $ratios code $codes target $targets {
        if {$ratio == $kept} continue
        lassign $code band fine
        lappend passes [jitter::frequency_pass $ratio code $band $fine $target]
    }
    foreach pass $passes wave [lindex [jitter::round $session $passes] 0] {
        lassign $pass name band
        if {[string match centre* $name]} {
            dict set result centres $band [coldstart::rate $wave]
        } else {
            dict set result measured [lindex [split $name _] end] [coldstart::rate $wave]
        }
    }
    if {$kept ne {}} {
        dict set result session $session
    } else {
        spice::close_session $session
    }
    return $result
}

# ------------------------------------------------------------------ model parameters
# The band law as seven {band period} points, padded by repeating the top
# one, and the fine span linear between the two ratios' bands.
proc coldstart::parameters {ring fit} {
    variable table_size
    set bands [lsort -integer [dict keys [dict get $ring centres]]]
    while {[llength $bands] < $table_size} { lappend bands [lindex $bands end] }
    set text ""
    foreach band [lrange $bands 0 [expr {$table_size - 1}]] letter {a b c d e f g} {
        append text [format " band_%s=%d period_%s=%.6e" $letter $band $letter [expr {1.0 / [dict get $ring centres $band]}]]
    }
    set spans {}
    dict for {band ends} [dict get $ring ends] {
        lassign $ends low high
        set ratio [expr {$high / $low}]
        lappend spans [list $band [expr {($ratio - 1) / (511.0 / 1024 + $ratio / 2)}]]
    }
    set spans [lsort -integer -index 0 $spans]
    lassign [lindex $spans 0] low_band low_span
    lassign [lindex $spans end] high_band high_span
    append text [format " span_band_low=%d span_band_high=%d span_low=%.6f span_high=%.6f fit=%.6f" \
        $low_band $high_band $low_span $high_span $fit]
    return [string trim $text]
}

# The model ring's deck head: the compiled model, the supply and the code
# lines held at one band and fine code.
proc coldstart::ring_head {title osdi parameters band fine} {
    set vdd [spice::vdd]
    set text "* $title, band $band fine $fine\n"
    append text ".control\npre_osdi $osdi\n.endc\n"
    append text ".model crisp_ring_fit crisp_ring $parameters\n"
    append text "Vrail vdd 0 $vdd\n"
    foreach node [concat [mdll::names B 5] [mdll::names FINE 10]] \
            level [concat [mdll::bits B $band 5] [mdll::bits FINE $fine 10]] {
        append text [format "V%-6s %-6s 0 %s\n" $node $node [expr {$level eq "vdd" ? $vdd : 0}]]
    }
    return $text
}

# A free-running model ring at one code, its frequency from 40 cycles.
proc coldstart::model_deck {osdi parameters band fine step} {
    set vdd [spice::vdd]
    set text [coldstart::ring_head "ring model" $osdi $parameters $band $fine]
    append text "Vref REF 0 0\nVsel SEL 0 0\nVselb SELB 0 $vdd\nVckdiv CKDIV 0 0\n"
    append text "Nring REF SEL SELB [join [mdll::names B 5]] [join [mdll::names FINE 10]] CKDIV CK CKN F EDGE ADMIT vdd 0 crisp_ring_fit\n"
    append text ".ic v(CK)=0\n.options method=trap\n"
    set slowest 2.0e8
    append text [format ".tran %.3e %.6e 0 %.3e\n" $step [expr {50 / $slowest}] $step]
    append text ".meas tran first when v(CK)=[expr {$vdd / 2}] rise=6\n"
    append text ".meas tran final when v(CK)=[expr {$vdd / 2}] rise=46\n"
    append text ".end\n"
    return $text
}

# Frequencies of the model at a list of {band fine} codes.
proc coldstart::model_rates {folder osdi parameters codes} {
    variable step
    set decks [lmap code $codes {
        lassign $code band fine
        list $folder model_${band}_$fine [coldstart::model_deck $osdi $parameters $band $fine $step]
    }]
    return [lmap log [spice::batch $decks] {
        set values [spice::values $log]
        expr {40.0 / ([spice::value $values final] - [spice::value $values first])}
    }]
}

# The stage scale from one run at the top ratio's band, fine code 512, where
# the band law holds a transistor point.  Every time constant of the free
# ring scales with it, so one step lands it.
proc coldstart::fit {folder osdi ring} {
    variable ratios
    set ratio [lindex $ratios end]
    set band [lindex [dict get $ring codes $ratio] 0]
    set fit 0.62
    set rate [lindex [coldstart::model_rates $folder $osdi [coldstart::parameters $ring $fit] [list [list $band 512]]] 0]
    return [expr {$fit * $rate / [dict get $ring centres $band]}]
}

# ------------------------------------------------------------------ EDGE and REF paths
# A parameter list with one name set to a value.
proc coldstart::set_parameter {parameters name value} {
    regsub -all "(^| )$name=\\S+" $parameters "" parameters
    return [string trim "$parameters [format %s=%.6e $name $value]"]
}

# The model ring alone at one code, with the reference, window and CKDIV
# lines as PWL sources, written out at a 1 ps step.
proc coldstart::paths_deck {name osdi parameters band fine lines stop} {
    set vdd [spice::vdd]
    set text [coldstart::ring_head "ring model, EDGE and REF paths" $osdi $parameters $band $fine]
    foreach node {REF SEL SELB CKDIV} {
        set points {0 0}
        if {$node eq "SELB"} { set points [list 0 $vdd] }
        foreach {time level} [dict get $lines $node] {
            lappend points [format %.6e $time] [lindex $points end] [format %.6e [expr {$time + 30e-12}]] \
                [expr {$level ? $vdd : 0}]
        }
        append text "V$node $node 0 PWL([join $points])\n"
    }
    append text "Nring REF SEL SELB [join [mdll::names B 5]] [join [mdll::names FINE 10]] CKDIV CK CKN F EDGE ADMIT vdd 0 crisp_ring_fit\n"
    append text ".ic v(CK)=0\n.options method=trap\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text [format "tran 1p %.6e 0 1p\n" $stop]
    append text "wrdata $name.txt v(ref) v(ck) v(f) v(edge) v(admit)\n.endc\n.end\n"
    return $text
}

# The model ring alone and free, with every line quiet: its ninth CK rise,
# and before it F's fall, F's rise and CK's fall, as {natural fall rise
# ck_fall}.
proc coldstart::model_free {folder name osdi parameters band fine stop} {
    set quiet [dict create REF {} SEL {} SELB {} CKDIV {}]
    spice::run $folder $name [coldstart::paths_deck $name $osdi $parameters $band $fine $quiet $stop]
    set wave [measure::wave [file join $folder $name.txt]]
    set rises [jitter::crossings $wave CK rise]
    if {[llength $rises] < 10} { error "the model ring gave [llength $rises] CK rises in 12 periods" }
    set natural [lindex $rises 8]
    set fall    [paths::last_before [jitter::crossings $wave F fall] $natural]
    set rise    [paths::last_before [jitter::crossings $wave F rise] $fall]
    set ck_fall [paths::last_before [jitter::crossings $wave CK fall] $fall]
    return [list $natural $fall $rise $ck_fall]
}

# The model's EDGE tap (F's fall to EDGE's rise) and REF-to-CK delay of an
# admitted edge, at the ninth CK rise of a free run.  The window opens
# between CK's fall and F's, CKDIV rises in F's high phase, and the
# reference rises ref_delay ahead of the natural edge.
proc coldstart::model_paths {folder osdi parameters band fine period} {
    set stop [expr {12 * $period}]
    lassign [coldstart::model_free $folder paths_free $osdi $parameters $band $fine $stop] natural fall rise ck_fall
    if {![regexp {(?:^| )ref_delay=(\S+)} $parameters -> ref_delay]} { set ref_delay 100e-12 }

    set lines [dict create REF [list [expr {$natural - $ref_delay - 15e-12}] 1] \
        SEL [list [expr {($ck_fall + $fall) / 2}] 1] SELB [list [expr {($ck_fall + $fall) / 2}] 0] \
        CKDIV [list [expr {($rise + $fall) / 2}] 1]]
    spice::run $folder paths_window [coldstart::paths_deck paths_window $osdi $parameters $band $fine $lines $stop]
    set wave [measure::wave [file join $folder paths_window.txt]]
    set reference [lindex [jitter::crossings $wave REF rise] 0]
    set ck [paths::first_after [jitter::crossings $wave CK rise] $reference]
    set fall [paths::last_before [jitter::crossings $wave F fall] [expr {$reference + 0.1 * $period}]]
    set edge [paths::first_after [jitter::crossings $wave EDGE rise] $fall]
    return [dict create tap [expr {$edge - $fall}] ref_delay [expr {$ck - $reference}]]
}

# EDGE and REF delays set to the transistor tap and REF-to-CK delay.  The
# tap is nearly edge_delay plus a fixed 28 ps, so it lands in one step; the
# REF path contends with REFB's fall, so it follows the secant.  Returns the
# parameters and the model's delays with them.
proc coldstart::fit_paths {folder osdi parameters band fine period tap ref_delay} {
    set edge [expr {max(1e-12, $tap - 28e-12)}]
    set ref $ref_delay
    set tries {}
    for {set pass 0} {$pass < 4} {incr pass} {
        set parameters [coldstart::set_parameter $parameters edge_delay $edge]
        set parameters [coldstart::set_parameter $parameters ref_delay $ref]
        set model [coldstart::model_paths $folder $osdi $parameters $band $fine $period]
        set tap_miss [expr {$tap - [dict get $model tap]}]
        set ref_miss [expr {$ref_delay - [dict get $model ref_delay]}]
        if {abs($tap_miss) < 0.5e-12 && abs($ref_miss) < 0.5e-12} break
        set edge [expr {max(1e-12, $edge + $tap_miss)}]
        lappend tries [list $ref [dict get $model ref_delay]]
        if {[llength $tries] == 1} {
            set ref [expr {$ref + $ref_miss}]
        } else {
            lassign [lindex $tries end-1] ref_a model_a
            lassign [lindex $tries end] ref_b model_b
            set ref [expr {$model_b == $model_a ? $ref_b + $ref_miss
                : $ref_b + ($ref_delay - $model_b) * ($ref_b - $ref_a) / ($model_b - $model_a)}]
        }
        set ref [expr {max(15e-12, $ref)}]
    }
    return [dict merge [dict create parameters $parameters] $model]
}

# REF to CK's rise in the transistor window pass, where the window admits
# the reference's edge.
proc coldstart::injected {window} {
    set reference [lindex [jitter::crossings $window REF rise] 0]
    if {$reference eq {}} { error "the reference never rose in the window pass" }
    return [expr {[paths::first_after [jitter::crossings $window CK rise] $reference] - $reference}]
}

# F's fall to ADMIT's rise in a window held open with no reference: the
# time-out after which the latch closes.  The fall is the one at the free
# ring's marked F fall, which the window leaves in place.
proc coldstart::timeout_delay {wave f_fall} {
    set fall [paths::first_after [jitter::crossings $wave F fall] [expr {$f_fall - 50e-12}]]
    set admit [paths::first_after [jitter::crossings $wave ADMIT rise] $fall]
    return [expr {$admit - $fall}]
}

# The model's time-out at one code: the window opens between CK's fall and
# F's at the ninth CK rise of a free run, and the reference stays low.
proc coldstart::model_timeout {folder osdi parameters band fine period} {
    set stop [expr {12 * $period}]
    lassign [coldstart::model_free $folder timeout_free $osdi $parameters $band $fine $stop] natural fall rise ck_fall
    set open    [expr {($ck_fall + $fall) / 2}]
    set lines [dict create REF {} SEL [list $open 1] SELB [list $open 0] CKDIV [list [expr {($rise + $fall) / 2}] 1]]
    spice::run $folder timeout_window [coldstart::paths_deck timeout_window $osdi $parameters $band $fine $lines $stop]
    return [coldstart::timeout_delay [measure::wave [file join $folder timeout_window.txt]] $fall]
}

# The model's timeout parameter set so that its time-out meets the
# transistor ring's.  The time-out is nearly linear in the parameter, so
# the secant lands it in two or three runs.  Returns the parameters and
# the model's time-out with them.
proc coldstart::fit_timeout {folder osdi parameters band fine period wanted} {
    set value 7.0
    set tries {}
    for {set pass 0} {$pass < 4} {incr pass} {
        set parameters [coldstart::set_parameter $parameters timeout $value]
        set model [coldstart::model_timeout $folder $osdi $parameters $band $fine $period]
        lappend tries [list $value $model]
        if {abs($model - $wanted) < 1e-12} break
        if {[llength $tries] == 1} {
            set value [expr {$value * $wanted / $model}]
        } else {
            lassign [lindex $tries end-1] value_a model_a
            lassign [lindex $tries end] value_b model_b
            if {$model_b == $model_a} { error "the timeout parameter does not move the model's time-out" }
            set value [expr {$value_b + ($wanted - $model_b) * ($value_b - $value_a) / ($model_b - $model_a)}]
        }
        if {$value < 0.5 || $value > 50} {
            error [format "a time-out of %.1f ps is out of the model's reach" [expr {$wanted * 1e12}]]
        }
    }
    return [dict create parameters $parameters timeout $model]
}

# ------------------------------------------------------------------ cold start deck
proc coldstart::pwl {name node changes} {
    set vdd [spice::vdd]
    set text "$name $node 0 PWL(0 0"
    set level 0
    foreach {time next} $changes {
        append text [format " %.6e %s %.6e %s" $time [expr {$level ? $vdd : 0}] [expr {$time + 10e-12}] [expr {$next ? $vdd : 0}]]
        set level $next
    }
    return "$text 1 [expr {$level ? $vdd : 0}])\n"
}

# Bus lines: the ratio written once after reset, then the status register
# held on the read data.
proc coldstart::bus {ratio} {
    variable write_at
    variable pclk_period
    set begin [expr {$write_at + 0.1e-9}]
    set enable [expr {$begin + $pclk_period}]
    set end [expr {$begin + 2 * $pclk_period}]
    set read [expr {$begin + 4 * $pclk_period}]
    set lines [dict create psel [list $begin 1 $end 0 $read 1] penable [list $enable 1 $end 0] \
        pwrite [list $begin 1 $end 0]]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set lines paddr$bit [expr {(0x10 >> $bit) & 1 ? [list $read 1] : {}}]
        dict set lines pwdata$bit [expr {($ratio >> $bit) & 1 ? [list $begin 1 $end 0] : {}}]
    }
    return $lines
}

# Digital DTC: a binary chain whose stage b adds 2^b LSB when its code bit
# is set.  Each stage's gates take 3 ps, which the base delay gives back.
# The digital reference switches where the analog one starts its ramp, and
# the transistor DTC's delay runs from mid-swing, so half the ramp is added.
proc coldstart::dtc {input output code_nodes delays {ramp 0}} {
    lassign $delays zero lsb
    set text ""
    set node $input
    for {set bit 0} {$bit < 7} {incr bit} {
        set delayed dtc_delayed$bit
        append text [format "Adtc_delay%d %s %s dtc_step%d\n" $bit $node $delayed $bit]
        append text [format ".model dtc_step%d d_buffer rise_delay=%.4e fall_delay=%.4e\n" $bit \
            [expr {$lsb * (1 << $bit)}] [expr {$lsb * (1 << $bit)}]]
        set select [lindex $code_nodes $bit]
        append text "Adtc_not$bit $select dtc_skip$bit cs_gate_inv\n"
        append text "Adtc_take$bit \[$select $delayed\] dtc_taken$bit cs_gate_and\n"
        append text "Adtc_pass$bit \[dtc_skip$bit $node\] dtc_passed$bit cs_gate_and\n"
        append text "Adtc_join$bit \[dtc_taken$bit dtc_passed$bit\] dtc_stage$bit cs_gate_or\n"
        set node dtc_stage$bit
    }
    set base [expr {max(1e-12, $zero + $ramp / 2 - 7 * 3e-12)}]
    append text "Adtc_base $node $output dtc_base\n"
    append text [format ".model dtc_base d_buffer rise_delay=%.4e fall_delay=%.4e\n" $base $base]
    return $text
}

# The model loop at one ratio: the Verilog-A ring, the divider, latch, DTCs
# and detector as XSPICE parts, the logic through d_cosim.  The reference is
# stopped once, after the first lock, and the run ends at the relock, at
# the sequencer's ERROR state or at its limit.
proc coldstart::deck {name ratio osdi library parameters delays {relock 1}} {
    variable stop_high
    variable reference_period
    variable pclk_period
    variable release
    variable stop_after
    variable stop_length
    variable lock_limit
    variable relock_limit
    variable step
    set vdd [spice::vdd]
    set half [expr {$vdd / 2}]
    set edge 10e-12

    set text "* model bench: cold start and relock at N = $ratio\n"
    append text ".control\npre_osdi $osdi\n.endc\n"
    append text ".model crisp_ring_fit crisp_ring $parameters\n"

    append text "\n* bridges and gates\n"
    append text ".model cs_adc adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p\n"
    append text ".model cs_dac dac_bridge out_low=0 out_high=$vdd t_rise=40p t_fall=40p\n"
    append text ".model cs_reference dac_bridge out_low=0 out_high=$vdd t_rise=100p t_fall=100p\n"
    append text ".model cs_gate_inv d_inverter rise_delay=1p fall_delay=1p\n"
    append text ".model cs_gate_and d_and rise_delay=1p fall_delay=1p\n"
    append text ".model cs_gate_or d_or rise_delay=1p fall_delay=1p\n"
    append text ".model cs_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p\n"
    append text ".model crisp_logic d_cosim simulation=\"$library\"\n"
    append text "Vrail vdd 0 $vdd\n"
    append text "Aconstant \[vdd 0\] \[one zero\] cs_adc\n"

    append text "\n* reference, host clock, reset and bus\n"
    append text [format "Vclock refclock 0 PULSE(0 %s 10n %.1e %.1e %.6e %.6e)\n" $vdd $edge $edge \
        [expr {$reference_period / 2 - $edge}] $reference_period]
    append text [format "Vpclk pclk 0 PULSE(0 %s 0 %.1e %.1e %.6e %.6e)\n" $vdd $edge $edge \
        [expr {$pclk_period / 2 - $edge}] $pclk_period]
    append text [coldstart::pwl Vreset reset [list $release 1]]
    append text [coldstart::pwl Vdeadline deadline [list [expr {$release + $lock_limit}] 1]]
    set bus [coldstart::bus $ratio]
    dict for {line changes} $bus { append text [coldstart::pwl V$line ${line}_a $changes] }
    set analog [concat refclock pclk reset deadline [lmap line [dict keys $bus] {string cat $line _a}]]
    set digital [concat ref_free pclk_d reset_d deadline_d [dict keys $bus]]
    append text "Ainputs \[[join $analog]\] \[[join $digital]\] cs_adc\n"

    # A microsecond after the first lock the stop is taken on the edge
    # that leaves the reference at its held level, and released on the same
    # edge two microseconds later.
    append text "Alocked_after_reset \[locked reset_d\] lock_seen cs_gate_and\n"
    append text "Aseen lock_seen zero one NULL NULL seen seen_bar cs_latch\n"
    append text ".model cs_latch d_srlatch sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p\n"
    append text "Aseen_start seen seen_start cs_wait\n"
    append text "Aseen_end seen seen_end cs_wait_long\n"
    append text [format ".model cs_wait d_buffer rise_delay=%.4e fall_delay=%.4e\n" $stop_after $stop_after]
    append text [format ".model cs_wait_long d_buffer rise_delay=%.4e fall_delay=%.4e\n" \
        [expr {$stop_after + $stop_length}] [expr {$stop_after + $stop_length}]]
    append text "Aseen_end_bar seen_end seen_end_bar cs_gate_inv\n"
    append text "Astop_window \[seen_start seen_end_bar\] stop_window cs_gate_and\n"
    if {[dict exists $stop_high $ratio] && [dict get $stop_high $ratio]} {
        append text "Astop stop_window ref_free NULL NULL stopped stopped_bar cs_flop\n"
        append text "Aref \[ref_free stopped\] REF_d cs_gate_or\n"
    } else {
        append text "Aref_fall ref_free ref_fall cs_gate_inv\n"
        append text "Astop stop_window ref_fall NULL NULL stopped stopped_bar cs_flop\n"
        append text "Aref \[ref_free stopped_bar\] REF_d cs_gate_and\n"
    }
    # The status word stands still with the reference, so the relock is
    # the lock flag's rise after it has fallen with the reference back.
    append text "Aunlocked locked unlocked cs_gate_inv\n"
    append text "Adropping \[seen_end unlocked\] dropping cs_gate_and\n"
    append text "Adropped dropping zero one NULL NULL dropped dropped_bar cs_latch\n"
    append text "Arelocked \[dropped locked\] relocked cs_gate_and\n"

    # A run with no lock by the lock limit stops there, because the row
    # fails without a lock figure whatever the rest of the run does.
    append text "Agive_up \[deadline_d seen_bar\] give_up cs_gate_and\n"
    append text "Aref_out \[REF_d\] \[REF\] cs_reference\n"

    append text "\n* logic\n"
    set inputs [concat [lreverse [lmap bit {0 1 2 3 4} {string cat pwdata $bit}]] \
        [lreverse [lmap bit {0 1 2 3 4} {string cat paddr $bit}]] pwrite penable psel bb reset_d pclk_d ckdiv_d REF_d]
    set outputs [concat locked status2 status1 status0 inj_en [lmap bit {6 5 4 3 2 1 0} {string cat code $bit}] \
        [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat fine_d $bit}] [lmap bit {4 3 2 1 0} {string cat band_d $bit}]]
    append text "Alogic \[[join $inputs]\] \[[join $outputs]\] crisp_logic\n"
    set codes [concat [lmap bit {0 1 2 3 4} {string cat band_d $bit}] [lmap bit {0 1 2 3 4 5 6 7 8 9} {string cat fine_d $bit}]]
    append text "Acodes \[[join $codes]\] \[[join [concat [mdll::names B 5] [mdll::names FINE 10]]]\] cs_dac\n"
    append text "Aflags \[locked relocked stopped give_up status0 status1 status2\] \[locked_a relocked_a stopped_a give_up_a state0 state1 state2\] cs_dac\n"
    append text "Bstate state 0 V = (v(state0) + 2*v(state1) + 4*v(state2))/$vdd\n"
    # Nothing reads the trim code's bridge, but its ramps place time points.
    # Without it and three of the flag bridges the steps change, and the
    # lock at N = 16 moved by 1% (tt).
    append text "Atrim \[[join [lmap bit {0 1 2 3 4 5 6} {string cat code $bit}]]\] \[[join [lmap bit {0 1 2 3 4 5 6} {string cat trim $bit}]]\] cs_dac\n"

    append text "\n* ring and mux\n"
    append text "Nring REF SEL SELB [join [mdll::names B 5]] [join [mdll::names FINE 10]] CKDIV CK CKN F EDGE ADMIT vdd 0 crisp_ring_fit\n"
    append text "Aring \[CK F EDGE ADMIT\] \[ck_d f_d edge_d admit_d\] cs_adc\n"

    # Counter: clocked on CK's fall, INJ_EN taken at every fall and MARK
    # let through while it is set.  RESTART is not modelled.
    append text "\n* divider\n"
    append text "Ack_bar ck_d ck_bar cs_gate_inv\n"
    append text "Adivide ck_bar ckdiv_d cs_divide\n"
    append text "Amark_raw ck_bar mark_raw cs_mark\n"
    append text "Aarm inj_en ck_bar NULL NULL armed armed_bar cs_flop\n"
    append text "Amark \[mark_raw armed\] mark cs_mark_gate\n"
    set ckdiv_delay [expr {max(1e-12, [dict get $delays ckdiv] - 2e-12)}]
    set mark_delay [expr {max(1e-12, [dict get $delays mark] - 3e-12)}]
    append text [format ".model cs_divide d_fdiv div_factor=%d high_cycles=%d i_count=0 rise_delay=%.4e fall_delay=%.4e\n" \
        $ratio [expr {$ratio / 2}] $ckdiv_delay $ckdiv_delay]
    append text ".model cs_mark d_fdiv div_factor=$ratio high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p\n"
    append text [format ".model cs_mark_gate d_and rise_delay=%.4e fall_delay=%.4e\n" $mark_delay $mark_delay]
    append text "Ackdiv \[ckdiv_d\] \[CKDIV\] cs_dac\n"

    # Latch: set on MARK's rise, reset once F is low and CK has risen or
    # ADMIT is high again, which the ring raises at its time-out, as
    # crisp_sel does.
    append text "\n* select latch\n"
    append text "Amark_late mark mark_late cs_set_pulse\n"
    append text "Amark_late_bar mark_late mark_late_bar cs_gate_inv\n"
    append text "Aset \[mark mark_late_bar\] sel_set cs_gate_and\n"
    append text "Af_bar f_d f_bar cs_gate_inv\n"
    append text "Ack_or \[ck_d admit_d\] closing cs_gate_or\n"
    append text "Areset \[f_bar closing\] sel_reset cs_gate_and\n"
    append text "Aselect sel_set sel_reset one NULL NULL sel_d selb_d cs_select\n"
    append text [format ".model cs_set_pulse d_buffer rise_delay=60p fall_delay=60p\n"]
    append text [format ".model cs_select d_srlatch sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=%.4e fall_delay=%.4e\n" \
        [expr {max(1e-12, [dict get $delays select] - 3e-12)}] [expr {max(1e-12, [dict get $delays close] - 4e-12)}]]
    append text "Aselect_out \[sel_d selb_d\] \[SEL SELB\] cs_select_dac\n"
    append text ".model cs_select_dac dac_bridge out_low=0 out_high=$vdd t_rise=30p t_fall=30p\n"

    append text "\n* DTC, its matched copy at the reset code, and the detector\n"
    append text [coldstart::dtc REF_d refd [lmap bit {0 1 2 3 4 5 6} {string cat code $bit}] [dict get $delays dtc] 100e-12]
    lassign [dict get $delays dtc] zero lsb
    set matched [expr {$zero + 64 * $lsb}]
    append text "Amatch edge_d edged cs_matched\n"
    append text [format ".model cs_matched d_buffer rise_delay=%.4e fall_delay=%.4e\n" $matched $matched]
    append text "Adetector edged refd NULL NULL bb bb_bar cs_detector\n"
    append text [format ".model cs_detector d_dff clk_delay=%.4e set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p\n" \
        [dict get $delays detector]]

    append text "\n.ic v(CK)=0\n.options method=trap\n"
    set stop [expr {$release + $lock_limit + $stop_after + $stop_length + $relock_limit}]
    append text ".control\nsave v(locked_a) v(relocked_a) v(stopped_a) v(give_up_a) v(state)\n"
    append text "stop when v(relocked_a) > $half\n"
    if {!$relock} { append text "stop when v(locked_a) > $half\n" }
    append text "stop when v(state) > 6.5\n"
    append text "stop when v(give_up_a) > $half\n"
    append text [format "tran %.3e %.6e 0 %.3e\n" $step $stop $step]
    append text "let tran_steps = length(time)\nprint tran_steps\n"
    append text "eprint [join [coldstart::event_nodes]]\n"
    set after [format %.4e [expr {$release + 10e-9}]]
    append text "meas tran lock_at when v(locked_a)=$half rise=1 td=$after\n"
    append text "meas tran stop_at when v(stopped_a)=$half rise=1 td=$after\n"
    append text "meas tran back_at when v(stopped_a)=$half fall=1 td=$after\n"
    append text "meas tran relock_at when v(relocked_a)=$half rise=1 td=$after\n"
    foreach state {1 2 3 4 5 7} {
        append text "meas tran state${state}_at when v(state)=[expr {$state - 0.5}] rise=1 td=$after\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------ runs
# A run stopped at its relock reports the pause, and a measurement that found
# no crossing reports an error line.  Neither is taken as a failure, because
# the figures are read from the log and a missing one is reported there.
proc coldstart::batch {decks} {
    return [spice::batch $decks {{^Error: measure} {doAnalyses: pause requested}}]
}

# ------------------------------------------------------------------ results
# The codes at the end are read from the logic's outputs as digital events.
# Behavioural sources that summed them cost a tenth of the run.
proc coldstart::event_nodes {} {
    return [concat [mdll::names code 7] [mdll::names fine_d 10] [mdll::names band_d 5]]
}

# The table that eprint writes: a dict of node histories, each a list of
# {time level} with a level of 0, 1 or U.  Rows at one time keep the last.
proc coldstart::events {log} {
    set lines [split $log \n]
    set start [lsearch -exact [lmap line $lines {string trim $line}] "Time or Step"]
    if {$start < 0} { error "the run printed no event table" }
    set nodes {}
    set index [expr {$start + 1}]
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] ne ""} {
        lappend nodes [string trim [lindex $lines $index]]
        incr index
    }
    if {$nodes ne [coldstart::event_nodes]} { error "the event table holds \"$nodes\"" }
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] eq ""} { incr index }

    set histories [dict create]
    foreach node $nodes { dict set histories $node {} }
    set rows 0
    for {} {$index < [llength $lines]} {incr index} {
        set fields [lindex $lines $index]
        if {[llength $fields] == 0} break
        if {[llength $fields] != [llength $nodes] + 1 || ![string is double -strict [lindex $fields 0]]} {
            error "garbled event row \"[lindex $lines $index]\""
        }
        set time [lindex $fields 0]
        foreach node $nodes field [lrange $fields 1 end] {
            set level [string index $field 0]
            if {$level ni {0 1}} { set level U }
            set history [dict get $histories $node]
            if {[llength $history] > 0 && [lindex $history end 0] == $time} {
                set history [lreplace $history end end]
            }
            if {[llength $history] == 0 || [lindex $history end 1] ne $level} {
                lappend history [list $time $level]
            }
            dict set histories $node $history
        }
        incr rows
    }
    if {$rows == 0} { error "the event table has no rows" }
    return $histories
}

# Value of bit histories, least significant first, at their last event, or
# {} while a bit is unknown.
proc coldstart::final {histories nodes} {
    set value 0
    set bit 0
    foreach node $nodes {
        set level [lindex [dict get $histories $node] end 1]
        if {$level ni {0 1}} { return {} }
        incr value [expr {$level << $bit}]
        incr bit
    }
    return $value
}

# The run's measurements with the codes at its end.  A code left unknown is
# left out, as a failed measurement is.
proc coldstart::results {log} {
    set result [spice::values $log]
    set histories [coldstart::events $log]
    foreach {name nodes} [list trim [mdll::names code 7] fine [mdll::names fine_d 10] band [mdll::names band_d 5]] {
        set value [coldstart::final $histories $nodes]
        if {$value ne {}} { dict set result ${name}_end $value }
    }
    return $result
}

# ------------------------------------------------------------------ block delays
# Transistor runs of the blocks that the model takes as XSPICE parts.  The
# divider counts CK at N f_ref.  The DTC runs at codes 0, 64 and 127, the
# detector on the code-64 copy with its data high at the second reference
# edge, and the latch is set by MARK and reset by CK's rise with F low.
proc coldstart::divider_deck {ratio} {
    variable reference_period
    set vdd [spice::vdd]
    set rate [expr {$ratio / $reference_period}]
    set half [expr {0.5 / $rate - 60e-12}]
    set text "* model bench: divider delays at N = $ratio\n"
    append text [spice::includes]
    append text "Vrail vdd 0 $vdd\n"
    append text [format "Vck ck 0 PULSE(0 %s 1n 60p 60p %.6e %.6e)\n" $vdd $half [expr {1.0 / $rate}]]
    append text "Xdiv ck [join [mdll::bits N $ratio 5]] vdd 0 mark ckdiv vdd 0 crisp_div\n"
    append text "* wire and latch input on MARK, EDGE tap, logic and wire on CKDIV\n"
    append text "Cmark mark 0 9f\nCckdiv ckdiv 0 14f\n"
    append text ".options method=trap\n.control\nset wr_singlescale\nset wr_vecnames\n"
    # Two MARK and CKDIV rises and one CKDIV fall are read, the last 1.73
    # reference periods in, and the run stops before the next CKDIV fall.
    append text [format "tran 2p %.6e 0 10p\n" [expr {1e-9 + 1.8 * $ratio / $rate}]]
    append text "wrdata divider.txt v(ck) v(mark) v(ckdiv)\n.endc\n.end\n"
    return $text
}

proc coldstart::cells_deck {} {
    set vdd [spice::vdd]
    set half [expr {$vdd / 2}]
    set text "* model bench: DTC, detector and latch delays\n"
    append text [spice::includes]
    append text "Vrail vdd 0 $vdd\n"
    append text "Vreference refsource 0 PULSE(0 $vdd 1n 100p 100p 2.4n 5n)\n"
    append text "Rsource refsource REF 50\n"
    foreach code {0 64 127} {
        append text "Xdtc$code REF [join [mdll::bits D $code 7]] refd$code vdd 0 crisp_dtc\n"
        append text "Crefd$code refd$code 0 3f\n"
    }
    append text "Vedge edge 0 PWL(0 0 3.5n 0 3.6n $vdd)\n"
    append text "Xbbpd refd64 edge bb vdd 0 crisp_bbpd\nCbb bb 0 4f\n"
    # F low and CK high clear the latch first, whatever the operating point
    append text "Vmark mark 0 PWL(0 0 1n 0 1.05n $vdd 2n $vdd 2.05n 0)\n"
    append text "Vf f 0 PWL(0 0 0.6n 0 0.65n $vdd 2.5n $vdd 2.55n 0)\n"
    append text "Vck ck 0 PWL(0 $vdd 0.6n $vdd 0.65n 0 3n 0 3.05n $vdd)\n"
    append text "Vadmit admit 0 0\n"
    append text "Xsel mark ck f admit sel selb vdd 0 crisp_sel\nCsel sel 0 6f\nCselb selb 0 6f\n"
    append text ".options method=trap\n.tran 2p 8n 0 10p\n"
    foreach code {0 64 127} {
        append text "meas tran dtc$code trig v(REF) val=$half rise=1 targ v(refd$code) val=$half rise=1\n"
    }
    append text "meas tran detector trig v(refd64) val=$half rise=2 targ v(bb) val=$half rise=1\n"
    append text "meas tran select trig v(mark) val=$half rise=1 targ v(sel) val=$half rise=1 td=0.9n\n"
    append text "meas tran close trig v(ck) val=$half rise=1 targ v(sel) val=$half fall=1 td=2.9n\n"
    append text ".end\n"
    regsub -all {\nmeas } $text "\n.meas " text
    return $text
}

proc coldstart::delays {folder ratio} {
    set vdd [spice::vdd]
    set logs [spice::batch [list [list $folder divider [coldstart::divider_deck $ratio]] \
        [list $folder cells [coldstart::cells_deck]]]]
    set values [spice::values [lindex $logs 1]]
    set result [dict create]
    foreach name {dtc0 dtc64 dtc127 detector select close} {
        dict set result $name [spice::value $values $name]
    }

    set wave [measure::wave [file join $folder divider.txt]]
    set times [dict get $wave time]
    set falls [measure::crossings $times [dict get $wave v(ck)] [expr {$vdd / 2}] fall]
    foreach {name node direction} {mark v(mark) rise ckdiv_rise v(ckdiv) rise ckdiv_fall v(ckdiv) fall} {
        set delays {}
        foreach edge [measure::crossings $times [dict get $wave $node] [expr {$vdd / 2}] $direction] {
            set index [lsearch -sorted -real -bisect $falls $edge]
            if {$index >= 0} { lappend delays [expr {$edge - [lindex $falls $index]}] }
        }
        if {[llength $delays] == 0} { error "the divider gave no $direction on $node" }
        dict set result $name [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    }
    dict set result ckdiv [expr {([dict get $result ckdiv_rise] + [dict get $result ckdiv_fall]) / 2}]
    set lsb [expr {([dict get $result dtc127] - [dict get $result dtc0]) / 127.0}]
    dict set result dtc [list [dict get $result dtc0] $lsb]
    return $result
}

# EDGE's delay from F's fall in the transistor window pass.
proc coldstart::tap {window} {
    set edges [jitter::crossings $window EDGE rise]
    if {[llength $edges] == 0} { error "EDGE never rose in the window pass" }
    set edge [lindex $edges 0]
    set fall [paths::last_before [jitter::crossings $window F fall] $edge]
    return [expr {$edge - $fall}]
}
