# Final slacks at one library corner

foreach name {ROWLOCK_ODB ROWLOCK_SPEF ROWLOCK_SDC ROWLOCK_LIBS ROWLOCK_DERATE_PERCENT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

# Load the routed design and its parasitics
foreach lib $::env(ROWLOCK_LIBS) {
    read_liberty $lib
}
read_db $::env(ROWLOCK_ODB)
read_spef $::env(ROWLOCK_SPEF)
set ::clock_tree_built 1
source $::env(ROWLOCK_SDC)

# Clock tree delay to every register clock pin, latest and earliest
# The earlier of the two transitions is the one that counts from the edge at
# time 0, for registers behind a clock inverter too.
proc clock_arrivals {} {
    set arrivals {}
    foreach pin [get_pins -of_objects [all_registers] -filter "is_clock"] {
        set late [expr {min([get_property $pin arrival_max_rise], [get_property $pin arrival_max_fall])}]
        set early [expr {min([get_property $pin arrival_min_rise], [get_property $pin arrival_min_fall])}]
        if {$late <= 0 || $early <= 0} {
            error "no clock tree delay at [get_full_name $pin]"
        }
        lappend arrivals [list $late $early]
    }
    return $arrivals
}

# Apply the derate, and read it back from the clock tree's delays
unset_timing_derate
set plain [clock_arrivals]
set factor [expr {$::env(ROWLOCK_DERATE_PERCENT) / 100.0}]
set_timing_derate -early [expr {1.0 - $factor}]
set_timing_derate -late [expr {1.0 + $factor}]
set derated [clock_arrivals]
if {[llength $plain] == 0 || [llength $plain] != [llength $derated]} {
    error "no clock arrivals to read the derate from"
}
set late_least 1e9
set early_most 0
foreach before $plain after $derated {
    set late_least [expr {min($late_least, [lindex $after 0] / [lindex $before 0])}]
    set early_most [expr {max($early_most, [lindex $after 1] / [lindex $before 1])}]
}

puts "== units =="
report_units
puts "== derate =="
puts "late [format %.5f $late_least]"
puts "early [format %.5f $early_most]"
puts "registers [llength $plain]"
puts "== setup =="
report_checks -path_delay max -group_path_count 1 -format full -digits 2
puts "== hold =="
report_checks -path_delay min -group_path_count 1 -format full -digits 2
puts "== kept =="
set driven [dict create rise 0 hold 0 fall 0]
foreach net [[ord::get_db_block] getNets] {
    if {![regexp {^loop\.(rise|hold|fall)\\?\[\d+\\?\]$} [$net getName] -> outcome]} {
        continue
    }
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            dict incr driven $outcome
            break
        }
    }
}
dict for {outcome count} $driven {
    puts "$outcome $count"
}
puts "== end =="
