# Timing of the routed counter at one corner, loaded alone, for benches/flow.py.
# openroad -no_init -exit flow/timing.tcl, with COUNTER_ODB, COUNTER_SDC, COUNTER_LIB, COUNTER_RCX,
# COUNTER_RC_SCALE (wire RC against the rules' nominal) and COUNTER_SPEF (written here).
# Prints one line a timing endpoint, its worst path:
#   setup|hold KIND PIN SLACK_NS
# with KIND register, latch, gate (the clock gate's check), output, recovery or removal, and
# 'check_setup: ...' for each line that check_setup -verbose reports.
# A latch that borrows has slack 0 by OpenSTA's account; its line gives instead the time left
# before the latch closes (max borrow less actual borrow), and its paths onward carry the borrow.

read_liberty $::env(COUNTER_LIB)
if {abs([sta::unit_scale time] - 1e-9) > 1e-12} { error "the Liberty's time unit is not 1 ns" }
read_db $::env(COUNTER_ODB)
read_sdc $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(COUNTER_RCX)
set scale $::env(COUNTER_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(COUNTER_SPEF)
read_spef $::env(COUNTER_SPEF)

sta::redirect_string_begin
check_setup -verbose
set unchecked [sta::redirect_string_end]
foreach line [split $unchecked "\n"] {
    if {[string trim $line] ne ""} { puts "check_setup: $line" }
}

proc kind {path_end} {
    set role [$path_end check_role]
    if {[$path_end is_gated_clock]} { return gate }
    if {[$path_end is_latch_check]} { return latch }
    if {[$path_end is_output_delay]} { return output }
    if {$role in {recovery removal}} { return $role }
    if {$role in {setup hold}} { return register }
    error "unknown timing check '$role' at [get_full_name [[$path_end vertex] pin]]"
}

proc latch_margin {pin slack} {
    sta::redirect_string_begin
    report_checks -path_delay max -to $pin -format full -digits 4
    set text [sta::redirect_string_end]
    set most [regexp {max time borrow\s+(\S+)} $text -> most_ns]
    set used [regexp {actual time borrow\s+(\S+)} $text -> used_ns]
    if {$most && $used} { return [expr {$slack + $most_ns - $used_ns}] }
    # A latch that borrows nothing keeps its slack to the opening edge, less than its margin.
    if {!$most && !$used && $slack > 0} { return $slack }
    error "time borrowing at the latch [get_full_name $pin] not read from its report"
}

# A report while path ends are held frees them, so each side's ends are read out first.
foreach {side delay} {setup max hold min} {
    set rows {}
    foreach path_end [find_timing_paths -path_delay $delay -group_path_count 100000 \
                          -endpoint_path_count 1 -unique_paths_to_endpoint -sort_by_slack] {
        set pin [[$path_end vertex] pin]
        lappend rows [list [kind $path_end] $pin [sta::time_sta_ui [$path_end slack]]]
    }
    foreach row $rows {
        lassign $row kind pin slack
        if {$kind eq "latch" && $side eq "setup"} { set slack [latch_margin $pin $slack] }
        puts [format "%s %s %s %.4f" $side $kind [get_full_name $pin] $slack]
    }
}
