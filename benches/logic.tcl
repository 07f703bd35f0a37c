# ==============================================================================
# logic.tcl -- logic testbench and reset test under Icarus
# ==============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spice.tcl]

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set folder $::env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

set modules {
    crisp_digital crisp_seq crisp_dlf crisp_trim crisp_lock crisp_refloss
    crisp_regs crisp_refmon crisp_count crisp_handshake crisp_sync crisp_reset_sync
}
set sources {}
foreach module $modules {
    lappend sources [file join $root rtl $module.sv]
}

# The logic testbench runs as four groups so that a crash names its group.
set groups {start range stop host}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# ------------------------------------------------------------------ build
proc build {name top bench} {
    global folder sources
    set image [file join $folder $name.vvp]
    set log   [file join $folder $name.build.log]
    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$sources $bench >& $log}]} {
        fail "iverilog could not build $top (see $log)"
    }
    return $image
}

# ------------------------------------------------------------------ run
# Returns the figures a run printed, after checking that it reached its end.
proc run {image arguments marker} {
    global folder
    set name [file rootname [file tail $image]]
    if {[llength $arguments] > 0} {
        append name . [string map {+ "" = _} [join $arguments _]]
    }
    set log [file join $folder $name.log]
    set status [catch {exec timeout 300 vvp -n $image {*}$arguments >& $log}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        fail "vvp $arguments exited with an error (see $log)"
    }
    if {[string first $marker $text] < 0} {
        fail "vvp $arguments did not finish its cases (see $log)"
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^FAIL } $line]} {
            puts stderr $line
        } elseif {[regexp {^([a-z_0-9]+) = (-?[0-9.]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set logic [build crisp_digital_tb crisp_digital_tb [file join $root tests rtl crisp_digital_tb.sv]]
set reset [build crisp_reset_tb crisp_reset_tb [file join $root tests rtl crisp_reset_tb.sv]]

set failures 0
set results {}
foreach group $groups {
    set figures [run $logic [list +group=$group] "finished $group"]
    if {![dict exists $figures failures]} { fail "group $group printed no failure count" }
    incr failures [dict get $figures failures]
    dict unset figures failures
    dict unset figures checks
    set results [dict merge $results $figures]
}
set figures [run $reset {} "finished reset"]
if {![dict exists $figures reset_unknowns]} { fail "the reset test printed no count" }
set results [dict merge $results $figures]
if {![dict exists $results range_error_held]} { fail "the range cases printed no verdict" }

# ------------------------------------------------------------------ figures
puts "failures = $failures"
foreach name [lsort [dict keys $results]] {
    puts "$name = [dict get $results $name]"
}
spice::cost
