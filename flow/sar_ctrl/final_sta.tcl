# ---------------------------------------------------------------------------
# final_sta.tcl   one-corner timing and power of the routed block
# ---------------------------------------------------------------------------
foreach name {CTRL_ODB CTRL_SPEF CTRL_LIBERTY CTRL_SDC_FILE CTRL_REPORT CTRL_ANALYSIS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "final_sta: $name is not set"
        exit 1
    }
}

# ---------------------------------------------------------------------------
# Design, one Liberty corner and parasitics
# ---------------------------------------------------------------------------
read_db      $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIBERTY)
read_spef    $::env(CTRL_SPEF)

set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)
set_propagated_clock [all_clocks]

# set_load in the SDC is timed wrongly until the SPEF is read again
read_spef $::env(CTRL_SPEF)

set report $::env(CTRL_REPORT)
file delete -force $report

proc note {report line} {
    set file [open $report a]
    puts $file $line
    close $file
}

note $report "liberty $::env(CTRL_LIBERTY)"

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------
if {$::env(CTRL_ANALYSIS) eq "timing"} {
    report_worst_slack -max -digits 4 >> $report
    report_worst_slack -min -digits 4 >> $report

    # Worst slack by kind of path end; the clock gate's are its data checks
    set gate_pin [get_full_name $gate_enable]
    note $report "clock gate [get_full_name $gate_clock] $gate_pin"
    foreach side {max min} {
        foreach kind {gating latch other} {
            set count($kind) 0
            set slack($kind) -
        }
        set ends [find_timing_paths -path_delay $side -group_path_count 100000 \
            -endpoint_path_count 1]
        foreach end $ends {
            if {[$end is_gated_clock]
                || ([$end is_data_check] && [get_full_name [$end pin]] eq $gate_pin)} {
                set kind gating
            } elseif {[$end is_latch_check]} {
                set kind latch
            } else {
                set kind other
            }
            set value [sta::time_sta_ui [$end slack]]
            incr count($kind)
            if {$slack($kind) eq "-" || $value < $slack($kind)} { set slack($kind) $value }
        }
        foreach kind {gating latch other} {
            set shown [expr {$slack($kind) eq "-" ? "-" : [format %.4f $slack($kind)]}]
            note $report "check $side $kind $count($kind) $shown"
        }
    }

    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 >> $report
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 >> $report
    report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
}

# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------
# comp and pg are taken to toggle on one clock cycle in ten (comp changes at
# most once in each of the six decisions, and pg once), and OpenSTA carries
# that through the logic. clk, its tree and phi_clk run at 1 MHz throughout,
# as through the search.
if {$::env(CTRL_ANALYSIS) eq "power"} {
    set_power_activity -input -activity 0.1
    report_power -digits 6 >> $report
    report_design_area >> $report
    note $report "instances [llength [get_cells *]]"
}

exit 0
