# ==============================================================================
# detector.tcl -- detector sign over half a reference period
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib mdll.tcl]

set vdd     [spice::vdd]
set started [clock milliseconds]
set folder  [spice::dir]
set ratio   $mdll::ratio
set period  $mdll::reference_period
set target  [expr {$ratio / $period}]

# ------------------------------------------------------------------ ring at N x f_ref
lassign [mdll::search [file join $folder search] $target] band fine

# ------------------------------------------------------------------ reference phases
# The reference moves in steps of seven ring periods plus a little, so the
# marked edge lands both sides of REFD by up to about seven ring periods.
set ring_period [expr {1.0 / $target}]
set decks {}
set offsets {}
for {set step -7} {$step <= 7} {incr step} {
    set offset [expr {$step * $ring_period + 0.37 * $ring_period}]
    set delay  [expr {30e-9 + $offset}]
    lappend offsets $offset
    set text "* detector sign, reference moved [format %.0f [expr {$offset * 1e12}]] ps\n"
    append text [mdll::core [dict create band $band fine $fine dtc 64 inj_en 0 reference [mdll::pulse $delay]]]
    append text "\n.options method=trap\n.control\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "save v(xtop.refd) v(xtop.edged) v(BB)\n"
    append text "tran 2p 130n 0 20p\n"
    append text "wrdata phase[expr {$step + 7}].txt v(xtop.refd) v(xtop.edged) v(BB)\n"
    append text ".endc\n.end\n"
    lappend decks [list [file join $folder phases] phase[expr {$step + 7}] $text]
}
spice::batch $decks

# ------------------------------------------------------------------ decisions
# BB is read 5 ns after each REFD edge; decisions inside the aperture count
# neither way.
set errors 0
set decisions 0
set widest 0.0
for {set index 0} {$index < 15} {incr index} {
    set wave  [measure::wave [file join $folder phases phase$index.txt]]
    set times [dict get $wave time]
    set clocks [measure::crossings $times [dict get $wave v(xtop.refd)] [expr {$vdd / 2}] rise]
    set edges  [measure::crossings $times [dict get $wave v(xtop.edged)] [expr {$vdd / 2}] rise]
    set bb     [dict get $wave v(bb)]
    foreach clock [lrange $clocks 1 end] {
        if {$clock + 5e-9 > [lindex $times end]} continue
        set nearest {}
        foreach edge $edges {
            if {$nearest eq {} || abs($edge - $clock) < abs($nearest - $clock)} { set nearest $edge }
        }
        if {$nearest eq {}} { error "no marked edge in run $index" }
        set error [expr {$nearest - $clock}]
        if {abs($error) < 20e-12} continue
        set sample [lindex $bb [lsearch -sorted -real -bisect $times [expr {$clock + 5e-9}]]]
        set early [expr {$sample > $vdd / 2}]
        if {$early != ($error < 0)} { incr errors }
        incr decisions
        set widest [expr {max($widest, abs($error))}]
    }
}
if {$decisions < 30} { error "only $decisions detector decisions were read" }
spice::figure decisions $decisions %d
spice::figure widest_error_ns [expr {$widest * 1e9}] %.2f
spice::figure sign_errors $errors %d
spice::cost
