set corner $::env(CORNER)
set report $::env(REPORT)
set stem [file rootname $report]
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set libs {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}

# wire RC 11 % above nominal at slow and below it at fast, as sign-off extracts
set rc_factor [dict get {slow 1.11 fast 0.89} $corner]

read_liberty $kit_lib/[dict get $libs $corner]
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
write_spef $stem.spef
read_spef $stem.spef

# paths and the constraints as read
write_sdc $stem.sdc
report_checks -path_delay max -digits 4 -format full_clock_expanded > $stem.setup.rpt
report_checks -path_delay min -digits 4 -format full_clock_expanded > $stem.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $stem.drv.rpt
check_setup -verbose > $stem.check.rpt

report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report

set out [open $report a]
puts $out "max_slew_violations [sta::max_slew_violation_count]"
puts $out "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $out "max_fanout_violations [sta::max_fanout_violation_count]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[$net getITermCount] + [$net getBTermCount] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts $out "unrouted_nets $unrouted"

# cell census
set census [dict create cells 0 fill_cells 0 decap_cells 0]
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {[string match sg13g2_fill_* $master]} {
        dict incr census fill_cells
    } elseif {[string match sg13g2_decap_* $master]} {
        dict incr census decap_cells
    } else {
        dict incr census cells
    }
}
dict for {name count} $census { puts $out "$name $count" }
puts $out "flip_flops [llength [all_registers -edge_triggered]]"
puts $out "latches [llength [all_registers -level_sensitive]]"
puts $out "end"
close $out
