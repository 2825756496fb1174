# ============================================================================
# corner.tcl  -  routed logic timed at one library corner
# ============================================================================

read_liberty $::env(FIGURES_LIBERTY)
read_db $::env(FIGURES_ODB)
read_sdc $::env(FIGURES_SDC)
read_spef $::env(FIGURES_SPEF)
set_propagated_clock [all_clocks]

proc ns {seconds} {
    return [sta::format_time $seconds 4]
}

# every register and output must be timed
set expected [expr {[llength [all_registers -cells]] + [llength [all_outputs]]}]
foreach delay {max min} {
    set ends [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1]
    if {[llength $ends] != $expected} {
        error "$delay paths end at [llength $ends] points where $expected are constrained"
    }
}

set setup [ns [sta::worst_slack_cmd max]]
set hold [ns [sta::worst_slack_cmd min]]

# library hold of the flip-flops that capture the raw bits, both data edges
set raw_bits [get_ports {b1hi b1lo b2hi b2lo b3hi b3lo b4hi b4lo fhi fmid flo}]
set captures [find_timing_paths -from $raw_bits -path_delay min \
                  -group_path_count 1000 -endpoint_path_count 2]
set capture_pins {}
set ff_hold {}
foreach path_end $captures {
    if {[$path_end check_role] ne "hold"} {
        error "a raw bit ends at [get_full_name [[$path_end vertex] pin]] without a hold check"
    }
    lappend capture_pins [get_full_name [[$path_end vertex] pin]]
    if {$ff_hold eq "" || [$path_end margin] > $ff_hold} {
        set ff_hold [$path_end margin]
    }
}
set capture_pins [lsort -unique $capture_pins]
if {[llength $capture_pins] != 11 || [llength $captures] != 22} {
    error "raw bits reach [llength $capture_pins] flip-flops by [llength $captures] paths, not 11 by 22"
}

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![[$inst getMaster] isFiller]} {
        incr cells
    }
}

set out [open $::env(FIGURES_OUT) w]
puts $out "setup_slack_ns = $setup"
puts $out "hold_slack_ns = $hold"
puts $out "ff_hold_ns = [ns $ff_hold]"
puts $out "cells = $cells"
close $out
