# ==============================================================================
# make_plots.tcl -- DCO tuning, capture and lock plots for the datasheet
# ==============================================================================
# Reads the tt runs of the dco and capture benches and of make lock under
# build/signoff, running a bench first where its folder is missing, and
# writes PNGs into doc/plots.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source benches/lib/measure.tcl

set configs {dco signoff/crisp-inject.toml capture signoff/crisp-inject.toml lock benches/long.toml}
set out    [file join build plots]
file mkdir $out

proc run_folder {bench} {
    global configs
    set config [dict get $configs $bench]
    set folder [file join build signoff crisp-inject.sim.$bench spec $bench tt]
    if {![file exists [file join $folder command.log]]} {
        exec signoff sim $config $bench --corner tt >@ stdout 2>@ stderr
    }
    if {![file exists [file join $folder command.log]]} { error "no $bench run at tt in $folder" }
    return $folder
}

proc figures {folder} {
    set channel [open [file join $folder command.log]]
    set values [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^([a-z0-9_]+) = ([-+0-9.eE]+)$} $line -> name value]} { dict set values $name $value }
    }
    close $channel
    return $values
}

proc gnuplot {script} {
    set channel [open |[list gnuplot] w]
    puts $channel $script
    close $channel
}

# Plots to draw, all by default: dco, capture, loop.  A run folder of make
# lock may follow "loop", for a run made elsewhere.
set wanted [expr {$argc > 0 ? [lindex $argv 0] : {dco capture loop}}]
set loop_folder [lindex $argv 1]

# ------------------------------------------------------------------ tuning curves
if {"dco" in $wanted} {
set values [figures [run_folder dco]]
set channel [open [file join $out tuning.dat] w]
for {set band 0} {$band < 32} {incr band} {
    set key [format band%02d $band]
    foreach name [list ${key}_lo_mhz ${key}_hi_mhz] {
        if {![dict exists $values $name]} { error "the dco run printed no $name" }
    }
    puts $channel "0 [dict get $values ${key}_lo_mhz]"
    puts $channel "1023 [dict get $values ${key}_hi_mhz]"
    puts $channel "\n"
}
close $channel
gnuplot [string map [list @DATA [file join $out tuning.dat] @PNG doc/plots/dco_tuning_tt.png] {
    set terminal png size 640,420
    set output "@PNG"
    set title "DCO tuning, 32 bands, fine code ends (dco bench, tt, schematic)"
    set xlabel "fine code"
    set ylabel "frequency (MHz)"
    set xrange [0:1023]
    set grid
    set key off
    set arrow from 0,400 to 1023,400 nohead dt 2
    set arrow from 0,800 to 1023,800 nohead dt 2
    plot "@DATA" using 1:2 with linespoints lw 1 pt 7 ps 0.4
}]
}

# ------------------------------------------------------------------ capture sweep
# The capture bench prints one line a sweep step: the reference's place and
# CK's rise, both against the ring's natural rise in % of T.
if {"capture" in $wanted} {
set channel [open [file join [run_folder capture] command.log]]
set text [read $channel]
close $channel
set points [dict create 8 {} 16 {}]
foreach line [split $text \n] {
    if {[regexp {^sweep at N (\d+): reference\s+([-+0-9.]+)% of T from the locked point, CK rise\s+([-+0-9.]+)% of T} $line -> ratio reference rise]} {
        dict lappend points $ratio [list $reference $rise]
    }
}
foreach ratio {8 16} {
    if {[llength [dict get $points $ratio]] < 10} { error "the capture run printed too few sweep steps at N = $ratio" }
    set channel [open [file join $out capture_$ratio.dat] w]
    foreach point [lsort -real -index 0 [dict get $points $ratio]] { puts $channel [join $point] }
    close $channel
}
gnuplot [string map [list @DATA8 [file join $out capture_8.dat] @DATA16 [file join $out capture_16.dat] @PNG doc/plots/capture_tt.png] {
    set terminal png size 640,420
    set output "@PNG"
    set title "CK's rise against the reference's place (capture bench, tt, schematic)"
    set xlabel "reference against the natural rise (% of T)"
    set ylabel "CK rise against the natural rise (% of T)"
    set grid
    set key top left
    plot "@DATA8" using 1:2 with linespoints pt 7 ps 0.5 title "N = 8", \
         "@DATA16" using 1:2 with linespoints pt 5 ps 0.5 title "N = 16", \
         x with lines dt 2 title "slope 1"
}]
}

# ------------------------------------------------------------------ lock transient
if {"loop" in $wanted} {
set folder [expr {$loop_folder ne "" ? $loop_folder : [run_folder lock]}]
set blocks "transistors"
set swapped [file join $folder crisp_mdll_behavioural.spice]
if {[file exists $swapped]} {
    set channel [open $swapped]
    set names [lsort -unique [regexp -all -inline {crisp_[a-z]+_model} [read $channel]]]
    close $channel
    set blocks "transistors, behavioural [join [lmap name $names {string range $name 6 end-6}] {, }]"
}
set wave [measure::wave [file join $folder closed loop.txt]]
set times [dict get $wave time]
set channel [open [file join $folder closed loop.sp]]
if {![regexp {Vrail vdd 0 ([0-9.]+)} [read $channel] -> vdd]} { error "no supply in the loop run's deck" }
close $channel
set clocks [measure::crossings $times [dict get $wave v(xtop.refd)] [expr {$vdd / 2}] rise]
set edges  [measure::crossings $times [dict get $wave v(xtop.edged)] [expr {$vdd / 2}] rise]
set channel [open [file join $out lock.dat] w]
foreach clock $clocks {
    set nearest {}
    foreach edge $edges {
        if {$nearest eq {} || abs($edge - $clock) < abs($nearest - $clock)} { set nearest $edge }
    }
    set index [lsearch -sorted -real -bisect $times [expr {$clock + 5e-9}]]
    puts $channel [format "%.4f %.2f %.1f" [expr {$clock * 1e6}] [expr {($nearest - $clock) * 1e12}] \
        [lindex [dict get $wave v(code)] $index]]
}
close $channel
gnuplot [string map [list @DATA [file join $out lock.dat] @PNG doc/plots/lock_tt.png @BLOCKS $blocks] {
    set terminal png size 640,480
    set output "@PNG"
    set multiplot layout 2,1 title "Lock from a 200 ps phase error, N = 16 (make lock, tt, @BLOCKS)"
    set grid
    set key off
    set ylabel "phase error (ps)"
    set yrange [-400:400]
    plot "@DATA" using 1:2 with linespoints pt 7 ps 0.4
    set autoscale y
    set xlabel "time (us)"
    set ylabel "fine code"
    plot "@DATA" using 1:3 with steps
    unset multiplot
}]
}
puts "plots written to doc/plots"
