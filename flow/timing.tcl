# ==========================================================================
#  timing.tcl -- derated slow and fast timing of the routed heron_logic
# ==========================================================================

set results $::env(HERON_FLOW_RESULTS)
set lib_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# --------------------------------------------------------------------------
#  Corners and design
# --------------------------------------------------------------------------
# The kit's Liberty is a later revision than the flow platform's copy that
# timing repair used, so small differences from the flow's own slack are
# expected.

define_corners slow fast
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib

read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# --------------------------------------------------------------------------
#  Worst slack of each corner
# --------------------------------------------------------------------------
# The scene API returns seconds, so each slack is printed in ns.

foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $min_max]
        puts [format "slack %s %s %.4f" $corner $check [expr {$slack * 1e9}]]
    }
}

# --------------------------------------------------------------------------
#  Electrical limits for the log
# --------------------------------------------------------------------------

report_check_types -max_slew -max_capacitance -max_fanout -violators
