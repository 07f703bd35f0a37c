# ==============================================================================
# spice.tcl -- ngspice runs for the bench scripts
# ==============================================================================

namespace eval spice {
    variable jobs    0
    variable started [clock milliseconds]
}

# ------------------------------------------------------------------ environment

proc spice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run the bench through signoff"
    }
    return $::env($name)
}

proc spice::corner {} { return [spice::env SIGNOFF_CORNER] }
proc spice::vdd {}    { return [spice::env SIGNOFF_VDD] }
proc spice::dir {}    { return [spice::env SIGNOFF_DIR] }

# The header holds the corner's models, temperature and supply; the netlist
# holds the cells under test.  Every deck includes both.
proc spice::includes {} {
    set header  [spice::env SIGNOFF_HEADER]
    set netlist [spice::env SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "cannot read $path" }
    }
    return ".include \"$header\"\n.include \"$netlist\"\n"
}

# Parallel runs share the machine with the other corners.
proc spice::jobs {} {
    variable jobs
    if {$jobs > 0} { return $jobs }
    if {[info exists ::env(CRISP_JOBS)] && [string is integer -strict $::env(CRISP_JOBS)]} {
        set jobs $::env(CRISP_JOBS)
    } else {
        set cores 2
        catch {set cores [exec nproc]}
        set jobs [expr {max(1, $cores / 3)}]
    }
    return $jobs
}

# ------------------------------------------------------------------ decks

# An ngspice started in the folder reads .spiceinit as it comes up, so the
# file is never rewritten in place: a session opened beside a starting one
# would otherwise read it half written and run without the kit's settings.
proc spice::spiceinit {folder} {
    set text "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
    set path [file join $folder .spiceinit]
    if {[file exists $path]} {
        set channel [open $path]
        set old [read $channel]
        close $channel
        if {$old eq $text} return
    }
    set temporary [file join $folder .spiceinit.[pid]]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# ngspice's note when it started without the settings above
proc spice::unset_line {line} {
    return [regexp {No compatibility mode selected} $line]
}

proc spice::write {folder name text} {
    file mkdir $folder
    spice::spiceinit $folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ------------------------------------------------------------------ runs

# Runs every deck of the list {folder name text} side by side, at most
# [spice::jobs] at once, and returns the logs in the same order.  Any ngspice
# error fails the whole batch, except lines that match one of the tolerated
# patterns.
proc spice::batch {decks {tolerated {}}} {
    set pending {}
    foreach deck $decks {
        lassign $deck folder name text
        lappend pending [list [spice::write $folder $name $text] $folder $name]
    }

    set running {}
    set started {}
    set logs [dict create]
    set index 0
    while {$index < [llength $pending] || [llength $running] > 0} {
        while {$index < [llength $pending] && [llength $running] < [spice::jobs]} {
            lassign [lindex $pending $index] path folder name
            file delete -force [file join $folder $name.rc] [file join $folder $name.log]
            file delete -force [file join $folder $name.cpu]
            set pid [exec sh -c "cd '$folder' && ngspice -b '$name.sp' > '$name.log' 2>&1; echo \$? > '$name.rc'; times > '$name.cpu'" &]
            lappend running [list $pid $index $folder $name]
            lappend started $pid
            incr index
        }
        after 100
        set still {}
        foreach entry $running {
            lassign $entry pid slot folder name
            set rc [file join $folder $name.rc]
            set cpu [file join $folder $name.cpu]
            if {[file exists $rc] && [file size $rc] > 0 && [file exists $cpu] && [file size $cpu] > 0} {
                dict set logs $slot [spice::finish $folder $name $tolerated]
            } else {
                lappend still $entry
            }
        }
        set running $still
    }
    spice::reap $started
    set result {}
    for {set slot 0} {$slot < [llength $pending]} {incr slot} {
        lappend result [dict get $logs $slot]
    }
    return $result
}

# A background run's CPU time counts as the script's only once it is reaped,
# so each is waited for until it has exited and an exec then reaps them all.
proc spice::reap {pids} {
    foreach pid $pids {
        while {![catch {open /proc/$pid/stat} channel]} {
            set stat [read $channel]
            close $channel
            if {[lindex [string range $stat [expr {[string last ")" $stat] + 2}] end] 0] eq "Z"} break
            after 20
        }
    }
    exec true
}

proc spice::run {folder name text} {
    return [lindex [spice::batch [list [list $folder $name $text]]] 0]
}

proc spice::tolerated {line patterns} {
    foreach pattern $patterns {
        if {[regexp $pattern $line]} { return 1 }
    }
    return 0
}

proc spice::finish {folder name {tolerated {}}} {
    set channel [open [file join $folder $name.rc]]
    set rc [string trim [read $channel]]
    close $channel
    set channel [open [file join $folder $name.log]]
    set log [read $channel]
    close $channel
    if {$rc ne "0"} {
        error "ngspice failed on $folder/$name.sp (exit $rc)"
    }
    foreach line [split $log \n] {
        if {[spice::unset_line $line]} {
            error "ngspice ran $folder/$name.sp without the folder's .spiceinit"
        }
        if {[spice::tolerated $line $tolerated]} continue
        if {[regexp -nocase {^\s*(error|fatal)\y} $line] || [regexp {doAnalyses: } $line]
            || [regexp -nocase {timestep too small} $line]} {
            error "ngspice error in $folder/$name.sp: $line"
        }
    }
    return $log
}

# ------------------------------------------------------------------ sessions
# One ngspice process kept open on one deck, so that a search makes many
# analyses of one circuit, and of one mismatch draw, without parsing it
# again.  Commands go in through a pipe; each batch ends with an echo that
# marks where its output stops.  The whole output goes to NAME.log.
proc spice::open_session {folder name text} {
    spice::write $folder $name $text
    set channel [open "|sh -c {cd '$folder' && exec ngspice -p '$name.sp' 2>&1}" r+]
    fconfigure $channel -buffering line
    set log [open [file join $folder $name.log] w]
    return [dict create channel $channel log $log folder $folder name $name batch 0]
}

proc spice::send {session commands} {
    set channel [dict get $session channel]
    foreach command $commands { puts $channel $command }
    puts $channel "echo @@end"
}

# Reads to the end of the batch sent last.  Any ngspice error fails it.
proc spice::collect {session} {
    set channel [dict get $session channel]
    set log [dict get $session log]
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            if {[eof $channel]} {
                error "ngspice ended in session [dict get $session name] before its batch was done"
            }
            continue
        }
        puts $log $line
        if {[string trim $line] eq "@@end"} break
        lappend lines $line
        # A stop that the batch asked for is reported like an error.
        if {[regexp {doAnalyses: pause requested} $line]} continue
        if {[spice::unset_line $line]} {
            error "ngspice session [dict get $session name] started without the folder's .spiceinit"
        }
        if {[regexp -nocase {^\s*(error|fatal)\y} $line] || [regexp {doAnalyses: } $line]
            || [regexp -nocase {timestep too small} $line]} {
            error "ngspice error in session [dict get $session name]: $line"
        }
    }
    flush $log
    return $lines
}

