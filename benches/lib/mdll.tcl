# ==============================================================================
# mdll.tcl -- MDLL decks and the DCO code search
# ==============================================================================

namespace eval mdll {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable ratio 16
    variable reference_period 20e-9
    variable blocks {bias dco div sel dtc bbpd buf}
    variable libraries {}
    variable found {}
}

# ------------------------------------------------------------------ logic libraries
# vlnggen names the library after its first .v file, so the sources are
# copied under that extension.
proc mdll::build {folder top sources} {
    variable root
    file mkdir $folder
    set names {}
    foreach source $sources {
        set name [file rootname [file tail $source]].v
        file copy -force [file join $root $source] [file join $folder $name]
        lappend names $name
    }
    set library [file join $folder $top.so]
    file delete -force $library
    if {[catch {exec sh -c "cd '$folder' && ngspice vlnggen [join $names] > vlnggen.log 2>&1"} message]} {
        error "vlnggen failed for $top: $message"
    }
    if {![file exists $library]} { error "vlnggen made no $library" }
    return $library
}

proc mdll::libraries {folder} {
    variable libraries
    set libraries [dict create logic [mdll::build [file join $folder logic] crisp_cosim \
        {rtl/crisp_cosim.sv rtl/crisp_dlf.sv}]]
    return $libraries
}

# ------------------------------------------------------------------ deck parts
proc mdll::bits {prefix value width} {
    set nodes {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend nodes [expr {($value >> $bit) & 1 ? "vdd" : "0"}]
    }
    return $nodes
}

proc mdll::names {prefix width} {
    set nodes {}
    for {set bit 0} {$bit < $width} {incr bit} { lappend nodes $prefix$bit }
    return $nodes
}

