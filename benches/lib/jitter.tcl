# ==============================================================================
# jitter.tcl -- ring ISF, noise sources and edge data for the budget
# ==============================================================================

namespace eval jitter {
    variable ratio            16
    variable reference_period 20e-9
    variable steps_per_cycle  200

    # Eight bias points a cycle read rj_ps 0.3% below sixteen, from the same
    # spectra (ss_hot_rclow), for half the noise analyses.
    variable noise_phases     8

    # Port steps at 50 points a cycle read the IB sensitivity 6% low (tt).
    variable frequency_steps  100
    variable settle           8

    # largest miss of N f_ref that the budget takes
    variable reach            0.01

    # A search pass runs nine of its expected cycles, which holds the rises
    # it measures for a ring up to 25% slower.  A transient does not depend
    # on its stop time, so a pass that falls short runs again twice as long
    # and gives the same rises.
    variable search_cycles    9.0

    # A 1 fC kick moves the ring's edges by 2 ps at most, far above the
    # solver's own scatter between two runs and small enough to stay linear.
    # Twenty kicks is the least the budget takes.  They come 21/20 of a
    # cycle apart after the ring has run four cycles, so each lands a
    # twentieth of the period after the one before, and the part of a
    # kick's shift that is still settling when the next one comes is
    # counted at the neighbouring phase.  Kicks at 11/20 of a cycle put that
    # part half a period away and read the ring's jitter 6% low (tt).  A
    # kick's shift is read from every edge of CK, CKN and F from a quarter
    # cycle after it to the next kick.  A lead of five cycles read the CK
    # ISF's RMS 0.07% lower (tt).
    variable kick_lead        4
    variable kicks            20
    variable kick_step        21
    variable kick_settle      0.25
    variable kick_charge      1e-15
    variable kick_width       20e-12

    # Port steps of about 1% of each line's current, in two runs of
    # plateaus {cycles skipped steps}, each step read against the plateau
    # before it.  IB acts through the 2 pF on PC over tens of cycles and its
    # reading depends on its plateau, so it has a run of its own with
    # plateaus of 24 cycles, 6 skipped.  With VN and VP stepped after it in
    # the same run, its tail read VP at -0.0755 against -0.0861 %/mV (tt).
    # VN and VP settle within a few cycles, and plateaus of 12 read them
    # within 0.1% of plateaus of 24.
    variable step_runs {
        steps_bias {
            {24 6 {}}
            {24 6 {IB 0.2e-6}}
        }
        steps_dac {
            {12 4 {}}
            {12 4 {VN 2e-6}}
            {12 4 {VP 2e-6}}
        }
    }

    # Noise sweeps and the specification's band.  The budget reads the ring
    # and edge spectra from 100 kHz to half the ring frequency alone, and
    # the port spectra to their end, with the rest taken as white.
    variable noise_sweep      "dec 4 1e5 1e9"
    variable port_sweep       "dec 4 1e3 1e10"
    variable band             {1e5 25e6}

    # Integral gain of the loop filter a reference cycle with injection on,
    # which sets the 1 MHz tracking bandwidth.
    variable loop_gain        0.13

    # Inner nets of the cells that the decks hold or kick, brought out as
    # extra ports of a copy of each cell.
    variable probes {
        crisp_dco  {CKN VN VP REFB EX}
        crisp_dtc  {N1}
        crisp_bbpd {edge_bar edge_int data_bar}
        crisp_buf  {N1}
    }

    # Nodes held in the noise decks, and the timed edges among them as
    # {node direction group}.
    variable held {IB VN VP CK CKN F ADMIT REFB EX EDGE N1D REFD N1M EDGED EBAR EINT DBAR N1B CLKOUT}
    variable idle {N1D REFD N1M EDGED EBAR EINT DBAR}
    variable ring_nodes {CK CKN F}
    variable ports {IB bias VN dac VP dac}
    variable edges {
        REFB   fall injection
        CK     rise injection
        N1D    fall detector
        REFD   rise detector
        EDGE   rise detector
        N1M    fall detector
        EDGED  rise detector
        EBAR   fall detector
        EINT   rise detector
        DBAR   fall detector
        N1B    fall buffer
        CLKOUT rise buffer
    }
}