# CPU seconds of a session's ngspice so far
proc spice::session_cpu {session} {
    set channel [open /proc/[lindex [pid [dict get $session channel]] end]/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    return [expr {([lindex $fields 11] + [lindex $fields 12]) / double([exec getconf CLK_TCK])}]
}

# Every "Initial Transient Solution" table in a run's output lines, as one
# {node value ...} list each, node voltages only.
proc spice::initial_solutions {lines} {
    set solutions {}
    set point {}
    set state idle
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "Initial Transient Solution"} {
            set state header
            set point {}
            continue
        }
        if {$state eq "header"} {
            if {[regexp {^-+\s+-+$} $line]} { set state table }
            continue
        }
        if {$state ne "table"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            lappend solutions $point
            set state idle
            continue
        }
        lassign $fields node value
        if {[regexp {^[a-z][a-z0-9_.]*$} $node] && [string is double -strict $value]} {
            lappend point $node $value
        }
    }
    if {$state eq "table"} { lappend solutions $point }
    return $solutions
}

proc spice::close_session {session} {
    set channel [dict get $session channel]
    catch {puts $channel quit}
    catch {close $channel}
    close [dict get $session log]
}

# CPU seconds of a finished run, user and system time of ngspice as the
# shell's times builtin reports them for its children.
proc spice::cpu {folder name} {
    set channel [open [file join $folder $name.cpu]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set total 0.0
    foreach field [lindex $lines end] {
        if {![regexp {^(\d+)m([\d.]+)s$} $field -> minutes seconds]} {
            error "cannot read the CPU time of $folder/$name: [lindex $lines end]"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

# ------------------------------------------------------------------ fine code
# The DCO takes the fine code as thermometer lines T1..T15 for its four MSBs
# and binary lines L0..L5, as the logic drives them.
proc spice::fine_ports {} {
    set ports {}
    for {set line 1} {$line <= 15} {incr line} { lappend ports T$line }
    for {set bit 0} {$bit < 6} {incr bit} { lappend ports L$bit }
    return $ports
}

proc spice::fine_nodes {code {high vdd} {low 0}} {
    if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
        error "fine code must be 0..1023, got \"$code\""
    }
    set segments [expr {$code >> 6}]
    set nodes {}
    for {set line 1} {$line <= 15} {incr line} {
        lappend nodes [expr {$segments >= $line ? $high : $low}]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend nodes [expr {($code >> $bit) & 1 ? $high : $low}]
    }
    return $nodes
}

# ------------------------------------------------------------------ results

# "name = value" lines of a log; a measurement that failed is missing, never
# carried over from an earlier run.
proc spice::values {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set values [string tolower $name] $value
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s+(at|from|with|targ)} $line -> name value]
            && [string is double -strict $value]} {
            dict set values [string tolower $name] $value
        }
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=?\s*failed} $line -> name]
            || [regexp -nocase {meas.*\s([A-Za-z_][A-Za-z0-9_]*)\s+failed} $line -> name]} {
            dict unset values [string tolower $name]
        }
    }
    return $values
}

proc spice::value {values name} {
    set key [string tolower $name]
    if {![dict exists $values $key]} { error "measurement $name is missing" }
    return [dict get $values $key]
}

# Figures go to standard output as "name = number", which signoff judges.
proc spice::figure {name value {format %.4g}} {
    puts [format "%s = $format" $name $value]
}

# ------------------------------------------------------------------ cost
# Wall minutes since the script began, and CPU minutes of the script and of
# every process it waited for.
proc spice::cost {} {
    variable started
    exec true
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    set ticks 0
    foreach index {11 12 13 14} { incr ticks [lindex $fields $index] }
    set cpu [expr {double($ticks) / [exec getconf CLK_TCK]}]
    spice::figure run_minutes [expr {([clock milliseconds] - $started) / 60000.0}] %.2f
    spice::figure cpu_minutes [expr {$cpu / 60.0}] %.2f
}