# The loop's analog part: the analog top with a supply source for each
# block, so the power splits by block.  Static codes are tied to the rails.
# Models {osdi ring dco div} put the Verilog-A ring, compiled as osdi and
# fitted by the ring parameters, and the XSPICE divider in place of the
# cells, which take the dco and div instance parameters, in a copy of the
# top.
proc mdll::core {options} {
    variable blocks
    variable ratio
    variable root
    set vdd [spice::vdd]
    set band [dict get $options band]
    set dtc_code [dict get $options dtc]
    set fine_nodes [expr {[dict exists $options fine] ? [spice::fine_nodes [dict get $options fine]] : [spice::fine_ports]}]
    set inj_en [expr {[dict exists $options inj_en] ? [dict get $options inj_en] : "INJ_EN"}]

    set text ""
    append text [spice::includes]
    set top [file join $root cells top crisp_mdll.spice]
    set models [expr {[dict exists $options models] ? [dict get $options models] : {}}]
    if {[dict size $models] > 0} {
        append text ".control\npre_osdi [dict get $models osdi]\n.endc\n"
        append text ".model crisp_ring_fit crisp_ring [dict get $models ring]\n"
        append text ".include \"[file join $root model crisp_models.spice]\"\n"
        set channel [open $top]
        set netlist [read $channel]
        close $channel
        dict for {block parameters} $models {
            if {$block ni $blocks} continue
            regsub -all -line "(\\s)crisp_$block\\s*$" $netlist "\\1crisp_${block}_model $parameters" netlist
        }
        # Decks of one folder may run side by side with different fits.
        set top [file join [spice::dir] crisp_mdll_[format %08x [zlib crc32 $netlist]].spice]
        set channel [open $top w]
        puts -nonewline $channel $netlist
        close $channel
    }
    append text ".include \"$top\"\n"
    append text [mdll::models]

    # The runs start from the operating point, so the bias is settled and
    # the ring starts from its balance point.
    append text "\n* supplies, one a block\n"
    set supplies {}
    foreach block {bias dco div sel dtc bbpd buf} {
        append text [format "Vsupply_%-5s vdd_%-5s 0 %s\n" $block $block $vdd]
        lappend supplies vdd_$block
    }
    append text "Vrail vdd 0 $vdd\n"

    append text "\n* reference from a 50 ohm source\n"
    append text "[dict get $options reference]\n"
    append text "Rsource refsource REF 50\n"

    append text "\n* analog top, its logic load and the serializer\n"
    # A DTC switch {time code} moves the code once, on a reference fall, and
    # dtc_lines leaves the code to lines D0 to D6 that the deck drives.
    set dtc_nodes [mdll::bits D $dtc_code 7]
    if {[dict exists $options dtc_lines] && [dict get $options dtc_lines]} {
        set dtc_nodes [mdll::names D 7]
    } elseif {[dict exists $options dtc_switch] && [dict get $options dtc_switch] ne {}} {
        lassign [dict get $options dtc_switch] time code
        append text "\n* DTC code $dtc_code, then $code\n"
        foreach node [mdll::names D 7] from $dtc_nodes to [mdll::bits D $code 7] {
            set low  [expr {$from eq "vdd" ? $vdd : 0}]
            set high [expr {$to eq "vdd" ? $vdd : 0}]
            append text [format "V%s %s 0 PWL(0 %s %.6e %s %.6e %s)\n" $node $node $low $time $low [expr {$time + 50e-12}] $high]
        }
        set dtc_nodes [mdll::names D 7]
    }
    append text "Xtop REF vdd [join [mdll::bits B $band 5]] [join $fine_nodes] [join $dtc_nodes]"
    append text " [join [mdll::bits N $ratio 5]] $inj_en 0 BB CKDIV CLKOUT [join $supplies] 0 crisp_mdll\n"
    append text "Cbb BB 0 4f\n"
    append text "Cckdiv CKDIV 0 4f\n"
    append text "Cserializer CLKOUT 0 50f\n"
    append text "\n* ring held low through the operating point, so it starts at once\n"
    append text ".ic v(xtop.ck)=0\n"
    if {[dict exists $options nodeset] && [llength [dict get $options nodeset]] > 0} {
        append text "\n* nodeset from an earlier operating point of this top\n"
        foreach {node value} [dict get $options nodeset] {
            append text ".nodeset v($node)=$value\n"
        }
    }
    return $text
}

# ------------------------------------------------------------------ operating points
# The whole top's operating point takes a gmin ramp of about 4000 Newton
# iterations, half a minute at ff_cold.  The initial transient solution that
# an earlier run of the same top printed in its log, given as a nodeset,
# brings it in about 50 iterations to the same point within a microvolt.
# An empty list means no nodeset.
proc mdll::operating {log} {
    set point [lindex [spice::initial_solutions [split $log \n]] 0]
    if {[llength $point] < 80} { return {} }
    return $point
}

proc mdll::pulse {delay} {
    variable reference_period
    set vdd [spice::vdd]
    set half [expr {$reference_period / 2 - 100e-12}]
    return [format "Vreference refsource 0 PULSE(0 %s %.6e 100p 100p %.6e %.6e)" $vdd $delay $half $reference_period]
}

# Reference from a list of rise times, each pulse half a period long.  A
# short first pulse (kick) at 0.2 ns lets the logic load its preset before
# the ring's phase matters, so the ring's start no longer depends on where the
# reference is placed.
proc mdll::reference {rises {kick 1}} {
    variable reference_period
    set vdd [spice::vdd]
    set high [expr {$reference_period / 2 - 100e-12}]
    set points {0 0}
    if {$kick} {
        lappend points 0.2e-9 0 0.3e-9 $vdd 1.0e-9 $vdd 1.1e-9 0
    }
    set previous 1.2e-9
    foreach rise $rises {
        if {$rise <= $previous} { error [format "reference rise at %.3f ns overlaps the pulse before it" [expr {$rise * 1e9}]] }
        lappend points $rise 0 [expr {$rise + 100e-12}] $vdd \
            [expr {$rise + 100e-12 + $high}] $vdd [expr {$rise + 200e-12 + $high}] 0
        set previous [expr {$rise + 200e-12 + $high}]
    }
    set text "Vreference refsource 0 PWL("
    foreach {time value} $points { append text [format "\n+ %.6e %s" $time $value] }
    append text ")"
    return $text
}

