# Draws the brr_core layout in Magic from the IHP SG13G2 device generators and the kit's npn13G2 cell.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/brr_core.tcl
# It writes build/layout/brr_core_magic.gds, which scripts/add_extblock.py completes.

units microns
drc off
set out build/layout
file mkdir $out
set pdk $env(PDK_ROOT)/ihp-sg13g2

# The npn13G2 from Magic's own generator fails the kit's deck, so the kit cell is read
# as it is and kept unchanged on output.
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load brr_core

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# A stacked via gets a wider pad on its middle metal to meet the minimum area.
proc via {layers x y {half 0.16}} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    if {[llength $layers] > 1} {
        set middle [dict get {via1 metal2 via2 metal2 via3 metal4 via4 metal4} [lindex $layers 0]]
        rect $middle [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    }
}

# Metal3 verticals are the only wires that cross others on the same layer, so each one
# is checked against those already drawn.
set vlines {}
proc vfree {x y1 y2 {width 0.4}} {
    global vlines
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    foreach line $vlines {
        lassign $line lx ly1 ly2 lw
        if {abs($x - $lx) < ($width + $lw) / 2.0 + 0.25 && $y1 < $ly2 + 0.3 && $y2 > $ly1 - 0.3} {
            return 0
        }
    }
    return 1
}

