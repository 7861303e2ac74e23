# rolux_logic: slack at one library corner, derated, the router's violations and the cells' area
# openroad -no_init -exit flow/report.tcl, from the project's root, with ROLUX_CORNER (slow or fast),
# ROLUX_ODB (the flow's 6_final.odb) and ROLUX_REPORT (the file written; read by benches/logic_flow.py).
# One corner a session: its Liberty alone, parasitics extracted afresh with its RC rules.

set corner $::env(ROLUX_CORNER)
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
switch $corner {
    slow { set liberty $lib/sky130_fd_sc_hd__ss_100C_1v60.lib; set rc max }
    fast { set liberty $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib; set rc min }
    default { error "ROLUX_CORNER is '$corner', not slow or fast" }
}
set out [open $::env(ROLUX_REPORT) w]
puts $out "corner $corner [file tail $liberty] $rc"

read_liberty $liberty
read_db $::env(ROLUX_ODB)

# the detailed router's violations, kept in the database as markers (DRC and its subcategories)
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} { error "the database holds no detailed-route markers" }
set violations [$category getMarkerCount]

# cells with logic (a signal output: fill, taps, decaps and diodes have none), their area against the core's
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    foreach mterm [$master getMTerms] {
        if {[$mterm getIoType] eq "OUTPUT" && [$mterm getSigType] in {SIGNAL CLOCK}} {
            incr cells
            set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
            break
        }
    }
}
set die [$block getDieArea]
set core [$block getCoreArea]
if {$cells == 0 || [$core dx] <= 0 || [$core dy] <= 0} { error "the database holds no cells or no core" }
set util [expr {100.0 * $area / ([$core dx] / double($dbu)) / ([$core dy] / double($dbu))}]

# the kit's resistance per cut (the rules hold none, and the flow's set_layer_rc differs)
set tech [ord::get_db_tech]
dict for {layer ohms} {mcon 9.3 via 4.5 via2 3.41 via3 3.41 via4 0.38} { [$tech findLayer $layer] setResistance $ohms }
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules.$rc.calibre
set spef [file rootname $::env(ROLUX_REPORT)].spef
write_spef $spef
read_spef $spef

set ::clock_tree_built 1
source flow/rolux_logic.sdc
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# a loaded net without parasitics would time as a bare pin
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
foreach {line name} [regexp -all -inline -line {^ (\S+)$} [sta::redirect_string_end]] {
    set net [[get_pins $name] net]
    if {$net eq "NULL"} continue
    set pins [$net connected_pin_iterator]
    while {[$pins has_next]} {
        if {[[$pins next] is_load]} { error "the net of $name has loads and no parasitics" }
    }
    $pins finish
}

# the derate as the timer applies it: the worst register-to-register arrival against its underated value
proc arrival {side pin} {
    set ends [find_timing_paths -path_delay $side -from [all_registers -clock_pins] -to $pin]
    sta::time_sta_ui [[lindex $ends 0] data_arrival_time]
}
foreach side {max min} {
    set ends [find_timing_paths -path_delay $side -from [all_registers -clock_pins] -to [all_registers -data_pins]]
    if {![llength $ends]} { error "no register-to-register path ($side)" }
    set endpin($side) [[lindex $ends 0] pin]
    set derated($side) [arrival $side $endpin($side)]
}
unset_timing_derate
foreach side {max min} { set ratio($side) [expr {$derated($side) / [arrival $side $endpin($side)]}] }
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts $out [format "derate late %.5f early %.5f" $ratio(max) $ratio(min)]

# every constrained endpoint's worst slack: max is setup and recovery, min hold and removal
foreach side {max min} {
    foreach end [find_timing_paths -path_delay $side -group_path_count 1000000 -endpoint_path_count 1] {
        puts $out [format "%s %s %s %.4f" $side [string map {" " _} [$end check_role]] [get_full_name [$end pin]] \
            [sta::time_sta_ui [$end slack]]]
    }
}
puts $out "route_violations $violations"
puts $out "cells $cells"
puts $out [format "area_um2 %.2f" $area]
puts $out [format "die_um %.3f %.3f" [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]]
puts $out [format "util_pct %.2f" $util]
puts $out "end"
close $out