proc mdll::models {} {
    variable libraries
    if {[dict size $libraries] == 0} { return "" }
    set text ""
    append text ".model crisp_logic d_cosim simulation=\"[dict get $libraries logic]\"\n"
    return $text
}

# ------------------------------------------------------------------ frequency runs
# These runs preset the loop's codes, so they take the loop decks' 25 ps
# max step and see the ring with the loop's own numerics.
proc mdll::frequency_deck {band fine cycles slowest {extra {}} {settle 6}} {
    set vdd [spice::vdd]
    set options [dict merge [dict create band $band fine $fine dtc 64 inj_en 0 reference "Vreference refsource 0 0"] $extra]
    set text "* DCO code search, band $band fine $fine\n"
    append text [mdll::core $options]
    set last [expr {$settle + $cycles}]
    set stop [expr {($last + 1) / $slowest}]
    append text "\n.options method=trap klu\n"
    append text ".tran 5p [format %.4e $stop] 0 25p\n"
    append text ".meas tran first when v(xtop.ck)=[expr {$vdd / 2}] rise=$settle\n"
    append text ".meas tran final when v(xtop.ck)=[expr {$vdd / 2}] rise=$last\n"
    append text ".end\n"
    return $text
}

# Frequency and admission lead for each {band fine} code: two runs a code,
# one free-running and one with the reference held high and injection on.
proc mdll::ring {folder codes {cycles 16} {slowest 250e6} {extra {}}} {
    set decks {}
    foreach code $codes {
        lassign $code band fine
        lappend decks [list $folder band${band}_fine$fine [mdll::frequency_deck $band $fine $cycles $slowest $extra]]
        lappend decks [list $folder admit${band}_fine$fine [mdll::admission_deck $band $fine $slowest $extra]]
    }
    set logs [spice::batch $decks]
    set result {}
    foreach code $codes {
        lassign $code band fine
        set logs [lassign $logs log]
        set values [spice::values $log]
        set span [expr {[spice::value $values final] - [spice::value $values first]}]
        if {$span <= 0} { error "no oscillation at band/fine $code" }
        set frequency [expr {$cycles / $span}]
        set logs [lrange $logs 1 end]
        set lead [mdll::admission [file join $folder admit${band}_fine$fine.txt] $frequency]
        lappend result [list $frequency $lead]
    }
    return $result
}

# Admission leads alone, for each {band fine} code near frequency.
proc mdll::leads {folder codes frequency {extra {}}} {
    set decks {}
    foreach code $codes {
        lassign $code band fine
        lappend decks [list $folder admit${band}_fine$fine [mdll::admission_deck $band $fine [expr {0.9 * $frequency}] $extra]]
    }
    spice::batch $decks
    return [lmap code $codes {
        lassign $code band fine
        mdll::admission [file join $folder admit${band}_fine$fine.txt] $frequency
    }]
}

# With the reference held high, every window admits CK's rise as soon as
# ADMIT opens, so that rise against the ring's preceding edges is the
# earliest capture, which is what the model's ADMIT stage is fitted to.  The
# mux of the cell reaches CK from ADMIT faster than from F, so ADMIT's own
# fall against F's would not give it.
proc mdll::admission_deck {band fine slowest {extra {}}} {
    variable ratio
    set vdd [spice::vdd]
    set options [dict merge [dict create band $band fine $fine dtc 64 inj_en vdd \
        reference "Vreference refsource 0 $vdd"] $extra]
    set text "* admission lead, band $band fine $fine\n"
    append text [mdll::core $options]
    set stop [expr {(12 + 2 * $ratio) / $slowest}]
    append text "\n.options method=trap klu\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "save v(xtop.ck) v(xtop.sel)\n"
    append text "tran 5p [format %.4e $stop] 0 25p\n"
    append text "wrdata admit${band}_fine$fine.txt v(xtop.ck) v(xtop.sel)\n"
    append text ".endc\n.end\n"
    return $text
}