proc vline {x y1 y2 {width 0.4}} {
    global vlines
    if {![vfree $x $y1 $y2 $width]} {error "metal3 at x=$x ($y1..$y2) meets another vertical"}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    lappend vlines [list $x $y1 $y2 $width]
    set half [expr {$width / 2.0}]
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# channel of Metal4 buses above the bipolar array, one a net
# Static trim lines flank the swap buses, because 23 fF from swap_h along lb
# kicked the diode node at every swap and shifted the held difference by 1.4 mV.
set nets {vss tail x b1 lg b2 vref chain b5 e5 n4 tr6 tr5 tr4 tr3 tr2 tr1 isense la lb
          t0b t1b t2b t3b swap_h swap_hb t4b t5b xs}
set ports {vref chain vss isense x lg la lb swap_h swap_hb t0b t1b t2b t3b t4b t5b}
set px 5.8
set py 6.21
set ychan [expr {25 * $py + 3.78 + 2.5}]
set i 0
foreach net $nets {
    set track($net) [expr {$ychan + $i}]
    incr i
}
set ychantop [expr {$ychan + [llength $nets] - 1}]

# wire from a point to its net's bus on Metal3, with a via3 on the bus
proc drop {net x y {width 0.4}} {
    global track
    vline $x $y $track($net) $width
    via via3 $x $track($net) 0.16
}

# drop from the first free place of a list, with its vias; jog draws Metal2 from x0
proc drop_any {net y places layers {jog ""}} {
    global track
    foreach x $places {
        if {[vfree $x $y $track($net)]} {
            if {$jog ne ""} {
                rect metal2 [expr {min($jog, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($jog, $x) + 0.15}] [expr {$y + 0.15}]
            }
            via $layers $x $y
            drop $net $x $y
            return $x
        }
    }
    error "no free drop for $net at y=$y in $places"
}

# ----------------------------------------------------------------------------
# Q1 and Q2: 3x3 centroid of 8x8 cells inside a ring of dummies
# Neighbours share their substrate ring, so the pitch is the ring's outer size less
# its width.

proc npn {x y} {
    getcell npn13G2 child 0 0 parent $x $y
}

for {set i 0} {$i < 26} {incr i} {
    for {set j 0} {$j < 26} {incr j} {
        npn [expr {$j * $px}] [expr {$i * $py}]
    }
}

# dummies: collector, base and emitter shorted, tied to vss
set top [expr {25 * $py}]
set right [expr {25 * $px}]
foreach i {0 25} {
    set y [expr {$i * $py}]
    rect metal1 -0.975 [expr {$y + 1.02}] [expr {$right + 0.975}] [expr {$y + 1.26}]
    for {set j 1} {$j < 25} {incr j} {
        set x [expr {$j * $px}]
        rect metal1 [expr {$x - 0.35}] [expr {$y - 1.25}] [expr {$x + 0.35}] [expr {$y + 1.26}]
    }
}
foreach x [list 0 $right] {
    rect metal1 [expr {$x - 0.35}] -1.25 [expr {$x + 0.35}] [expr {$top + 1.26}]
}
via {via2} 0 $top
drop vss 0 $top

# rows: collector and base on Metal1, emitter on Metal2
proc block {i} {expr {($i - 1) / 8}}
for {set i 1} {$i < 25} {incr i} {
    set y [expr {$i * $py}]
    if {[block $i] == 1} {set spans {{1 8} {9 16} {17 24}}} else {set spans {{1 24}}}
    foreach span $spans {
        lassign $span first last
        set x1 [expr {$first * $px - 2.2}]
        set x2 [expr {$last * $px + 2.2}]
        rect metal1 $x1 [expr {$y + 1.02}] $x2 [expr {$y + 1.26}]
        rect metal1 $x1 [expr {$y - 1.25}] $x2 [expr {$y - 1.01}]
    }
    rect metal2 [expr {$px - 2.2}] [expr {$y - 0.3}] [expr {24 * $px + 2.2}] [expr {$y + 0.3}]
}

# straps: x and b1 in the outer block columns, lg and b2 in the centre one
foreach {col cnet bnet rows} [list 4 x b1 {1 24} 20 x b1 {1 24} 12 lg b2 {9 16}] {
    set x [expr {$col * $px}]
    lassign $rows first last
    for {set i $first} {$i <= $last} {incr i} {
        set y [expr {$i * $py}]
        via {via1 via2} [expr {$x - 2.0}] [expr {$y + 1.14}]
        via {via1 via2} [expr {$x + 2.0}] [expr {$y - 1.13}]
    }
    drop $cnet [expr {$x - 2.0}] [expr {$first * $py + 1.14}]
    drop $bnet [expr {$x + 2.0}] [expr {$first * $py - 1.13}]
    for {set i 1} {$i < 25} {incr i} {
        via {via2} $x [expr {$i * $py}]
    }
    drop tail $x $py
}

# ----------------------------------------------------------------------------
# resistor arrays: unit rppd strips, 1u/20u, in rows below the channel
# A strip runs from its bottom to its top terminal. Terminals of one net that sit
# side by side are joined by a Metal1 bar; a net of the channel gets a drop from
# one terminal of each such group.

magic::gencell sg13g2::rppd runit w 1 l 20 bar 0 guard 0
select cell runit
set rcell [lindex [lindex [what -list] 2] 0 1]
delete
set rpitch 1.6
set rterm 10.24
set rx0 [expr {$right + 3.35 + 4.0}]

# strip list of a series chain, {from to} per strip
proc chain_strips {prefix start end count} {
    set nodes [list $start]
    for {set k 1} {$k < $count} {incr k} {lappend nodes ${prefix}_$k}
    lappend nodes $end
    set strips {}
    for {set k 0} {$k < $count} {incr k} {
        lappend strips [list [lindex $nodes $k] [lindex $nodes [expr {$k + 1}]]]
    }
    return $strips
}

# A row is a list of strips {a b} (from a to b). Orientation follows the chain, each
# strip's a terminal on the side where a was last seen.
proc res_row {name x0 yc strips startside reverse} {
    global rcell rpitch rterm nets res_groups
    set side $startside
    set count [llength $strips]
    set seen [dict create]
    set terms {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $strips $k] a b
        if {$reverse} {set col [expr {$count - 1 - $k}]} else {set col $k}
        set x [expr {$x0 + $col * $rpitch}]
        getcell $rcell child 0 0 parent $x $yc
        if {$a eq "dummy"} {
            # dummy: both ends on vss through the row's vss line above
            rect metal2 [expr {$x - 0.3}] [expr {$yc - $rterm - 0.15}] [expr {$x + 0.3}] [expr {$yc + $rterm + 1.3}]
            continue
        }
        if {[dict exists $seen $a]} {set sa [dict get $seen $a]} else {set sa $side}
        set sb [expr {1 - $sa}]
        dict set seen $a $sa
        dict set seen $b $sb
        lappend terms [list $col $sa $a] [list $col $sb $b]
    }
    # groups of neighbouring terminals on one side
    set groups {}
    foreach s {0 1} {
        set bycol [dict create]
        foreach t $terms {
            lassign $t col ts net
            if {$ts == $s} {dict set bycol $col $net}
        }
        set cols [lsort -integer [dict keys $bycol]]
        set current {}
        set prev -10
        set prevnet ""
        foreach col $cols {
            set net [dict get $bycol $col]
            if {$col == $prev + 1 && $net eq $prevnet} {
                lappend current $col
            } else {
                if {$current ne {}} {lappend groups [list $prevnet $s $current]}
                set current [list $col]
            }
            set prev $col
            set prevnet $net
        }
        if {$current ne {}} {lappend groups [list $prevnet $s $current]}
    }
    set netcount [dict create]
    foreach g $groups {
        lassign $g net s cols
        dict incr netcount $net
        set y [expr {$s ? $yc + $rterm : $yc - $rterm}]
        set xa [expr {$x0 + [lindex $cols 0] * $rpitch}]
        set xb [expr {$x0 + [lindex $cols end] * $rpitch}]
        if {[llength $cols] > 1} {
            rect metal1 [expr {$xa - 0.48}] [expr {$y - 0.145}] [expr {$xb + 0.48}] [expr {$y + 0.145}]
        }
        lappend res_groups [list $net $y $xa $xb $cols $x0]
    }
    dict for {net n} $netcount {
        if {$n > 1 && [lsearch $nets $net] < 0} {
            error "$name: inner net $net falls in $n pieces"
        }
    }
    # vss line above the row for the dummies
    rect metal2 [expr {$::rx0 - 2.4}] [expr {$yc + $rterm + 0.9}] [expr {$x0 + ($count - 1) * $rpitch + 0.3}] [expr {$yc + $rterm + 1.3}]
}

proc dummy {} {return {dummy dummy}}

# rows from the channel downwards
set rowpitch 24.5
set ry0 [expr {$ychan - 3.0 - 11.8}]
set res_groups {}

set ra [chain_strips ra chain b5 36]
set r1 [chain_strips r1 b2 b1 4]
set r2 [chain_strips r2 e5 b2 45]
set rb [chain_strips rb b5 e5 120]
set rlow [chain_strips rlow b1 tr6 13]
set rtrim [concat [chain_strips rt5 tr6 rt5_5 5] \
    [lrepeat 3 {rt5_5 tr5}] \
    {{tr5 rt4_1} {rt4_1 rt4_2} {rt4_2 tr4} {rt4_2 rt4_g2_m} {rt4_g2_m tr4}} \
    {{tr4 rt3_1}} [lrepeat 3 {rt3_1 tr3}] \
    {{tr3 tr2} {tr3 rt2_g0_m} {rt2_g0_m tr2}} \
    [lrepeat 3 {tr2 tr1}] [lrepeat 6 {tr1 n4}]]

# Rows 0, 1 and 4 sit half a pitch off rows 2 and 3, and the rows are shifted by whole
# strips, so that no two drops meet.
set d [list [dummy]]
set half [expr {$rpitch / 2.0}]
res_row ra_r1 [expr {$rx0 + 4 * $rpitch + $half}] $ry0 [concat $d $ra $d $d $r1 $d] 0 0
res_row r2 [expr {$rx0 + 2 * $rpitch + $half}] [expr {$ry0 - $rowpitch}] [concat $d $r2 $d] 0 0
res_row rb_a $rx0 [expr {$ry0 - 2 * $rowpitch}] [concat $d [lrange $rb 0 60]] 1 0
res_row rb_b [expr {$rx0 + 2 * $rpitch}] [expr {$ry0 - 3 * $rowpitch}] [concat [lrange $rb 61 end] $d] 1 1
res_row rlow_rtrim [expr {$rx0 + $half}] [expr {$ry0 - 4 * $rowpitch}] [concat $d $rlow $d $d $rtrim $d] 0 0

# Rb continues from the right end of its first row to the right end of its second
set xlink [expr {$rx0 + 61 * $rpitch}]
via {via2} $xlink [expr {$ry0 - 2 * $rowpitch - $rterm}]
via {via2} $xlink [expr {$ry0 - 3 * $rowpitch + $rterm}]
vline $xlink [expr {$ry0 - 2 * $rowpitch - $rterm}] [expr {$ry0 - 3 * $rowpitch + $rterm}]

# drops of the groups that reach the channel, on the first free strip of the group
foreach g $res_groups {
    lassign $g net y xa xb cols x0
    if {$net eq "rb_61" || [lsearch $nets $net] < 0} continue
    set done 0
    foreach col $cols {
        set x [expr {$x0 + $col * $rpitch}]
        if {[vfree $x $y $track($net)]} {
            via {via2} $x $y
            drop $net $x $y
            set done 1
            break
        }
    }
    if {!$done} {error "no free drop for $net at y=$y"}
}

# vss line joining the rows' dummy lines
set xv [expr {$rx0 - 2.2}]
rect metal2 [expr {$xv - 0.2}] [expr {$ry0 - 4 * $rowpitch + $rterm + 0.9}] [expr {$xv + 0.2}] [expr {$ry0 + $rterm + 1.3}]
via {via2} $xv [expr {$ry0 + $rterm + 1.1}]
drop vss $xv [expr {$ry0 + $rterm + 1.1}]

# ----------------------------------------------------------------------------
# Q3, Q4 and Q5 in a row above the channel, with end dummies

set yq [expr {$ychantop + 6.0}]
set xq0 2.9
proc qrow {x0 y count groups} {
    global px
    for {set j 0} {$j < $count} {incr j} {
        npn [expr {$x0 + $j * $px}] $y
    }
    # end dummies on vss
    foreach j [list 0 [expr {$count - 1}]] {
        set x [expr {$x0 + $j * $px}]
        rect metal1 [expr {$x - 0.35}] [expr {$y - 1.25}] [expr {$x + 0.35}] [expr {$y + 1.26}]
        set places {}
        foreach off {0 0.8 -0.8 1.6 -1.6} {lappend places [expr {$x + $off}]}
        drop_any vss $y $places {via2} $x
    }
    # A via stack on a Metal1 line keeps 1.5 um off the emitter's Metal2 of its cell.
    foreach g $groups {
        lassign $g first last cnet bnet enet
        set x1 [expr {$x0 + $first * $px - 2.2}]
        set x2 [expr {$x0 + $last * $px + 2.2}]
        rect metal1 $x1 [expr {$y + 1.02}] $x2 [expr {$y + 1.26}]
        rect metal1 $x1 [expr {$y - 1.25}] $x2 [expr {$y - 1.01}]
        rect metal2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        set sides {}
        set centres {}
        for {set j [expr {$first + 1}]} {$j < $last} {incr j} {
            set xc [expr {$x0 + $j * $px}]
            foreach off {-2.0 2.0 -1.5 1.5 -2.5 2.5} {lappend sides [expr {$xc + $off}]}
            foreach off {0 0.8 -0.8} {lappend centres [expr {$xc + $off}]}
        }
        drop_any $cnet [expr {$y + 1.14}] $sides {via1 via2}
        drop_any $bnet [expr {$y - 1.13}] [lreverse $sides] {via1 via2}
        drop_any $enet $y [lrange $centres 6 end] {via2}
    }
}

# ----------------------------------------------------------------------------
# load pair MP7 (A) and MP8 (B) with MP6 (C), 2u/10u units stacked in one nwell
# The order A B C C B A A B C C B A puts the three centroids together; a dummy
# with every terminal on vref closes each end.

set yt2 [expr {$yq + 3.78 + 4.0}]
set xp 12.0
set ppitch 3.6
magic::gencell sg13g2::sg13_hv_pmos punit w 2 l 10 nf 1 m 1
select cell punit
set pcell [lindex [lindex [what -list] 2] 0 1]
delete
set order {dummy la lb isense isense lb la la lb isense isense lb la dummy}
set dcol [dict create la -6.4 lb -7.2 isense -8.0]
set ytop [expr {$yt2 + 1.8 + 13 * $ppitch}]
set yhigh [dict create]
for {set k 0} {$k < 14} {incr k} {
    set y [expr {$yt2 + 1.8 + $k * $ppitch}]
    set net [lindex $order $k]
    getcell $pcell child 0 0 parent $xp $y
    # source to the vref line over the well tap
    rect metal2 [expr {$xp + 5.09}] [expr {$y - 0.2}] [expr {$xp + 7.5}] [expr {$y + 0.2}]
    via {via1} [expr {$xp + 7.3}] $y
    if {$net eq "dummy"} {
        rect metal2 [expr {$xp - 5.29}] [expr {$y - 1.365}] [expr {$xp - 4.6}] [expr {$y - 0.8}]
        rect metal2 [expr {$xp + 4.6}] [expr {$y - 1.365}] [expr {$xp + 5.29}] [expr {$y - 0.8}]
        continue
    }
    set xd [expr {$xp + [dict get $dcol $net]}]
    rect metal2 [expr {$xp - 5.29}] [expr {$y - 0.15}] [expr {$xd + 0.15}] [expr {$y + 0.15}]
    via {via2} $xd $y
    dict set yhigh $net $y
    via {via2} $xp [expr {$y - 1.22}] 0.145
}
dict for {net xoff} $dcol {
    drop $net [expr {$xp + $xoff}] [dict get $yhigh $net]
}
# gates
drop lg $xp [expr {$yt2 + 1.8 + 12 * $ppitch - 1.22}]
# well and its tap on the vref line
rect nwell [expr {$xp - 6.4}] [expr {$yt2 - 0.2}] [expr {$xp + 8.6}] [expr {$ytop + 2.0}]
rect hvnsd [expr {$xp + 6.73}] [expr {$yt2 + 0.43}] [expr {$xp + 7.87}] [expr {$ytop + 1.37}]
rect hvnsc [expr {$xp + 6.8}] [expr {$yt2 + 0.5}] [expr {$xp + 7.8}] [expr {$ytop + 1.3}]
rect metal1 [expr {$xp + 6.75}] [expr {$yt2 + 0.45}] [expr {$xp + 7.85}] [expr {$ytop + 1.35}]
rect metal2 [expr {$xp + 7.1}] [expr {$yt2 + 0.8}] [expr {$xp + 7.5}] [expr {$ytop}]
via {via2} [expr {$xp + 7.3}] [expr {$yt2 + 1.0}]
drop vref [expr {$xp + 7.3}] [expr {$yt2 + 1.0}]

# ----------------------------------------------------------------------------
# NMOS: swap switches, Rtrim switches, MX and its diode, on one bottom line with
# substrate taps between them

set yn [expr {$yt2 + 2.0}]
set ntop [expr {$yn + 42.0}]
set nx [expr {$xp + 15.5}]
proc ntap {x y1 y2} {
    rect hvpsd [expr {$x - 0.57}] [expr {$y1 - 0.07}] [expr {$x + 0.57}] [expr {$y2 + 0.07}]
    rect hvpsc [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    rect metal1 [expr {$x - 0.55}] [expr {$y1 - 0.05}] [expr {$x + 0.55}] [expr {$y2 + 0.05}]
}
# one NMOS with its drops; sd is the S/D contact offset, hg the gate pad offset
proc nmos {cell x w sd hg dnet gnet snet} {
    global yn
    set y [expr {$yn + $hg + 0.5}]
    getcell $cell child 0 0 parent $x $y
    set yv [expr {$y - $w / 2.0 + 0.3}]
    via {via2} [expr {$x - $sd}] $yv 0.15
    drop $dnet [expr {$x - $sd}] $yv 0.3
    via {via2} [expr {$x + $sd}] $yv 0.15
    drop $snet [expr {$x + $sd}] $yv 0.3
    # the unused upper gate pad is too small alone
    rect metal2 [expr {$x - 0.115}] [expr {$y + $hg - 0.145}] [expr {$x + 0.115}] [expr {$y + $hg + 0.6}]
    set yg [expr {$y - $hg}]
    rect metal2 [expr {$x - 0.15}] [expr {$yg - 0.85}] [expr {$x + 0.15}] $yg
    rect metal2 [expr {$x - 1.55}] [expr {$yg - 0.85}] [expr {$x + 0.15}] [expr {$yg - 0.55}]
    via {via2} [expr {$x - 1.4}] [expr {$yg - 0.7}] 0.15
    drop $gnet [expr {$x - 1.4}] [expr {$yg - 0.7}] 0.3
}

proc gen {type w l} {
    magic::gencell sg13g2::$type gtmp w $w l $l nf 1 m 1
    select cell gtmp
    set name [lindex [lindex [what -list] 2] 0 1]
    delete
    return $name
}
set nsw [gen sg13_hv_nmos 1 0.45]
set ntrim [gen sg13_hv_nmos 20 0.45]
set nwide [gen sg13_hv_nmos 40 1]

set x $nx
set taps [list $x]
foreach {d g s} {la swap_hb lg lb swap_hb x lb swap_h lg la swap_h x} {
    set x [expr {$x + 3.6}]
    nmos $nsw $x 1 0.415 0.72 $d $g $s
}
foreach {d g s} {tr6 t5b tr5 tr5 t4b tr4 tr4 t3b tr3 tr3 t2b tr2 tr2 t1b tr1 tr1 t0b n4} {
    set x [expr {$x + 3.6}]
    lappend taps [expr {$x - 1.9}]
    nmos $ntrim $x 20 0.415 10.22 $d $g $s
}
set x [expr {$x + 4.0}]
lappend taps [expr {$x - 2.2}]
nmos $nwide $x 40 0.69 20.22 vref x xs
set x [expr {$x + 4.4}]
lappend taps [expr {$x - 2.2}]
nmos $nwide $x 40 0.69 20.22 xs xs vss
lappend taps [expr {$x + 2.2}]
foreach xt $taps {
    ntap $xt [expr {$yn - 0.6}] $ntop
}
rect metal1 [expr {[lindex $taps 0] - 0.55}] $ntop [expr {[lindex $taps end] + 0.55}] [expr {$ntop + 0.6}]
via {via1 via2} [lindex $taps 0] [expr {$yn - 0.3}]
drop vss [lindex $taps 0] [expr {$yn - 0.3}]
set nright [expr {[lindex $taps end] + 0.6}]

# ----------------------------------------------------------------------------
# Miller cap, 34u x 34u, top plate on x and bottom plate on vref
# The left and bottom edges stay where the drops below expect them.
set cm_side 34
set cm_half [expr {$cm_side / 2.0}]

load brr_cmim
box 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cm_side l $cm_side]]
load brr_core
set xc [expr {$nright + 4.0 + $cm_half}]
set yc [expr {$yt2 + 3.0 + $cm_half}]
getcell brr_cmim child 0 0 parent $xc $yc
set yedge [expr {$yc - $cm_half}]

