# Magic DRC of the brr_core GDS, counted by rule
# On IHP the kit's KLayout deck is the sign-off check. Magic's full rules also flag
# the kit's own npn13G2 cell (ContBar, tie extension), the tap strips beside the MOS
# (tie extension) and the MIM generator's top plate (slots, MIM.e), all clean in the
# kit's deck, so these counts are printed for review and gate nothing.

gds readonly true
gds read build/layout/brr_core.gds
load brr_core
select top cell
drc style drc(full)
drc check
drc catchup
puts "magic_drc_errors = [drc list count total]"
foreach {message boxes} [drc listall why] {
    puts "  [llength $boxes] $message"
}
quit -noprompt