proc mdll::admission {path frequency} {
    variable ratio
    set vdd  [spice::vdd]
    set wave [measure::wave $path]
    set times [dict get $wave time]
    set rises [measure::crossings $times [dict get $wave v(xtop.ck)] [expr {$vdd / 2}] rise]
    set opens [measure::crossings $times [dict get $wave v(xtop.sel)] [expr {$vdd / 2}] rise]
    set fit [expr {$ratio / 2}]
    set injected {}
    foreach open $opens {
        set index [lsearch -sorted -real -bisect $rises $open]
        incr index
        if {$index >= $fit && $index < [llength $rises]} { lappend injected $index }
    }
    if {[llength $injected] < 2} { error "only [llength $injected] admitted windows in $path" }
    set lead [expr {-[measure::offset $rises $injected $fit]}]
    if {$lead <= 0 || $lead >= 0.5 / $frequency} {
        error [format "admission lead of %.1f ps in %s is outside half a period" [expr {$lead * 1e12}] $path]
    }
    return $lead
}

# Below 250 MHz no band is of use, which bounds the runs.
proc mdll::frequencies {folder codes {cycles 16} {slowest 250e6} {extra {}}} {
    set decks {}
    foreach code $codes {
        lassign $code band fine
        lappend decks [list $folder band${band}_fine$fine [mdll::frequency_deck $band $fine $cycles $slowest $extra]]
    }
    set result {}
    foreach log [spice::batch $decks] code $codes {
        set values [spice::values $log]
        set span [expr {[spice::value $values final] - [spice::value $values first]}]
        if {$span <= 0} { error "no oscillation at band/fine $code" }
        lappend result [expr {$cycles / $span}]
    }
    return $result
}

# Frequencies of {band fine slowest} runs, each long enough for its own
# slowest frequency.  A run that ends before its last counted edge is made
# again at twice the length.
proc mdll::frequencies_each {folder runs settle cycles} {
    set result [lmap run $runs {list}]
    set todo {}
    for {set index 0} {$index < [llength $runs]} {incr index} { lappend todo $index }
    for {set attempt 0} {$attempt < 2 && [llength $todo] > 0} {incr attempt} {
        set decks {}
        foreach index $todo {
            lassign [lindex $runs $index] band fine slowest
            set slowest [expr {$slowest / (1 << $attempt)}]
            lappend decks [list $folder band${band}_fine$fine [mdll::frequency_deck $band $fine $cycles $slowest {} $settle]]
        }
        set again {}
        foreach log [spice::batch $decks] index $todo {
            set values [spice::values $log]
            if {![dict exists $values first] || ![dict exists $values final]} {
                lappend again $index
                continue
            }
            set span [expr {[spice::value $values final] - [spice::value $values first]}]
            if {$span <= 0} { error "no oscillation at band/fine [lrange [lindex $runs $index] 0 1]" }
            lset result $index [expr {$cycles / $span}]
        }
        set todo $again
    }
    if {[llength $todo] > 0} { error "the ring gave too few cycles at [lmap index $todo {lrange [lindex $runs $index] 0 1}]" }
    return $result
}