# top plate through TopVia1 to a Metal5 island below the cap
set xt [expr {$xc - $cm_half + 9.0}]
rect metal6 [expr {$xt - 0.9}] [expr {$yedge + 1.0}] [expr {$xt + 0.9}] [expr {$yedge - 2.9}]
rect via5 [expr {$xt - 0.65}] [expr {$yedge - 2.9}] [expr {$xt + 0.65}] [expr {$yedge - 1.6}]
rect metal5 [expr {$xt - 0.65}] [expr {$yedge - 4.2}] [expr {$xt + 0.65}] [expr {$yedge - 1.6}]
via {via4 via3} $xt [expr {$yedge - 3.8}]
drop x $xt [expr {$yedge - 3.8}]

# bottom plate
set xb [expr {$xc + $cm_half - 9.0}]
rect metal5 [expr {$xb - 0.5}] [expr {$yedge - 2.2}] [expr {$xb + 0.5}] [expr {$yedge - 0.6}]
via {via4 via3} $xb [expr {$yedge - 1.8}]
drop vref $xb [expr {$yedge - 1.8}]

# ----------------------------------------------------------------------------
# Q3, Q4 and Q5, drawn last to fit their drops between the others
# Q3 and Q4 share base and emitter lines; Q5 stands apart.
qrow $xq0 $yq 34 {{1 16 tail n4 vss} {17 32 n4 n4 vss}}
qrow [expr {$xq0 + 35 * $px}] $yq 10 {{1 8 chain b5 e5}}

# ----------------------------------------------------------------------------
# buses and port labels

select top cell
set bbox [box values]
set xmin -4.0
set xmax [expr {[lindex $bbox 2] + 1.0}]
foreach net $nets {
    rect metal4 $xmin [expr {$track($net) - 0.2}] $xmax [expr {$track($net) + 0.2}]
}
# Read back from GDS, Magic takes every label with an area for a port, so the
# extraction scripts put the ports back in the subcircuit's order.
foreach net $nets {
    if {[lsearch $ports $net] >= 0} continue
    box [expr {$xmin + 0.2}] [expr {$track($net) - 0.2}] [expr {$xmin + 1.2}] [expr {$track($net) + 0.2}]
    label $net c metal4
}
foreach net $ports {
    box [expr {$xmin + 0.2}] [expr {$track($net) - 0.2}] [expr {$xmin + 1.2}] [expr {$track($net) + 0.2}]
    label $net c metal4
    port make [expr {[lsearch $ports $net] + 1}]
}

# ----------------------------------------------------------------------------
# write

select top cell
puts "brr_core bbox [box values]"
cd $out
gds write brr_core_magic.gds
quit -noprompt