# ------------------------------------------------------------------ probe cells
# A copy of each cell, renamed with _probe and with its inner nets added to
# the ports.  The devices are the netlist's own, line for line.
proc jitter::probe_cells {folder} {
    variable probes
    set path [spice::env SIGNOFF_NETLIST]
    set channel [open $path]
    set text [read $channel]
    close $channel

    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    set result "* cells with inner nets brought out\n"
    dict for {cell nets} $probes {
        set body {}
        set inside 0
        foreach line $lines {
            if {!$inside && [regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
                set inside 1
                set ports [lindex [split $ports \$] 0]
                lappend body ".subckt ${cell}_probe [string trim $ports] [join $nets]"
                continue
            }
            if {$inside} {
                if {[regexp -nocase "^\\s*\\.ends" $line]} {
                    lappend body ".ends ${cell}_probe"
                    set inside 0
                    break
                }
                lappend body $line
            }
        }
        if {[llength $body] == 0 || $inside} { error "cell $cell is missing or unterminated in $path" }
        foreach net $nets {
            set found 0
            foreach line [lrange $body 1 end] {
                if {[string index [string trim $line] 0] in {* ""}} continue
                set fields [lindex [split $line \$] 0]
                if {[lsearch -nocase [lrange $fields 1 end] $net] >= 0} { set found 1; break }
            }
            if {!$found} { error "net $net is not in cell $cell" }
        }
        append result [join $body \n] "\n\n"
    }
    set probe_path [file join $folder probes.spice]
    set channel [open $probe_path w]
    puts -nonewline $channel $result
    close $channel
    return $probe_path
}

# ------------------------------------------------------------------ deck
# The ring, the DTC with its matched copy, the detector and the buffer as
# the analog top connects them.  Window lines and CKDIV come from sources
# through 200 ohm, the latch and divider inputs are capacitors.  With a
# hold dictionary every node in it is held by a source and a current-sensing
# CCVS gives the noise current into it as a voltage.  With ring set the deck
# leaves out the DTCs and the detector, which stand still without a
# reference, and holds their outputs instead.  That saves a third of each
# step and moved CK's rises in a kick run by 0.002 ps at most (tt).
proc jitter::netlist {title options} {
    variable held
    set vdd [spice::vdd]
    set text "* model bench: $title\n"
    append text [spice::includes]
    append text ".include \"[dict get $options probes]\"\n"

    append text "\n* supply, reference from a 50 ohm source, window lines, CKDIV\n"
    append text "Vrail       vdd         0      $vdd\n"
    foreach {source node port resistor value} {
        Vreference refsource REF 50 ref  Vsel selsource SEL 200 sel
        Vselb selbsource SELB 200 selb  Vckdiv divsource CKDIV 200 ckdiv
    } {
        append text [format "%-11s %-11s 0      %s\n" $source $node [dict get $options $value]]
        append text [format "%-11s %-11s %-6s %s\n" R[string range $source 1 end] $node $port $resistor]
    }

    append text "\n* codes\n"
    set levels [concat [mdll::bits B [dict get $options band] 5] [spice::fine_nodes [dict get $options fine]] \
        [mdll::bits D [dict get $options dtc] 7]]
    foreach node [concat [mdll::names B 5] [spice::fine_ports] [mdll::names D 7]] level $levels {
        append text [format "%-11s %-11s 0      %s\n" V$node $node [expr {$level eq "vdd" ? $vdd : 0}]]
    }

    append text "\n* blocks\n"
    append text "Xbias  vdd IB vdd 0 crisp_bias\n"
    append text "Xdco   REF SEL SELB [join [mdll::names B 5]] [join [spice::fine_ports]] IB CKDIV CK F EDGE ADMIT vdd 0 CKN VN VP REFB EX crisp_dco_probe\n"
    set ring [expr {[dict exists $options ring] && [dict get $options ring]}]
    if {!$ring} {
        append text "Xdtc   REF [join [mdll::names D 7]] REFD vdd 0 N1D crisp_dtc_probe\n"
        append text "Xmatch EDGE [join [mdll::bits D 64 7]] EDGED vdd 0 N1M crisp_dtc_probe\n"
        append text "Xbbpd  REFD EDGED BB vdd 0 EBAR EINT DBAR crisp_bbpd_probe\n"
    }
    append text "Xbuf   CK CLKOUT vdd 0 N1B crisp_buf_probe\n"

    append text "\n* divider and latch inputs, the serializer and the top's wires\n"
    append text "Cck         CK          0      13f\n"
    append text "Cf          F           0      9f\n"
    append text "Cadmit      ADMIT       0      4f\n"
    append text "Cref        REF         0      8f\n"
    append text "Cedge       EDGE        0      3f\n"
    append text "Cckdiv      CKDIV       0      10f\n"
    append text "Cserializer CLKOUT      0      50f\n"
    if {$ring} {
        append text "Vrefd       REFD        0      0\n"
        append text "Vedged      EDGED       0      0\n"
        append text "Vbb         BB          0      0\n"
    } else {
        append text "Crefd       REFD        0      3f\n"
        append text "Cedged      EDGED       0      3f\n"
        append text "Cbb         BB          0      4f\n"
    }

    if {[dict exists $options extra]} {
        append text "\n* stimulus\n[dict get $options extra]"
    }
    if {[dict exists $options hold]} {
        append text "\n* holders and their current sense\n"
        append text "Vprobe      nprobe      0      DC 0 AC 1\n"
        append text "Rprobe      nprobe      0      1meg\n"
        foreach node $held {
            if {$node eq [dict get $options free]} continue
            append text [format "%-11s %-11s 0      DC %s\n" Vhold_$node $node [dict get $options hold $node]]
            append text [format "%-11s %-11s 0      Vhold_%s 1\n" Hsense_$node sense_$node $node]
        }
        # From zero a held circuit fails the direct Newton solve, and every
        # iteration allowed there is spent before gmin stepping finds the
        # point, so without nodesets the solve is skipped.  Either way the
        # spectra agree to 1e-10.
        set skip [expr {[dict exists $options nodesets] ? "" : " noopiter"}]
        append text ".options sparse itl1=100 gminsteps=20$skip\n"
    } else {
        append text "\n.ic v(CK)=0\n.options klu\n"
    }
    if {[dict exists $options nodesets]} {
        set nodesets [dict get $options nodesets]
        for {set index 0} {$index < [llength $nodesets]} {incr index 6} {
            append text ".nodeset [join [lrange $nodesets $index [expr {$index + 5}]]]\n"
        }
    }
    append text ".options method=trap\n"
    return $text
}

# Sources of a run without a window or reference edge.
proc jitter::quiet {} {
    set vdd [spice::vdd]
    return [dict create ref 0 sel 0 selb $vdd ckdiv 0]
}

# ------------------------------------------------------------------ waveforms
# Value of a sampled signal at a time, by linear interpolation.
proc jitter::sample {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error [format "%.4e s lies outside the waveform" $time]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc jitter::crossings {wave node direction} {
    set vdd [spice::vdd]
    set key v([string tolower $node])
    if {![dict exists $wave $key]} { error "waveform lacks $key" }
    return [measure::crossings [dict get $wave time] [dict get $wave $key] [expr {$vdd / 2}] $direction]
}

proc jitter::vectors {nodes} {
    return [join [lmap node $nodes {string cat v( $node )}]]
}

# Every held node and source level at one time of a run.  Nodes that the
# run lacks are taken from still, a dict of levels that do not move.
proc jitter::levels {wave time {still {}}} {
    variable held
    set times [dict get $wave time]
    set levels [dict create]
    foreach node $held {
        set key v([string tolower $node])
        if {![dict exists $wave $key] && [dict exists $still $node]} {
            dict set levels $node [dict get $still $node]
            continue
        }
        dict set levels $node [format %.6f [jitter::sample $times [dict get $wave $key] $time]]
    }
    set sources [dict create]
    foreach {name node} {ref refsource sel selsource selb selbsource ckdiv divsource} {
        dict set sources $name [format %.6f [jitter::sample $times [dict get $wave v($node)] $time]]
    }
    return [list $levels $sources]
}

# ------------------------------------------------------------------ transients
proc jitter::tran {period stop {steps {}}} {
    variable steps_per_cycle
    if {$steps eq {}} { set steps $steps_per_cycle }
    set step [expr {$period / $steps}]
    return [format "tran %.4e %.6e 0 %.4e" [expr {$step / 5}] $stop $step]
}

# Nodesets from an initial transient solution of the whole deck, for a deck
# of the same cells or, with ring set, of the ring alone.  Nodes driven by
# sources, the held ones and CK, which has its own initial condition, are
# left out.
proc jitter::nodesets {point {ring 0} {held {}}} {
    variable idle
    set driven [string tolower [concat vdd refsource selsource selbsource divsource ck \
        [mdll::names B 5] [spice::fine_ports] [mdll::names D 7] $held]]
    if {$ring} {
        lappend driven refd edged bb {*}[string tolower $idle]
    }
    set nodesets {}
    foreach {node value} $point {
        if {$node in $driven} continue
        if {$ring && [regexp {^x(dtc|match|bbpd)\.} $node]} continue
        lappend nodesets "v($node)=$value"
    }
    return $nodesets
}

# Runs of the ring alone in one batch deck, which reads the models once.
# A run is {name period stop steps stimulus nodes}, its stimulus a list of
# {source node points} current sources.  Each source is a zero PWL in the
# netlist and takes its points for its own run alone.  An initial solution
# of the whole deck at the same code gives the nodesets.
proc jitter::ring_deck {folder name code runs point} {
    lassign $code band fine
    set extra ""
    set saved {}
    foreach run $runs {
        lassign $run label period stop steps stimulus nodes
        foreach item $stimulus {
            lassign $item source node
            append extra [format "%-11s 0           %-6s PWL(0 0 1 0)\n" $source $node]
        }
        foreach node $nodes {
            if {$node ni $saved} { lappend saved $node }
        }
    }
    set options [dict merge [jitter::quiet] [dict create band $band fine $fine dtc 64 \
        probes [file join $folder probes.spice] extra $extra ring 1]]
    if {$point ne {}} {
        dict set options nodesets [jitter::nodesets $point 1]
    }
    set text [jitter::netlist "$name, band $band fine $fine" $options]
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "save [jitter::vectors $saved]\n"
    foreach run $runs {
        lassign $run label period stop steps stimulus nodes
        foreach item $stimulus {
            lassign $item source node points
            append text "alter @[string tolower $source]\[pwl\] = \[ [jitter::points $points] \]\n"
        }
        append text "[jitter::tran $period $stop $steps]\n"
        append text "wrdata $label.txt [jitter::vectors $nodes]\n"
        append text "destroy all\n"
        foreach item $stimulus {
            append text "alter @[string tolower [lindex $item 0]]\[pwl\] = \[ 0 0 1 0 \]\n"
        }
    }
    append text ".endc\n.end\n"
    return [list $folder $name $text]
}

proc jitter::points {points} {
    return [join [lmap {time value} $points {format "%.6e %s" $time $value}]]
}

proc jitter::kick_spacing {} {
    variable kicks
    variable kick_step
    return [expr {double($kick_step) / $kicks}]
}

proc jitter::kick_times {period} {
    variable kick_lead
    variable kicks
    set times {}
    for {set kick 0} {$kick < $kicks} {incr kick} {
        lappend times [expr {($kick_lead + $kick * [jitter::kick_spacing]) * $period}]
    }
    return $times
}

proc jitter::kick_stimulus {node times} {
    variable kick_charge
    variable kick_width
    set peak [expr {2 * $kick_charge / $kick_width}]
    set points {0 0}
    foreach time $times {
        lappend points [expr {$time - $kick_width / 2}] 0 $time $peak [expr {$time + $kick_width / 2}] 0
    }
    return [list [list Ikick_$node $node $points]]
}

proc jitter::kick_stop {period} {
    variable kick_lead
    variable kicks
    return [expr {($kick_lead + $kicks * [jitter::kick_spacing] + 0.25) * $period}]
}

# Start of each plateau of a port-step run, and the end of the last.
proc jitter::plateau_starts {plateaus period} {
    variable settle
    set cycles $settle
    set starts {}
    foreach plateau $plateaus {
        lappend starts [expr {$cycles * $period}]
        set cycles [expr {$cycles + [lindex $plateau 0]}]
    }
    return [concat $starts [expr {$cycles * $period}]]
}

# One current source on each port that a run steps, each step at the start
# of its plateau and held to the end.
proc jitter::step_stimulus {plateaus period} {
    set nodes {}
    foreach plateau $plateaus {
        foreach node [dict keys [lindex $plateau 2]] {
            if {$node ni $nodes} { lappend nodes $node }
        }
    }
    set stimulus {}
    foreach node $nodes {
        set level 0
        set points {0 0}
        foreach plateau $plateaus start [lrange [jitter::plateau_starts $plateaus $period] 0 end-1] {
            set steps [lindex $plateau 2]
            if {![dict exists $steps $node]} continue
            lappend points $start $level [expr {$start + 50e-12}] [dict get $steps $node]
            set level [dict get $steps $node]
        }
        lappend stimulus [list Istep_$node $node $points]
    }
    return $stimulus
}

proc jitter::step_stop {plateaus period} {
    return [expr {[lindex [jitter::plateau_starts $plateaus $period] end] + $period}]
}

# ------------------------------------------------------------------ code search
# A frequency pass of the paths bench's search, cut after its rises.
proc jitter::frequency_pass {ratio name band fine expected} {
    variable search_cycles
    set pass [paths::frequency_pass $ratio $name $band $fine $expected]
    lset pass 6 [expr {$search_cycles / $expected}]
    return $pass
}

# Runs passes in one session.  Returns their waveforms and the initial
# transient solution of each pass.
proc jitter::round {session passes} {
    set last [expr {$paths::settle_cycles + $paths::counted_cycles}]
    set commands {}
    foreach pass $passes { lappend commands {*}[paths::commands $pass] }
    spice::send $session $commands
    set solutions [spice::initial_solutions [spice::collect $session]]
    set waves {}
    foreach pass $passes {
        set path [file join [dict get $session folder] [lindex $pass 0].txt]
        set wave [measure::wave $path]
        if {[llength [paths::rises $wave v(ck)]] <= $last} {
            lset pass 6 [expr {2 * [lindex $pass 6]}]
            spice::send $session [paths::commands $pass]
            spice::collect $session
            set wave [measure::wave $path]
        }
        lappend waves $wave
    }
    return [list $waves $solutions]
}

# Band and fine code of each target, by the paths bench's rule: the band
# from the bottom and top rates, moved by one while the target lies outside
# its ends, and the fine code interpolated between them.  A target that
# falls between two bands' ends takes the nearer end.  One pass at the
# interpolated code then corrects it against the end across the target,
# because the fine curve bows by up to a tenth of the span (810 MHz for
# 800 at ss_hot).  Returns {band fine low high} for each target, the ends
# being the band's rates at fine codes 0 and 1023.  A band already run for
# a ratio is not run again.
proc jitter::search {session ratios targets bottom top} {
    set bands {}
    foreach target $targets {
        set share [expr {(1.0 / $target - 1.0 / $bottom) / (1.0 / $top - 1.0 / $bottom)}]
        lappend bands [expr {min(31, max(0, round(31 * $share)))}]
    }

    set ends [dict create]
    for {set attempt 0} {$attempt < 4} {incr attempt} {
        set passes {}
        foreach ratio $ratios target $targets band $bands {
            if {[dict exists $ends $ratio,$band]} continue
            lappend passes [jitter::frequency_pass $ratio band${band}_low $band 0 $target] \
                [jitter::frequency_pass $ratio band${band}_high $band 1023 $target]
        }
        if {[llength $passes] == 0} break
        set waves [lindex [jitter::round $session $passes] 0]
        foreach {low high} $waves {pass other} $passes {
            set ratio [lindex [split [lindex $pass 0] _] end]
            set band [lindex $pass 1]
            dict set ends $ratio,$band [list [paths::frequency $low] [paths::frequency $high]]
        }
        set moved 0
        set next {}
        foreach ratio $ratios target $targets band $bands {
            lassign [dict get $ends $ratio,$band] low high
            if {$target < $low && $band > 0} {
                incr band -1
                incr moved
            } elseif {$target > $high && $band < 31} {
                incr band
                incr moved
            }
            lappend next $band
        }
        set bands $next
        if {!$moved} break
    }

    # codes from the bands run
    set codes {}
    foreach ratio $ratios target $targets {
        set best {}
        dict for {key rates} $ends {
            lassign [split $key ,] owner band
            if {$owner != $ratio} continue
            lassign $rates low high
            set miss [expr {$target < $low ? $low - $target : ($target > $high ? $target - $high : 0.0)}]
            if {$best eq {} || $miss < [lindex $best 0]} { set best [list $miss $band $low $high] }
        }
        lassign $best miss band low high
        lappend codes [list $band [expr {min(1023, max(0, round(1023 * ($target - $low) / ($high - $low))))}] $low $high]
    }

    # one correcting pass a code inside its band
    set passes {}
    foreach ratio $ratios target $targets code $codes {
        lassign $code band fine
        if {$fine > 0 && $fine < 1023} { lappend passes [jitter::frequency_pass $ratio fine$fine $band $fine $target] }
    }
    if {[llength $passes] == 0} { return $codes }
    set rates [dict create]
    foreach pass $passes wave [lindex [jitter::round $session $passes] 0] {
        dict set rates [lindex [split [lindex $pass 0] _] end] [paths::frequency $wave]
    }
    return [lmap ratio $ratios target $targets code $codes {
        lassign $code band fine low high
        if {![dict exists $rates $ratio]} { set code } else {
            set rate [dict get $rates $ratio]
            lassign [expr {$target < $rate ? [list 0 $low] : [list 1023 $high]}] end_code end_rate
            list $band [expr {min(1023, max(0, round($fine + ($target - $rate) * ($end_code - $fine) / ($end_rate - $rate))))}] $low $high
        }
    }]
}

# ------------------------------------------------------------------ code and edges
# Band and fine code for N times the reference, then one free pass and one
# pass whose reference lands 5% of T after the natural edge inside an open
# window, in one session.  A code already searched on the same deck skips
# the search, and a session left open on that deck is taken and closed.
# Returns the code, the period, the free run, the window run and the free
# run's initial solution.
# One pass of the prepare session at the DTC's reset code, its vectors
# written to NAME_RATIO.txt.  Returns the session's output.
proc jitter::window_pass {session setting name sources vectors} {
    set pass [paths::pass $setting $name 64 $sources]
    set commands [lrange [paths::commands $pass] 0 end-2]
    lappend commands "wrdata ${name}_[lindex $setting 0].txt $vectors"
    lappend commands "destroy all"
    spice::send $session $commands
    return [spice::collect $session]
}

proc jitter::prepare {folder {code {}} {session {}}} {
    variable ratio
    variable reference_period
    variable held
    set target [expr {$ratio / $reference_period}]
    if {$session eq {}} {
        set options [dict create ref "PWL(0 0 1 0)" sel "PWL(0 0 1 0)" selb "PWL(0 0 1 0)" \
            ckdiv "PWL(0 0 1 0)" band 0 fine 0 dtc 64 probes [file join $folder probes.spice]]
        set text [jitter::netlist "code search and window pass" $options]
        append text ".end\n"
        set session [spice::open_session $folder prepare $text]
    }

    if {$code eq {}} {
        set code [lindex [paths::search [list $session] [list $ratio] [list $target]] 0]
    }
    lassign $code band fine
    set period [expr {1.0 / $target}]
    set stop [expr {($paths::marked + 1) * $period + 1.5e-9}]
    set setting [list $ratio $band $fine $period $stop]
    set vectors "[jitter::vectors $held] v(refsource) v(selsource) v(selbsource) v(divsource) v(ref) v(sel)"
    set output [jitter::window_pass $session $setting free [paths::quiet] $vectors]
    set point [lindex [spice::initial_solutions $output] 0]
    set free [measure::wave [file join [dict get $session folder] free_$ratio.txt]]
    set rises [paths::rises $free v(ck)]
    set measured [expr {([lindex $rises end] - [lindex $rises 2]) / ([llength $rises] - 3)}]
    set ring [paths::ring_edges $free]

    jitter::window_pass $session $setting window [paths::sources $ring [expr {0.05 * $period}] $period 1] $vectors

    # The window held open with the reference held low past the run's end:
    # ADMIT rises again at the time-out, which closes the latch when no
    # reference comes.
    jitter::window_pass $session $setting timeout [paths::sources $ring [expr {2 * $stop}] $period 1] "v(ck) v(f) v(admit)"
    spice::close_session $session
    set window [measure::wave [file join [dict get $session folder] window_$ratio.txt]]
    set timeout [measure::wave [file join [dict get $session folder] timeout_$ratio.txt]]
    return [dict create band $band fine $fine period $measured free $free window $window point $point \
        timeout $timeout f_fall [dict get $ring f_fall]]
}

# Mean period of a free run over CK's rises after the kicks' lead.
proc jitter::period {wave} {
    variable kick_lead
    set rises [lrange [jitter::crossings $wave CK rise] $kick_lead end]
    if {[llength $rises] < 8} { error "the free run gave [llength $rises] CK rises after its lead" }
    return [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
}

# ------------------------------------------------------------------ sensitivities
# Levels of the DTC and detector nodes, which stand still without a
# reference, from the middle of a run of the whole deck.
proc jitter::still {wave} {
    variable idle
    set times [dict get $wave time]
    set middle [expr {([lindex $times 0] + [lindex $times end]) / 2}]
    set levels [dict create]
    foreach node $idle {
        dict set levels $node [format %.6f [jitter::sample $times [dict get $wave v([string tolower $node])] $middle]]
    }
    return $levels
}

# Lasting shift after each kick, from every edge of the ring nodes against
# the same edge of the unkicked run, and the kick's place in the cycle from
# the last CK rise before it.  Returns {phase seconds-per-coulomb} pairs.
proc jitter::isf {reference kicked times period} {
    variable kick_charge
    variable kick_settle
    variable ring_nodes

    # The kicks' sum may carry an edge across the end of the run, and the
    # free run may last longer.
    set end [lindex [dict get $kicked time] end]
    set shifts {}
    foreach node $ring_nodes {
        foreach direction {rise fall} {
            set base {}
            foreach edge [jitter::crossings $reference $node $direction] {
                if {$edge < $end} { lappend base $edge }
            }
            set moved [jitter::crossings $kicked $node $direction]
            if {abs([llength $moved] - [llength $base]) > 1} {
                error "the kicked run has [llength $moved] $node ${direction}s against [llength $base]"
            }
            foreach a $base b $moved {
                if {$a ne {} && $b ne {}} { lappend shifts [list $a [expr {$b - $a}]] }
            }
        }
    }

    # mean shift over the edges between two kicks, after a quarter cycle
    set spacing [expr {[lindex $times 1] - [lindex $times 0]}]
    set first [lindex $times 0]
    set windows [list [list [expr {$first - $period}] $first]]
    foreach time $times {
        lappend windows [list [expr {$time + $kick_settle * $period}] [expr {$time + $spacing}]]
    }
    set levels {}
    foreach window $windows {
        lassign $window start end
        set inside {}
        foreach pair $shifts {
            lassign $pair edge shift
            if {$edge > $start && $edge < $end} { lappend inside $shift }
        }
        if {[llength $inside] == 0} {
            error [format "no ring edge between %.3f and %.3f ns" [expr {$start * 1e9}] [expr {$end * 1e9}]]
        }
        lappend levels [expr {[tcl::mathop::+ {*}$inside] / [llength $inside]}]
    }

    set rises [jitter::crossings $reference CK rise]
    set pairs {}
    foreach time $times previous [lrange $levels 0 end-1] next [lrange $levels 1 end] {
        set last [paths::last_before $rises $time]
        set phase [expr {($time - $last) / $period}]
        if {$phase < 0 || $phase >= 1.05} { error "kick at phase $phase lies outside its cycle" }
        lappend pairs [list [expr {min($phase, 0.999999)}] [expr {($next - $previous) / $kick_charge}]]
    }
    return [lsort -real -index 0 $pairs]
}

# Fractional frequency change per volt on each port that a run steps,
# from the plateaus either side of its step.  A port's own noise reaches
# the ring as a voltage, so its node's bandwidth shapes it in .noise and
# not here.
proc jitter::port_sensitivity {wave plateaus period} {
    variable ports
    set rises [jitter::crossings $wave CK rise]
    set times [dict get $wave time]
    set starts [jitter::plateau_starts $plateaus $period]
    set levels {}
    foreach plateau $plateaus from [lrange $starts 0 end-1] end [lrange $starts 1 end] {
        set start [expr {$from + [lindex $plateau 1] * $period}]
        set inside {}
        foreach rise $rises {
            if {$rise >= $start && $rise <= $end} { lappend inside $rise }
        }
        if {[llength $inside] < 6} { error "only [llength $inside] CK rises on plateau [llength $levels]" }
        set first [lindex $inside 0]
        set last [lindex $inside end]
        set level [dict create frequency [expr {([llength $inside] - 1) / ($last - $first)}]]
        foreach {node group} $ports {
            dict set level $node [jitter::mean $times [dict get $wave v([string tolower $node])] $first $last]
        }
        lappend levels $level
    }
    set result [dict create]
    for {set index 1} {$index < [llength $plateaus]} {incr index} {
        set before [lindex $levels [expr {$index - 1}]]
        set after [lindex $levels $index]
        foreach node [dict keys [lindex $plateaus $index 2]] {
            set change [expr {[dict get $after $node] - [dict get $before $node]}]
            if {abs($change) < 1e-6} { error "the step into $node moved it by [format %.3g $change] V only" }
            set ratio [expr {([dict get $after frequency] - [dict get $before frequency]) / [dict get $before frequency]}]
            dict set result $node [expr {$ratio / $change}]
        }
    }
    return $result
}

# Time average of a sampled signal between two times.
proc jitter::mean {times values start end} {
    set total 0.0
    set previous {}
    foreach time $times value $values {
        if {$previous ne {}} {
            lassign $previous t0 v0
            set a [expr {max($t0, $start)}]
            set b [expr {min($time, $end)}]
            if {$b > $a} {
                set va [expr {$v0 + ($value - $v0) * ($a - $t0) / ($time - $t0)}]
                set vb [expr {$v0 + ($value - $v0) * ($b - $t0) / ($time - $t0)}]
                set total [expr {$total + ($va + $vb) / 2 * ($b - $a)}]
            }
        }
        set previous [list $time $value]
    }
    return [expr {$total / ($end - $start)}]
}

# ------------------------------------------------------------------ noise decks
# An analysis is {name node levels sources current}.  Each holds every node
# at its level, runs .noise on the current into one of them, and with
# current set also prints that holder's DC current.  A free node is left
# unheld, and .noise then reads its voltage.  Nodesets come from an initial
# solution of the whole deck at the same code.
proc jitter::noise_deck {folder name code analyses {free {}} {point {}}} {
    variable noise_sweep
    variable port_sweep
    variable held
    lassign $code band fine
    lassign [lindex $analyses 0] first node levels sources
    set options [dict merge $sources [dict create band $band fine $fine dtc 64 \
        probes [file join $folder probes.spice] hold $levels free $free]]
    if {$point ne {}} {
        dict set options nodesets [jitter::nodesets $point 0 [lsearch -all -inline -not -exact $held $free]]
    }
    foreach source {ref sel selb ckdiv} {
        dict set options $source "DC [dict get $sources $source]"
    }
    set text [jitter::netlist "noise, band $band fine $fine" $options]
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    foreach analysis $analyses {
        lassign $analysis label node levels sources current
        foreach held_node $held {
            if {$held_node eq $free} continue
            append text "alter vhold_$held_node dc = [dict get $levels $held_node]\n"
        }
        foreach {source vector} {ref vreference sel vsel selb vselb ckdiv vckdiv} {
            append text "alter $vector dc = [dict get $sources $source]\n"
        }
        if {$current} {
            append text "op\nlet hold_$label = i(vhold_$node)\nprint hold_$label\n"
        }
        set output [expr {$node eq $free ? "v($node)" : "v(sense_$node)"}]
        set sweep [expr {$free eq {} ? $noise_sweep : $port_sweep}]
        append text "noise $output vprobe $sweep\n"
        append text "setplot previous\n"
        append text "wrdata $label.txt onoise_spectrum\n"
        append text "destroy all\n"
    }
    append text ".endc\n.end\n"
    return [list $folder $name $text]
}

# Two columns, frequency and noise density, as wrdata writes them.
proc jitter::spectrum {path} {
    if {![file readable $path]} { error "cannot read noise spectrum $path" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set frequencies {}
    set densities {}
    if {[string is double -strict [lindex [lindex $lines 0] 0]]} {
        error "$path has no vector names in its first line"
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2} { error "$path: garbled line \"$line\"" }
        lassign $line frequency density
        measure::numbers $path [list $frequency $density]
        lappend frequencies $frequency
        lappend densities $density
    }
    if {[llength $frequencies] < 8} { error "$path holds [llength $frequencies] points" }
    measure::increasing "frequency in $path" $frequencies
    return [list $frequencies $densities]
}

# ------------------------------------------------------------------ budget input
proc jitter::json_list {values} {
    return "\[[join [lmap value $values {format %.6e $value}] ", "]\]"
}

proc jitter::json_spectrum {spectrum} {
    lassign $spectrum frequencies densities
    return "\"frequency\": [jitter::json_list $frequencies], \"density\": [jitter::json_list $densities]"
}
