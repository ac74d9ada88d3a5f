# rowlock_logic synthesis on ASAP7

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build synth]
file mkdir $out

if {![info exists ::env(FLOW_HOME)]} {
    error "FLOW_HOME is not set, so the ASAP7 Liberty files cannot be found"
}
set lib_dir [file join $::env(FLOW_HOME) platforms asap7 lib NLDM]

# Slow corner NLDM libraries, RVT, as the flow lists them for WC
set seq_lib [file join $lib_dir asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib]
set libs [list $seq_lib]
foreach group {AO_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 OA_RVT_SS_nldm_211120 SIMPLE_RVT_SS_nldm_211120} {
    lappend libs [file join $lib_dir asap7sc7p5t_$group.lib.gz]
}
foreach lib $libs {
    if {![file exists $lib]} {
        error "missing Liberty file $lib"
    }
}

# clk_word period in ps, as the flow times it
set period 1968

# Cells the flow keeps out of synthesis
set dont_use {}
foreach pattern {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*} {
    lappend dont_use -dont_use $pattern
}
set lib_args {}
foreach lib $libs {
    lappend lib_args -liberty $lib
}

# Read the design
set sources [lsort [glob [file join $root rtl *.sv]]]
puts "reading [llength $sources] sources with the slow corner libraries"
read_liberty -lib {*}$libs
read_slang --top rowlock_logic {*}$sources
hierarchy -check -top rowlock_logic

# Fail on any inferred latch. The slang front end turns an incomplete
# always_comb into a feedback loop rather than a latch cell, so loops fail too.
puts "checking for latches"
yosys proc
set latches [file join $out latches.txt]
tee -q -o $latches select -list t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*
set text [string trim [read [set handle [open $latches]]]]
close $handle
if {$text ne ""} {
    error "latch inferred:\n$text"
}
set checked [file join $out check.txt]
tee -q -o $checked check
set text [read [set handle [open $checked]]]
close $handle
set loops [regexp -all {found logic loop} $text]
if {$loops > 0} {
    error "latch inferred: $loops feedback loops in combinational logic (see $checked)"
}
if {![regexp {Found and reported 0 problems} $text]} {
    error "design check failed (see $checked)"
}
puts "latches = 0"

# Map to the kit's cells with the flow's timing-driven ABC script
set abc_script [file join $::env(FLOW_HOME) scripts abc_speed.script]
if {![file exists $abc_script]} {
    error "missing ABC script $abc_script"
}

# Drive and load ABC's outputs as the flow's ASAP7 platform does
set constraints [file join $out abc.constr]
set handle [open $constraints w]
puts $handle "set_driving_cell BUFx2_ASAP7_75t_R\nset_load 3.898"
close $handle

puts "mapping to ASAP7 cells"
synth -top rowlock_logic -flatten
dfflibmap -liberty $seq_lib {*}$dont_use
opt
setundef -zero
abc -script $abc_script -D $period -constr $constraints {*}$lib_args {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L

# Check the result and count it
check -assert -mapped
select -assert-none t:DHL* t:DLL*
tee -q -o [file join $out stat.txt] stat {*}$lib_args
write_verilog -noattr [file join $out rowlock_logic.v]

set text [read [set handle [open [file join $out stat.txt]]]]
close $handle
if {![regexp {\n\s*(\d+)\s+[0-9.]+\s+cells\s*\n} $text -> cells]} {
    error "cell count not found in the statistics"
}
regexp {Chip area for (?:top )?module[^:]*:\s*([0-9.]+)} $text -> area
puts $text
puts "cells = $cells"
if {[info exists area]} {
    puts "area_um2 = $area"
}
