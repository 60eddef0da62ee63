# Flat extraction of the brr_core GDS for LVS (connectivity) or PEX (with coupling caps)
# Magic leaves the emitter of the kit's npn13G2 apart from its metal and reads the
# emitter's width as its length. Both are mended in the cell's .ext before ext2spice.

set mode $env(CORE_EXTRACT)
set here [pwd]
file mkdir build/layout/$mode
cd build/layout/$mode
gds read $here/build/layout/brr_core.gds
load brr_core
select top cell
if {$mode eq "lvs"} {
    extract no capacitance
    extract no coupling
}
extract all

set file [open npn13G2.ext r]
set text [read $file]
close $file
set text [string map {"parameters npn13g2 w1=we l1=le" "parameters npn13g2 w1=le l1=we"} $text]
append text "merge \"a_n7_n90#\" \"m1_n70_n157#\" 0\n"
set file [open npn13G2.ext w]
puts -nonewline $file $text
close $file

if {$mode eq "lvs"} {ext2spice lvs} else {ext2spice cthresh 0}
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o brr_core_raw.spice
quit -noprompt
