# ------------------------------------------------------------------------------
# timing.tcl  routed controller at the slow and fast corners
# ------------------------------------------------------------------------------
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set rules   $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
set results $::env(RESULTS)

read_db $results/6_final.odb

# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# parasitics
# ------------------------------------------------------------------------------
# The rules are nominal only, so capacitance is scaled by the spread of the
# kit's max and min rule sets (12 %), slow with max and fast with min.
source $::env(PLATFORM_DIR)/setRC.tcl
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $rules
write_spef nominal.spef

set handle [open nominal.spef]
set nominal [read $handle]
close $handle
if {[string first "*C_UNIT 1 PF" $nominal] < 0 || [string first "*D_NET" $nominal] < 0} {
    error "nominal.spef holds no routed net in pF"
}
foreach {corner scale} {slow 1.12 fast 0.88} {
    set handle [open $corner.spef w]
    puts -nonewline $handle [regsub {\*C_UNIT 1 PF} $nominal "*C_UNIT $scale PF"]
    close $handle
}

# ------------------------------------------------------------------------------
# constraints
# ------------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
read_spef -corner slow slow.spef
read_spef -corner fast fast.spef

# ------------------------------------------------------------------------------
# slack and antennas
# ------------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -violators

foreach corner {slow fast} {
    puts [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner \
        [sta::worst_slack -corner $corner -max] [sta::worst_slack -corner $corner -min]]
}

set antennas [check_antennas -report_file antennas.log]
puts "antenna_violations $antennas"
