# Worst slacks of the finished brr_cal at one corner, on freshly extracted parasitics
read_liberty $::env(LIBERTY)
read_db $::env(ODB)

# via resistance
# The platform's setRC.tcl leaves its own via values in the database. Extraction
# takes those of the technology LEF instead, as sign-off does.
set lef [open $::env(TECH_LEF)]
set layer ""
set cut 0
while {[gets $lef line] >= 0} {
    regsub {#.*} $line "" line
    if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line -> layer]} {
        set cut 0
    } elseif {[regexp {^\s*TYPE\s+CUT\s*;} $line]} {
        set cut 1
    } elseif {$cut && [regexp {^\s*RESISTANCE\s+([\d.eE+-]+)\s*;} $line -> ohms]} {
        [[ord::get_db_tech] findLayer $layer] setResistance $ohms
    }
}
close $lef

# parasitics
# The kit's rules are nominal only, so the capacitance unit of the SPEF is
# scaled to the corner (SPEF_SCALE) before it is read.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $::env(SPEF)
write_spef $spef
set file [open $spef]
set text [read $file]
close $file
if {[string first "*C_UNIT 1 PF" $text] < 0 || [string first "*D_NET" $text] < 0} {
    error "no capacitance unit or no routed net in $spef"
}
set file [open $spef w]
puts -nonewline $file [string map [list "*C_UNIT 1 PF" "*C_UNIT $::env(SPEF_SCALE) PF"] $text]
close $file
read_spef $spef

# constraints
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# results
with_output_to_variable unchecked { check_setup -verbose }
if {[string trim $unchecked] ne ""} {
    puts $unchecked
    error "the constraints leave paths unchecked"
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no constrained path for $name"
    }
    puts "$name = [format %.3f $slack]"
}
