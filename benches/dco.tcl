# ==============================================================================
# dco.tcl -- ring DCO bands, fine range and gain at one corner
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

set vdd    [spice::vdd]
set folder [spice::dir]

# ------------------------------------------------------------------ settings
set settle    4
set cycles    10
set steps     50
set segment   64
set lsb_bands {0 8 16 24 31}
set low_edge  400.0
set high_edge 800.0
set targets   {400 450 500 550 600 650 700 750 800}
set edge      100e-12
set within    0.1
set tail      4
set middle    512
set steps_lsb {64 512}
set started   [clock milliseconds]

# ------------------------------------------------------------------ deck
# The capacitors stand in for the next stages until their cells load the
# ring: divider, latch and buffer inputs on CK, the latch on F and ADMIT,
# the detector on EDGE.
proc deck {band fine period stop {name {}} {target {}} {at 0}} {
    global vdd steps edge
    if {$name eq {}} { set name band${band}_fine$fine }
    set text "* ring DCO, band $band fine $fine\n"
    append text [spice::includes]
    append text "Vdco     vdco      0 $vdd\n"
    append text "Vbias    vbias     0 $vdd\n"
    append text "Rref     REF       refsource 50\n"
    append text "Vref     refsource 0 0\n"
    append text "Vsel     SEL       0 0\n"
    append text "Vselb    SELB      0 $vdd\n"
    append text "Vckdiv   CKDIV     0 0\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text [format "%-8s %-9s 0 %s\n" Vb$bit B$bit [expr {($band >> $bit) & 1 ? $vdd : 0}]]
    }
    if {$target eq {}} { set target $fine }
    foreach port [spice::fine_ports] level [spice::fine_nodes $fine $vdd 0] \
            next [spice::fine_nodes $target $vdd 0] {
        if {$next == $level} {
            append text [format "%-8s %-9s 0 %s\n" V$port $port $level]
        } else {
            append text [format "%-8s %-9s 0 pwl(0 %s %.4e %s %.4e %s)\n" V$port $port \
                $level $at $level [expr {$at + $edge}] $next]
        }
    }
    append text "Cck      CK        0 9f\n"
    append text "Cf       F         0 2f\n"
    append text "Cedge    EDGE      0 2f\n"
    append text "Cadmit   ADMIT     0 2f\n"
    append text "Xbias    vbias IB vbias 0 crisp_bias\n"
    append text "Xdco     REF SEL SELB B0 B1 B2 B3 B4 [spice::fine_ports] IB CKDIV"
    append text " CK F EDGE ADMIT vdco 0 crisp_dco\n"
    append text ".ic v(CK)=0\n"
    append text ".options method=trap klu\n"
    append text ".control\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "save v(CK) v(F) v(ADMIT) i(Vdco)\n"
    append text [format "tran %.4e %.4e 0 %.4e\n" [expr {$period / $steps}] $stop [expr {$period / $steps}]]
    append text "wrdata $name.txt v(CK) v(F) v(ADMIT) i(Vdco)\n"
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------ one run
# Returns frequency, supply power, ADMIT's lead over F (signed, positive when
# ADMIT falls first) and CK's low phase in parts of the period, or an empty list when the run stopped before the last
# counted edge.
proc result {band fine} {
    global folder vdd settle cycles
    set wave  [measure::wave [file join $folder runs band${band}_fine$fine.txt]]
    set times [dict get $wave time]
    set rises [measure::crossings $times [dict get $wave v(ck)] [expr {$vdd / 2}] rise]
    if {[llength $rises] <= $settle + $cycles} { return {} }
    set first [lindex $rises $settle]
    set last  [lindex $rises [expr {$settle + $cycles}]]

    set low  $vdd
    set high 0.0
    foreach time $times value [dict get $wave v(ck)] {
        if {$time < $first || $time > $last} continue
        set low  [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    if {$low > 0.1 * $vdd || $high < 0.9 * $vdd} {
        error [format "band %d fine %d: CK swings %.2f to %.2f V only" $band $fine $low $high]
    }

    set falls  [measure::crossings $times [dict get $wave v(f)] [expr {$vdd / 2}] fall]
    set admits [measure::crossings $times [dict get $wave v(admit)] [expr {$vdd / 2}] fall]
    set leads {}
    set half [expr {($last - $first) / $cycles / 2}]
    foreach fall $falls {
        if {$fall < $first || $fall > $last} continue
        set nearest {}
        foreach admit $admits {
            if {$nearest eq {} || abs($admit - $fall) < abs($nearest - $fall)} { set nearest $admit }
        }
        if {$nearest eq {} || abs($nearest - $fall) > $half} {
            error "band $band fine $fine: no ADMIT fall within half a period of F's fall"
        }
        lappend leads [expr {$fall - $nearest}]
    }
    if {[llength $leads] == 0} { error "band $band fine $fine: F never falls" }

    set frequency [expr {$cycles / ($last - $first)}]
    set power [measure::mean_power $times [dict get $wave i(vdco)] $vdd $first $last]
    set lead  [expr {[tcl::mathop::+ {*}$leads] / [llength $leads]}]

    # CK low phase
    set counted [lrange $rises $settle [expr {$settle + $cycles}]]
    set ck_falls [measure::crossings $times [dict get $wave v(ck)] [expr {$vdd / 2}] fall]
    set lows {}
    foreach rise [lrange $counted 1 end] {
        set before {}
        foreach fall $ck_falls {
            if {$fall < $rise} { set before $fall }
        }
        lappend lows [expr {$rise - $before}]
    }
    set low [expr {[tcl::mathop::+ {*}$lows] / [llength $lows] * $frequency}]
    return [list $frequency $power $lead $low]
}

# Runs every code side by side. A run cut short is repeated once with twice
# the time before the bench gives up.
proc measure_codes {codes} {
    global folder settle cycles
    set results [dict create]
    set pending $codes
    foreach attempt {1 2} {
        set decks {}
        foreach code $pending {
            lassign $code band fine period
            set stop [expr {$attempt * ($settle + $cycles + 3) * 1.2 * $period}]
            lappend decks [list [file join $folder runs] band${band}_fine$fine [deck $band $fine $period $stop]]
        }
        spice::batch $decks
        set again {}
        foreach code $pending {
            lassign $code band fine period
            set values [result $band $fine]
            if {$values eq {}} { lappend again $code } else { dict set results [list $band $fine] $values }
        }
        set pending $again
        if {[llength $pending] == 0} break
    }
    if {[llength $pending] > 0} {
        error "too few ring cycles at band/fine [lmap code $pending {lrange $code 0 1}]"
    }
    return $results
}

# ------------------------------------------------------------------ extremes
# The slowest and fastest codes set the time step and run length of the
# others, with periods spread evenly over the band code.
set extremes [measure_codes {{0 0 4e-9} {31 1023 0.6e-9}}]
set slowest [expr {1.0 / [lindex [dict get $extremes {0 0}] 0]}]
set fastest [expr {1.0 / [lindex [dict get $extremes {31 1023}] 0]}]

set codes {}
for {set band 0} {$band < 32} {incr band} {
    set period [expr {$slowest + ($fastest - $slowest) * $band / 31.0}]
    set fines {0 1023}
    if {$band in $lsb_bands} { lappend fines $segment }
    foreach fine $fines {
        if {[dict exists $extremes [list $band $fine]]} continue
        lappend codes [list $band $fine [expr {$fine == 0 ? $period : $period / 1.2}]]
    }
}
set results [dict merge $extremes [measure_codes $codes]]

# ------------------------------------------------------------------ bands
# The LSB at the bottom of the fine range, where it is largest in relative
# terms, comes from one segment's step in a few bands.
set lows {}
set highs {}
set lsb_max 0.0
for {set band 0} {$band < 32} {incr band} {
    set low  [lindex [dict get $results [list $band 0]] 0]
    set high [lindex [dict get $results [list $band 1023]] 0]
    if {$high <= $low} {
        error [format "band %d: fine code 1023 gives %.2f MHz, code 0 %.2f MHz" \
            $band [expr {$high / 1e6}] [expr {$low / 1e6}]]
    }
    if {$band in $lsb_bands} {
        set stepped [lindex [dict get $results [list $band $segment]] 0]
        if {$stepped <= $low || $stepped >= $high} {
            error [format "band %d: fine code %d gives %.2f MHz, outside %.2f..%.2f MHz" \
                $band $segment [expr {$stepped / 1e6}] [expr {$low / 1e6}] [expr {$high / 1e6}]]
        }
        set lsb_max [expr {max($lsb_max, ($stepped - $low) / $segment / $low * 100)}]
    }
    lappend lows  [expr {$low / 1e6}]
    lappend highs [expr {$high / 1e6}]
    spice::figure [format band%02d_lo_mhz $band] [expr {$low / 1e6}] %.2f
    spice::figure [format band%02d_hi_mhz $band] [expr {$high / 1e6}] %.2f
    spice::figure [format band%02d_lsb_khz $band] [expr {($high - $low) / 1023 / 1e3}] %.2f
}
spice::figure fmin_mhz [lindex $lows 0] %.2f
spice::figure fmax_mhz [lindex $highs 31] %.2f
spice::figure lsb_max_pct $lsb_max %.4f

# ------------------------------------------------------------------ adjacent bands
# A pair counts when either span reaches into 400..800 MHz. The step ratio
# belongs to the pair with the largest step.
set overlap_min {}
set step_max 0.0
set step_of_span 0.0
for {set band 0} {$band < 31} {incr band} {
    set low_a  [lindex $lows $band]
    set high_a [lindex $highs $band]
    set low_b  [lindex $lows [expr {$band + 1}]]
    set high_b [lindex $highs [expr {$band + 1}]]
    if {max($high_a, $high_b) < $low_edge || min($low_a, $low_b) > $high_edge} continue
    set narrow [expr {min($high_a - $low_a, $high_b - $low_b)}]
    set overlap [expr {($high_a - $low_b) / $narrow * 100}]
    if {$overlap_min eq {} || $overlap < $overlap_min} { set overlap_min $overlap }
    set centre_a [expr {($low_a + $high_a) / 2}]
    set centre_b [expr {($low_b + $high_b) / 2}]
    set step [expr {($centre_b - $centre_a) / (($centre_a + $centre_b) / 2) * 100}]
    if {$step > $step_max} {
        set step_max $step
        set step_of_span [expr {($centre_b - $centre_a) / $narrow}]
    }
}
if {$overlap_min eq {}} { error "no band reaches 400..800 MHz" }
spice::figure overlap_min_pct $overlap_min %.2f
spice::figure step_max_pct $step_max %.2f
spice::figure step_max_of_span $step_of_span %.3f

# ------------------------------------------------------------------ band per frequency
# The band chosen holds the frequency furthest from its span's ends, in
# shares of the span, so the most fine codes on either side.
set held {}
foreach target $targets {
    set best -1
    set margin 0.0
    for {set band 0} {$band < 32} {incr band} {
        set low  [lindex $lows $band]
        set high [lindex $highs $band]
        if {$target < $low || $target > $high} continue
        set share [expr {min($target - $low, $high - $target) / ($high - $low)}]
        if {$best < 0 || $share > $margin} {
            set best $band
            set margin $share
        }
    }
    dict set held $target $best
    spice::figure band_for_$target $best %d
}

# ------------------------------------------------------------------ gain at 800 MHz
set band [dict get $held 800]
if {$band < 0} { error "no band holds 800 MHz" }
lassign [dict get $results [list $band 0]] low power_low lead_low
lassign [dict get $results [list $band 1023]] high power_high lead_high
set share [expr {($high_edge * 1e6 - $low) / ($high - $low)}]
spice::figure kdco_khz_per_lsb [expr {($high - $low) / 1023 / 1e3}] %.2f
spice::figure power_mw [expr {($power_low + $share * ($power_high - $power_low)) * 1e3}] %.3f
spice::figure admit_lead_ps [expr {($lead_low + $share * ($lead_high - $lead_low)) * 1e12}] %.1f

# ------------------------------------------------------------------ window phases
# Middle of the fine range in the bands that hold 400 and 800 MHz (N = 8 and
# N = 16).
set phases {}
foreach target {400 800} ratio {8 16} {
    set band [dict get $held $target]
    if {$band < 0} { error "no band holds $target MHz" }
    lappend phases [list $band $middle [expr {1e-6 / $target}]]
}
set phases [measure_codes $phases]
foreach target {400 800} ratio {8 16} {
    lassign [dict get $phases [list [dict get $held $target] $middle]] frequency power lead low
    spice::figure ck_low_pct_$ratio [expr {$low * 100}] %.2f
    spice::figure admit_lead_pct_$ratio [expr {$lead * $frequency * 100}] %.2f
}

# ------------------------------------------------------------------ code steps
# Steps up and down about the middle code in the band that holds 800 MHz,
# with the logic's 100 ps edges on T and L. Each step is taken at two phases
# of the ring, half a period apart, and the slowest case counts.
set band   [dict get $held 800]
set period [expr {1e-6 / $high_edge}]
set before 12
set after  24
set cases  {}
foreach size $steps_lsb {
    set low_code  [expr {$middle - $size / 2}]
    set high_code [expr {$middle + $size / 2}]
    foreach {from to} [list $low_code $high_code $high_code $low_code] {
        foreach phase {0.0 0.5} {
            set at [expr {($before + $phase) * $period}]
            lappend cases [list $size $from $to $at step_${from}_${to}_[expr {round($phase * 10)}]]
        }
    }
}
set decks {}
foreach case $cases {
    lassign $case size from to at name
    set stop [expr {$at + $after * $period}]
    lappend decks [list [file join $folder runs] $name [deck $band $from $period $stop $name $to $at]]
}
spice::batch $decks

set slowest [dict create]
foreach case $cases {
    lassign $case size from to at name
    set wave  [measure::wave [file join $folder runs $name.txt]]
    set times [dict get $wave time]
    measure::covers $times 0 [expr {$at + 0.999 * $after * $period}]
    set rises [measure::crossings $times [dict get $wave v(ck)] [expr {$vdd / 2}] rise]
    if {[catch {measure::settle $rises [expr {$at + $edge / 2}] $within $tail} time]} {
        error "step $from to $to in band $band: $time"
    }
    if {![dict exists $slowest $size] || $time > [dict get $slowest $size]} {
        dict set slowest $size $time
    }
}
set worst 0.0
foreach size $steps_lsb {
    spice::figure fine_settle_ns_$size [expr {[dict get $slowest $size] * 1e9}] %.3f
    set worst [expr {max($worst, [dict get $slowest $size])}]
}
spice::figure fine_settle_ns [expr {$worst * 1e9}] %.3f

# ------------------------------------------------------------------ carries
# VN carries the whole DAC current, so its operating point at both sides of
# every binary and segment carry shows whether the code is monotonic.
set pairs {}
foreach code {1 2 4 8 16 32} { lappend pairs [expr {$code - 1}] $code }
for {set code 64} {$code < 1024} {incr code 64} { lappend pairs [expr {$code - 1}] $code }
set codes [lsort -integer -unique [concat 0 1023 $pairs]]
set text "* ring DCO, fine code carries\n"
append text [spice::includes]
append text "Vdco     vdco      0 $vdd\nVbias    vbias     0 $vdd\nVref     REF       0 0\n"
append text "Vsel     SEL       0 0\nVselb    SELB      0 $vdd\nVckdiv   CKDIV     0 0\n"
for {set bit 0} {$bit < 5} {incr bit} { append text [format "%-8s %-9s 0 0\n" Vb$bit B$bit] }
foreach port [spice::fine_ports] { append text [format "%-8s %-9s 0 0\n" V$port $port] }
append text "Xbias    vbias IB vbias 0 crisp_bias\n"
append text "Xdco     REF SEL SELB B0 B1 B2 B3 B4 [spice::fine_ports] IB CKDIV"
append text " CK F EDGE ADMIT vdco 0 crisp_dco\n"
append text ".options klu\n.control\n"
foreach code $codes {
    foreach port [spice::fine_ports] level [spice::fine_nodes $code $vdd 0] {
        append text "alter V$port dc = $level\n"
    }
    append text "op\nlet vn_$code = v(xdco.vn)\nprint vn_$code\n"
}
append text ".endc\n.end\n"
set values [spice::values [spice::run [file join $folder runs] carries $text]]
set span [expr {[spice::value $values vn_1023] - [spice::value $values vn_0]}]
if {$span <= 0} { error "VN does not rise over the fine code" }
set carry_min {}
foreach {below above} $pairs {
    set rise [expr {([spice::value $values vn_$above] - [spice::value $values vn_$below]) / $span * 1023}]
    if {$carry_min eq {} || $rise < $carry_min} { set carry_min $rise }
}
spice::figure carry_step_min_lsb $carry_min %.3f
spice::figure run_minutes [expr {([clock milliseconds] - $started) / 60000.0}] %.2f
