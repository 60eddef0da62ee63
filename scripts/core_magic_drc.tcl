# Magic DRC of the brr_core GDS, written out for scripts/magic_drc_places.py
# On IHP the kit's KLayout deck is the sign-off check. Magic's full rules also flag the
# kit's npn13G2 cell and the MIM generator's cell, so the errors are sorted by place:
# inside a kit cell and made by that cell alone, or in the core's own drawing.

set dir build/layout
if {[info exists env(CORE_DIR)]} {set dir $env(CORE_DIR)}
file delete $dir/magic_drc.txt
if {![file readable $dir/brr_core.gds]} {
    puts "no $dir/brr_core.gds"
    quit -noprompt
}

gds readonly true
gds read $dir/brr_core.gds
drc style drc(full)
set out [open $dir/magic_drc.txt.part w]

proc errors {out tag} {
    foreach {message boxes} [drc listall why] {
        foreach box $boxes {puts $out "$tag\t$message\t$box"}
    }
}

# whole core, before any cell is checked alone
load brr_core
select top cell
drc check
drc catchup
puts $out "total\t[drc list count total]"
errors $out error

# cell instances
foreach inst [cellname list childinst brr_core] {
    select cell $inst
    puts $out "instance\t$inst\t[instance list celldef]\t[instance orientation]\t[box values]"
}

# every child cell alone, in its own coordinates
foreach def [cellname list children brr_core] {
    load $def
    select top cell
    drc check
    drc catchup
    puts $out "cell\t$def\t[box values]"
    errors $out "cell_error\t$def"
}

# The file gets its name only when complete, so a crash leaves nothing to count.
puts $out "end"
close $out
file rename -force $dir/magic_drc.txt.part $dir/magic_drc.txt
quit -noprompt