# Two bands at mid code first, with the band found from the ring period,
# which a capacitor bank makes nearly linear in the band code.  Then the ends
# of the two bands on either side of that estimate, and two 32-cycle runs
# six codes either side of the line between the ends, which bracket the
# target unless the fine curve bends more than that.  Returns band, fine, the
# frequency found and the band's mean LSB in Hz.
proc mdll::search {folder target} {
    set probes {{12 512 280e6} {28 512 650e6}}
    lassign [mdll::frequencies_each $folder $probes 4 8] low high
    lassign [lmap probe $probes {lindex $probe 0}] band_a band_b
    set period_a [expr {1.0 / $low}]
    set period_b [expr {1.0 / $high}]
    set estimate [expr {$band_a + (1.0 / $target - $period_a) * ($band_b - $band_a) / ($period_b - $period_a)}]
    set lower [expr {min(30, max(0, int(floor($estimate))))}]
    set bands [list $lower [expr {$lower + 1}]]

    # the band with the target nearest its middle wins
    set codes {}
    foreach band $bands { lappend codes [list $band 0 [expr {0.7 * $target}]] [list $band 1023 [expr {0.7 * $target}]] }
    set ends [mdll::frequencies_each $folder $codes 4 12]
    set best {}
    foreach band $bands {bottom top} $ends {
        if {$target < $bottom || $target > $top} continue
        set margin [expr {min($target - $bottom, $top - $target) / ($top - $bottom)}]
        if {$best eq {} || $margin > [lindex $best 0]} { set best [list $margin $band $bottom $top] }
    }
    if {$best eq {}} {
        error [format "no band of %s holds %.1f MHz" $bands [expr {$target / 1e6}]]
    }
    lassign $best margin band bottom top

    set points [list [list 0 $bottom] [list 1023 $top]]
    set fine [expr {round(1023 * ($target - $bottom) / ($top - $bottom))}]
    set fine [expr {min(1023, max(0, $fine))}]
    set codes [list [expr {max(0, $fine - 6)}] [expr {min(1023, $fine + 6)}]]
    for {set round 0} {$round < 3} {incr round} {
        set frequencies [mdll::frequencies $folder [lmap code $codes {list $band $code}] 32 [expr {0.9 * $target}]]
        foreach code $codes frequency $frequencies { lappend points [list $code $frequency] }
        set measured [lsort -real -index 1 [lrange $points 2 end]]
        set below [lsearch -inline -real -index 1 -bisect $measured $target]
        set above [lindex $measured [expr {[lsearch -real -index 1 -bisect $measured $target] + 1}]]
        if {$below ne {} && $above ne {}} break
        # both on one side: the next pair goes past the target by the local slope
        lassign [lindex $points end-1] code_a frequency_a
        lassign [lindex $points end] code_b frequency_b
        set slope [expr {$frequency_b == $frequency_a ? ($top - $bottom) / 1023.0 : ($frequency_b - $frequency_a) / double($code_b - $code_a)}]
        set next [expr {round($code_b + ($target - $frequency_b) / $slope)}]
        set step [expr {$next > $code_b ? 6 : -6}]
        set codes [list [expr {min(1023, max(0, $next))}] [expr {min(1023, max(0, $next + $step))}]]
    }
    if {$below ne {} && $above ne {}} {
        lassign $below code_a frequency_a
        lassign $above code_b frequency_b
        set fine [expr {$code_a == $code_b ? $code_a : round($code_a + ($target - $frequency_a) * ($code_b - $code_a) / ($frequency_b - $frequency_a))}]
        set frequency [expr {$code_a == $code_b ? $frequency_a : $frequency_a + ($fine - $code_a) * ($frequency_b - $frequency_a) / ($code_b - $code_a)}]
    } else {
        lassign [lindex [lsort -real -index 1 [lmap point [lrange $points 2 end] {
            list [lindex $point 0] [expr {abs([lindex $point 1] - $target)}] [lindex $point 1]}]] 0] fine miss frequency
    }
    variable found
    set found [dict create band $band points $points ends [dict create]]
    foreach candidate $bands {low high} $ends { dict set found ends $candidate [list $low $high] }
    return [list $band $fine $frequency [expr {($top - $bottom) / 1023.0}]]
}
