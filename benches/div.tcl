# ==============================================================================
# div.tcl -- divider edge counts over every band of the ring
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

set vdd    [spice::vdd]
set folder [spice::dir]

# ------------------------------------------------------------------ conditions
set bands            32
set fine             1023
set ratios           {8 16}
set probe_time       30e-9
set probe_step       10e-12
set periods_counted  2
set steps_per_cycle  25

# Loads of the blocks outside this bench, from their input devices.  Both
# dividers hang on CK, so the second one stands in for the select latch.
set load_buffer      3f
set load_select_mark 7f
set load_select_f    3f
set load_admit       5f
set load_detector    2.5f
set load_ckdiv       10f
set load_divider     2.7f

# ------------------------------------------------------------------ decks
proc bits {value width} {
    set nodes {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend nodes [expr {($value >> $bit) & 1 ? "vdd" : "0"}]
    }
    return $nodes
}

# REF and SEL low and SELB high keep the ring free-running.  The DCO's CKDIV
# comes from the divider at the last ratio.  The probe runs leave the
# dividers out and load CK with their input capacitance instead.
proc netlist {band dividers} {
    global vdd fine ratios load_buffer load_select_mark load_select_f load_admit
    global load_detector load_ckdiv load_divider
    set last [lindex $ratios end]
    set text "* divider bench: band $band, fine code $fine\n"
    append text [spice::includes]
    append text "\nVrail       vdd      0  $vdd\n"
    append text "Xbias       vdd IB vdd 0 crisp_bias\n"
    append text "Xdco        0 0 vdd [join [bits $band 5]] [join [spice::fine_nodes $fine]] IB CKDIV$last"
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
    append text "Cbuffer     CK       0  $load_buffer\n"
    append text "Cselect     F        0  $load_select_f\n"
    append text "Cadmit      ADMIT    0  $load_admit\n"
    append text "Cdetector   EDGE     0  $load_detector\n"
    append text "\n.ic v(CK)=0\n"
    append text ".options method=trap\n"
    return $text
}

proc deck {band dividers name step stop vectors} {
    set text [netlist $band $dividers]
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "save [join $vectors]\n"
    append text [format "tran %.3e %.6e 0 %.3e\n" [expr {$step / 5}] $stop $step]
    append text "wrdata $name.txt [join $vectors]\n"
    append text ".endc\n.end\n"
    return $text
}

proc rises {wave vector} {
    global vdd
    return [measure::crossings [dict get $wave time] [dict get $wave $vector] [expr {$vdd / 2}] rise]
}

# ------------------------------------------------------------------ band periods
# A short run of each band sets the length and time step of its counting run.
set decks {}
for {set band 0} {$band < $bands} {incr band} {
    lappend decks [list [file join $folder probe] probe$band \
        [deck $band 0 probe$band $probe_step $probe_time {v(CK)}]]
}
spice::batch $decks

# The ring frequency of each band is taken from its probe run, over the
# second half of the run.
set periods {}
for {set band 0} {$band < $bands} {incr band} {
    set wave [measure::wave [file join $folder probe probe$band.txt]]
    measure::covers [dict get $wave time] 0 $probe_time
    set edges [rises $wave v(ck)]
    set late {}
    foreach edge $edges {
        if {$edge >= $probe_time / 2} { lappend late $edge }
    }
    if {[llength $late] < 3} { error "band $band gave [llength $late] CK edges in the second half of its probe run" }
    lappend periods [expr {([lindex $late end] - [lindex $late 0]) / ([llength $late] - 1)}]
}

# ------------------------------------------------------------------ counting runs
# A run counts periods_counted CKDIV periods at the slowest ratio after up to
# one and a half for start-up.  It only counts edges, so it takes half the
# time steps a ring cycle of a frequency run.
set slowest [lindex $ratios end]
set decks {}
set vectors {v(CK)}
foreach ratio $ratios { lappend vectors v(CKDIV$ratio) }
set stops {}
for {set band 0} {$band < $bands} {incr band} {
    set period [lindex $periods $band]
    set stop [expr {($periods_counted + 1.5) * $slowest * $period}]
    lappend stops $stop
    lappend decks [list [file join $folder count] count$band \
        [deck $band 1 count$band [expr {$period / $steps_per_cycle}] $stop $vectors]]
}
spice::batch $decks

# ------------------------------------------------------------------ counts
# The first CKDIV edge ends the start-up count, and every later period must
# hold exactly N rising edges of CK.  A divider that gives too few CKDIV edges
# has each missing period counted as an error.
set miscounted 0
set fastest 0.0
set errors [dict create]
set checked [dict create]
foreach ratio $ratios {
    dict set errors $ratio 0
    dict set checked $ratio 0
}
for {set band 0} {$band < $bands} {incr band} {
    set wave [measure::wave [file join $folder count count$band.txt]]
    measure::covers [dict get $wave time] 0 [lindex $stops $band]
    set ck [rises $wave v(ck)]
    set exact 1
    foreach ratio $ratios {
        set marks [lrange [rises $wave v(ckdiv$ratio)] 1 end]
        set wanted [expr {$periods_counted * $slowest / $ratio}]
        if {[llength $marks] < $wanted + 1} {
            dict incr errors $ratio $wanted
            dict incr checked $ratio $wanted
            set exact 0
            continue
        }
        foreach count [measure::count_between $marks $ck] {
            dict incr checked $ratio
            if {$count != $ratio} {
                dict incr errors $ratio
                set exact 0
            }
        }
    }
    set frequency [expr {1.0 / [lindex $periods $band]}]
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
