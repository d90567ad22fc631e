set out [file normalize build/layout]
file delete -force $out
file mkdir $out
cd $out
drc off
crashbackups stop
load elerin_int1 -silent
box values 0 0 0 0

# grid and drawing helpers
proc snap {x} { return [format %.3f [expr {round($x / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

# square via of layer $via with pads of $below and $above
proc via {via below above x y {half 0.1} {pad 0.15}} {
    rect $below [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $above [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box position [snap $x]um [snap $y]um
    getcell $cell child 0 0
}

# net list of the block, filled by the procedures below
set devices {}
set capacitors {}

proc mos {name type w l nf d g s} {
    lappend ::devices [list $name $type $w $l $nf $d $g $s]
}

# fingers of 5 um at most, as in the schematic of the transmission gate
proc tgate {name a b on onb wn wp} {
    set nn [expr {int(ceil($wn / 5.0 - 1e-3))}]
    set np [expr {int(ceil($wp / 5.0 - 1e-3))}]
    mos ${name}.n n $wn 0.13 $nn $a $on $b
    mos ${name}.p p $wp 0.13 $np $a $onb $b
}

# ring amplifier; its coupling capacitor lives in the common array
proc ringamp {name vg out rst rstb vbp vbn} {
    set a0 ${name}.a0
    set a1 ${name}.a1
    set in2p ${name}.in2p
    set in2n ${name}.in2n
    set gp ${name}.gp
    set gn ${name}.gn
    # a gate that leaves downwards passes its left neighbour, which must not be the
    # stage's own output
    mos ${name}.mop p 3 0.13 1 $out $gp vdd
    mos ${name}.clp p 0.5 0.13 1 $gp $rstb vdd
    mos ${name}.setpp p 1 0.13 1 $in2p $rstb $vbp
    mos ${name}.m2pp p 2.4 0.3 1 $gp $in2p vdd
    mos ${name}.setpn n 0.5 0.13 1 $in2p $rst $vbp
    mos ${name}.m2pn n 1.2 0.3 1 $gp $in2p vss
    mos ${name}.az1n n 1 0.13 1 $a1 $rst $a0
    mos ${name}.az1p p 2 0.13 1 $a1 $rstb $a0
    mos ${name}.m1n n 5 0.18 1 vss $a0 $a1
    mos ${name}.m1p p 10 0.18 2 $a1 $a0 vdd
    mos ${name}.m2np p 2.4 0.3 1 $gn $in2n vdd
    mos ${name}.setnp p 1 0.13 1 $in2n $rstb $vbn
    mos ${name}.m2nn n 1.2 0.3 1 $gn $in2n vss
    mos ${name}.setnn n 0.5 0.13 1 $in2n $rst $vbn
    mos ${name}.cln n 0.5 0.13 1 $gn $rst vss
    mos ${name}.mon n 2.4 0.13 1 $out $gn vss
    lappend ::capacitors [list ${name}.cosp 2.8 $a1 $in2p]
    lappend ::capacitors [list ${name}.cosn 2.8 $a1 $in2n]
    return $a0
}

# fine path of a ring amplifier, beside its output pair, in the order given from left
# to right. Each mirror output and each sink pair is one device of two fingers with
# fo on the middle strip.
proc fine {name out rst rstb order} {
    set fin ${name}.fin
    set fd ${name}.fd
    set fo ${name}.fo
    set vfn ${name}.vfn
    set device(sn) [list n 0.5 0.13 1 $fin $rst $vfn]
    set device(sp) [list p 1 0.13 1 $fin $rstb $vfn]
    set device(i) [list n 4 0.3 1 $fd $fin vss]
    set device(d) [list p 2 0.18 1 $fd $fd vdd]
    set device(m) [list p 4 0.18 2 vdd $fd $fo]
    set device(b) [list n 4 0.3 1 $vfn $vfn vss]
    set device(k) [list n 8 0.3 2 vss $vfn $fo]
    set device(on) [list n 1 0.13 1 $fo $rstb $out]
    set device(op) [list p 2 0.13 1 $fo $rst $out]
    foreach key $order { mos ${name}.f$key {*}$device($key) }
    lappend ::capacitors [list ${name}.fc 5 ${name}.a1 $fin]
    lappend ::capacitors [list ${name}.fbc 10 $vfn vss]
}

# one side of the branches; x is p or n
proc side {x in fb out other tv tg} {
    tgate sin$x $in sb$x p1n p1nb 50 100
    tgate stc$x vcm sb$x p1t p1tb 4 8
    tgate scm$x vcm sb$x p2 p2b 50 100
    tgate sfb$x $fb fbb$x p1 p1b 50 100
    tgate sfc$x vcm fbb$x p2 p2b 50 100
    mos tv$x p 2 0.13 1 tb$x $tv vdd
    mos tg$x n 1 0.13 1 tb$x $tg vss
    tgate tm$x vcm tb$x tinjb tinj 4 8
    tgate sao$x $out ab$x p2 p2b 4 8
    tgate sam$x vcm ab$x p1 p1b 2 4
    tgate sbo$x $other bb$x p2 p2b 4 8
    tgate sbm$x vcm bb$x p1 p1b 2 4
    mos rst$x n 16 0.13 4 vg$x p1e vcmx
}

# device row: the test-mode logic, the p side, both ring amplifiers with a fine path on
# the outer side of each, then the n side in mirrored order, so that each ring amplifier
# sits beside its own switches
mos teb1 n 0.5 0.13 1 teb test_en vss
mos teb2 p 1 0.13 1 teb test_en vdd
mos pn1 n 4 0.13 1 p1n p1b vss
mos pn2 n 2 0.13 1 p1n test_en vss
mos pn3 p 16 0.13 4 p1n p1b pn3
mos pn4 p 16 0.13 4 pn3 test_en vdd
mos pnb1 n 4 0.13 1 p1nb p1n vss
mos pnb2 p 8 0.13 2 p1nb p1n vdd
mos pt1 n 0.5 0.13 1 p1t p1b vss
mos pt2 n 0.5 0.13 1 p1t teb vss
mos pt3 p 2 0.13 1 p1t p1b pt3
mos pt4 p 2 0.13 1 pt3 teb vdd
mos ptb1 n 0.5 0.13 1 p1tb p1t vss
mos ptb2 p 1 0.13 1 p1tb p1t vdd
mos id1 n 0.5 0.13 1 idle p1 id1
mos id2 n 0.5 0.13 1 id1 tinj vss
mos id3 p 0.5 0.13 1 idle p1 vdd
mos id4 p 0.5 0.13 1 idle tinj vdd
mos tib1 n 0.5 0.13 1 tinjb tinj vss
mos tib2 p 1 0.13 1 tinjb tinj vdd
mos sh1 n 0.5 0.13 1 shareb tinj sh1
mos sh2 n 0.5 0.13 1 sh1 p2 vss
mos sh3 p 0.5 0.13 1 shareb tinj vdd
mos sh4 p 0.5 0.13 1 shareb p2 vdd
mos shb1 n 0.5 0.13 1 share shareb vss
mos shb2 p 1 0.13 1 share shareb vdd
tgate tsh tbp tbn share shareb 4 8
mos tp1 n 0.5 0.13 1 tpb tpol vss
mos tp2 p 1 0.13 1 tpb tpol vdd
mos hi1 n 0.5 0.13 1 hi idle vss
mos hi2 n 0.5 0.13 1 hi tpb vss
mos hi3 p 2 0.13 1 hi idle hi3
mos hi4 p 2 0.13 1 hi3 tpb vdd
mos hib1 n 0.5 0.13 1 hib hi vss
mos hib2 p 1 0.13 1 hib hi vdd
mos lo1 n 0.5 0.13 1 lo idle vss
mos lo2 n 0.5 0.13 1 lo tpol vss
mos lo3 p 2 0.13 1 lo idle lo3
mos lo4 p 2 0.13 1 lo3 tpol vdd
mos lob1 n 0.5 0.13 1 lob lo vss
mos lob2 p 1 0.13 1 lob lo vdd

side p inp fbp outp outn hib lo

# the devices on fin stand next to their amplifier, and no gate driven from below
# passes its own output on its left
# the ring amplifiers are reset by the early phase, as in the schematic
fine rap outp p1e p1eb {k on op b d m i sn sp}
set a0p [ringamp rap vgp outp p1e p1eb vbp vbn]
set a0n [ringamp ran vgn outn p1e p1eb vbp vbn]
fine ran outn p1e p1eb {sn sp i d m b k on op}
set first [llength $devices]
side n inn fbn outn outp lob hi
set devices [concat [lrange $devices 0 $first-1] [lreverse [lrange $devices $first end]]]

# unit capacitors of the common array, each side: Cs, Cfb, Ct, Ca, Cb, Ci1, Cc
foreach x {p n} a0 [list $a0p $a0n] {
    set units($x) [list sb$x 6 fbb$x 6 tb$x 5 ab$x 3 bb$x 3 out$x 15 $a0 20]
}

# generated cells, with their shapes read back from the saved .mag
proc shapes {cell} {
    writeall force $cell
    set file [open $cell.mag]
    set layer ""
    set found [dict create]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend found $layer [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
    }
    close $file
    return $found
}

proc bounds {boxes} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach b $boxes {
        lassign $b a b2 c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b2)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# merge the rectangles that share a column into one per column
proc columns {boxes} {
    set merged {}
    foreach b [lsort -real -index 0 $boxes] {
        lassign $b x0 y0 x1 y1
        if {[llength $merged] && $x0 <= [lindex $merged end 2] + 0.001} {
            lassign [lindex $merged end] a b2 c d
            lset merged end [list [expr {min($a, $x0)}] [expr {min($b2, $y0)}] \
                [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
        } else {
            lappend merged $b
        }
    }
    return $merged
}

array set made {}
proc mos_cell {type w l nf} {
    set key $type/$w/$l/$nf
    if {[info exists ::made($key)]} { return $::made($key) }
    set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set cell [magic::gencell_makecell sg13g2::$device w $w l $l nf $nf guard 1 \
        topc 1 botc 0 viagate 0 set_y_to_guard 0.5 doports 0]
    set found [shapes $cell]
    set diff [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set tap [expr {$type eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    set strips {}
    set gates {}
    foreach strip [columns [dict get $found $diff]] {
        lassign $strip x0 y0 x1 y1
        set vias {}
        foreach v [dict get $found via1] {
            if {[lindex $v 2] > $x0 - 0.05 && [lindex $v 0] < $x1 + 0.05 && [lindex $v 1] < $y1} {
                lappend vias $v
            }
        }
        lassign [bounds $vias] a b c d
        lappend strips [list [expr {($x0 + $x1) / 2}] [expr {$b - 0.045}] [expr {$d + 0.045}]]
    }
    # metal2 stays only on the lowest half micron of each strip, where the wiring
    # lands; the rest of the strip is metal1, which halves its coupling to the
    # neighbouring strips
    load $cell
    foreach strip $strips {
        lassign $strip sx y0 y1
        if {$y1 - $y0 < 0.8} continue
        box values [snap [expr {$sx - 0.15}]]um [snap [expr {$y0 + 0.5}]]um [snap [expr {$sx + 0.15}]]um [snap [expr {$y1 + 0.1}]]um
        erase via1
        erase m2
        box values [snap [expr {$sx - 0.1}]]um [snap [expr {$y0 + 0.5}]]um [snap [expr {$sx + 0.1}]]um [snap [expr {$y1 - 0.045}]]um
        paint m1
    }
    writeall force $cell
    foreach gate [columns [dict get $found polycont]] {
        lassign $gate x0 y0 x1 y1
        lappend gates [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    }
    set ::made($key) [list $cell $strips $gates [bounds [dict get $found $tap]]]
    return $::made($key)
}

foreach device $devices {
    lassign $device name type w l nf
    mos_cell $type [expr {$w / $nf}] $l $nf
}
load elerin_int1
box values 0 0 0 0

proc riser {net x y} {
    lappend ::risers [list $net $x $y]
    lappend ::pins($net) $x
}

# inner nets of the ring amplifiers stay below the row on their own short tracks
proc local {net} { return [regexp {^ra[pn]\.(a1|in2p|in2n|gp|gn|fin|fd|fo|vfn)$} $net] }

# device row: drains joined on metal3 below each device, sources on metal3 inside its ring
set risers {}
set rowbottom 1e9
set x 0.0
set rowtop -1e9
foreach device $devices {
    lassign $device name type w l nf d g s
    lassign [mos_cell $type [expr {$w / $nf}] $l $nf] cell strips gates ring
    lassign $ring rx0 ry0 rx1 ry1
    if {[local $g]} { set x [expr {$x + 0.3}] }
    set cx [expr {$x - $rx0}]
    place $cell $cx 0
    set where($name) $cx
    set rowtop [expr {max($rowtop, $ry1)}]
    set xd [expr {$cx + $rx1 + 0.6}]
    set xs [expr {$cx + $rx1 + 1.2}]
    set yd [expr {$ry0 - 0.6}]
    if {[string match ra* $name]} { set rowbottom [expr {min($rowbottom, $yd)}] }

    # drains; strips on the bulk net, here and below, are tied to their own guard
    # ring on metal1
    set bulk [expr {$type eq "n" ? "vss" : "vdd"}]
    set first 1e9
    foreach {strip} [lmap {a b} $strips {set a}] {
        lassign $strip sx y0 y1
        set sx [expr {$cx + $sx}]
        set first [expr {min($first, $sx)}]
        if {$d eq $bulk} {
            rect m2 [expr {$sx - 0.1}] [expr {$y0 - 0.35}] [expr {$sx + 0.1}] $y0
            rect m1 [expr {$sx - 0.08}] [expr {$ry0 + 0.1}] [expr {$sx + 0.08}] [expr {$y0 + 0.1}]
            continue
        }
        if {[local $d]} {
            riser $d $sx $y0
            continue
        }
        rect m2 [expr {$sx - 0.1}] [expr {$yd - 0.15}] [expr {$sx + 0.1}] $y0
        via v2 m2 m3 $sx $yd
    }
    if {$d ne $bulk && ![local $d]} {
        rect m3 [expr {$first - 0.15}] [expr {$yd - 0.15}] [expr {$xd + 0.15}] [expr {$yd + 0.15}]
        via v2 m2 m3 $xd $yd
        riser $d $xd $yd
    }

    # sources
    set first 1e9
    foreach {skip strip} $strips {
        if {$strip eq ""} continue
        lassign $strip sx y0 y1
        set sx [expr {$cx + $sx}]
        set ys [expr {$y0 + 0.1}]
        set first [expr {min($first, $sx)}]
        if {[local $s]} {
            riser $s $sx $y0
            continue
        }
        rect m2 [expr {$sx - 0.1}] [expr {$y0 - 0.35}] [expr {$sx + 0.1}] $y0
        if {$s eq $bulk} {
            rect m1 [expr {$sx - 0.08}] [expr {$ry0 + 0.1}] [expr {$sx + 0.08}] [expr {$y0 + 0.1}]
            continue
        }
        via v2 m2 m3 $sx $ys
    }
    if {$s ne $bulk && ![local $s]} {
        rect m3 [expr {$first - 0.15}] [expr {$ys - 0.15}] [expr {$xs + 0.15}] [expr {$ys + 0.15}]
        via v2 m2 m3 $xs $ys
        riser $s $xs $ys
    } else {
        set xs $xd
    }

    # gates
    set gx0 [expr {$cx + [lindex $gates 0 0] - 0.135}]
    set gx1 [expr {$cx + [lindex $gates end 0] + 0.135}]
    set gy [lindex $gates 0 1]
    rect m1 $gx0 [expr {$gy - 0.105}] $gx1 [expr {$gy + 0.105}]
    set middle [expr {$cx + [lindex $gates [expr {[llength $gates] / 2}] 0]}]
    rect m1 [expr {$middle - 0.15}] [expr {$gy - 0.105}] [expr {$middle + 0.15}] [expr {$gy + 0.31}]

    # the gate via sits above the contact row, clear of the drain and source metal2
    via v1 m1 m2 $middle [expr {$gy + 0.16}]
    if {[local $g]} {
        set xg [expr {$cx + $rx0 - 0.45}]
        rect m2 [expr {$xg - 0.1}] [expr {$gy + 0.06}] $middle [expr {$gy + 0.26}]
        riser $g $xg [expr {$gy + 0.16}]
    } else {
        riser $g $middle [expr {$gy + 0.16}]
    }

    # bulk, from the guard ring's upper left corner
    set bx [expr {$cx + $rx0 + 0.08}]
    set by [expr {$ry1 - 0.08}]
    via v1 m1 m2 $bx $by
    riser $bulk $bx $by

    set x [expr {$xs + 0.9}]
}
set rowend $x
puts "device row: [llength $devices] devices, [snap $rowend] um"

# placement of the units: 15 rows and 8 columns, the p side in columns 0, 3, 4 and 7,
# the n side beside them in 1, 2, 5 and 6, so the two sides mirror each other.
# Cc fills the five lowest rows, which keeps its high-impedance a0 lines short; its
# value sets no coefficient. The other nets of a side fill the ten rows above in pairs
# that are point-symmetric about the centre of those rows. The odd units of Ci1 and Ct
# share the pair at the centre, those of Ca and Cb the pair beside it.
set rows 15
set cols 8
set ccrows 5
array set slot {}
set sidemap {0 0 3 3 4 4 7 7}
set nmap {0 1 3 2 4 5 7 6}

proc mirror {r c} {
    return [list [expr {$::rows + $::ccrows - 1 - $r}] [expr {$::cols - 1 - $c}]]
}

set pairs {}
for {set r $ccrows} {$r < ($rows + $ccrows) / 2} {incr r} {
    foreach c {0 3 4 7} { lappend pairs [list $r $c] }
}
set middle [expr {($rows + $ccrows) / 2 - 1}]
set split [list [list $middle 3] [list $middle 0]]
set spare [list [list $ccrows 0]]

# one plan of whole pairs serves both sides
set order {}
foreach {net count} [lrange $units(p) 0 end-2] {
    set quota($net) [expr {$count / 2}]
    set total($net) [expr {$count / 2}]
    lappend order $net
}
set plan {}
foreach place $pairs {
    if {$place in $split || $place in $spare} continue
    set best ""
    set score -1
    foreach net $order {
        if {$quota($net) <= 0} continue
        set s [expr {double($quota($net)) / $total($net)}]
        if {$s > $score + 1e-9} { set score $s; set best $net }
    }
    incr quota($best) -1
    lappend plan [list {*}$place $best $best]
}
lappend plan [list {*}[lindex $split 0] outp tbp]
lappend plan [list {*}[lindex $split 1] abp bbp]
lappend plan [list {*}[lindex $spare 0] vgp vgp]

foreach x {p n} {
    set map [expr {$x eq "p" ? $sidemap : $nmap}]
    foreach {net count} $units(p) {other count} $units($x) { set alias($net) $other }
    set alias(vgp) vg$x
    foreach item $plan {
        lassign $item r c net other
        set slot($r,[dict get $map $c]) $alias($net)
        lassign [mirror $r $c] r c
        set slot($r,[dict get $map $c]) $alias($other)
    }
    for {set r 0} {$r < $ccrows} {incr r} {
        foreach c {0 3 4 7} { set slot($r,[dict get $map $c]) $alias([lindex $units(p) end-1]) }
    }
}

# capacitor columns: units above a top-plate via stack, and one metal4 line
# for each net of the column in the channel on its right
set unit 7.02
set unitcell [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit doports 0]
set smallcell [magic::gencell_makecell sg13g2::cap_cmim w 2.8 l 2.8 doports 0]
set finecell [magic::gencell_makecell sg13g2::cap_cmim w 5 l 5 doports 0]
set decouplingcell [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10 doports 0]
load elerin_int1
box values 0 0 0 0
set drops {}

# the second line carries a0 or a bottom plate next to the top plate's own line;
# the rest keep more space from it
proc linex {x plate index} {
    return [expr {$x + $plate + 0.5 + 0.9 * $index + ($index >= 2 ? 0.6 : 0)}]
}

proc column {draw y0 cell size x pitch top bottoms} {
    set plate [expr {$size / 2 + 0.6}]
    set metal [expr {$size / 2 - 0.2}]
    set lines [list $top]
    foreach net $bottoms {
        if {$net ni $lines} { lappend lines $net }
    }
    foreach net $lines {
        set line($net) [linex $x $plate [lsearch $lines $net]]
        set reach($net) [expr {$y0 + 0.5}]
    }
    if {!$draw} {
        foreach net $lines {
            lappend ::pins($net) $line($net)
            lappend ::arraylines $line($net)
        }
        return
    }
    set ys [expr {$y0 + 0.5}]
    set y [expr {$ys + 1.1 + $plate}]
    foreach net $bottoms {
        place $cell $x $y
        rect m5 [expr {$x + $plate - 0.1}] [expr {$y - 0.5}] [expr {$line($net) + 0.15}] [expr {$y + 0.5}]
        via v4 m4 m5 $line($net) $y
        set reach($net) [expr {max($reach($net), $y)}]
        set ylast $y
        set y [expr {$y + $pitch}]
    }

    # top plates joined on TopMetal1, down to metal4 below the first unit
    rect m6 [expr {$x - $metal}] [expr {$ys - 0.82}] [expr {$x + $metal}] [expr {$ylast + $metal}]
    rect m5 [expr {$x - 0.5}] [expr {$ys - 0.5}] [expr {$line($top) + 0.15}] [expr {$ys + 0.5}]
    via v5 m5 m6 $x $ys 0.31 0.41
    via v4 m4 m5 $line($top) $ys
    foreach net $lines { lappend ::drops [list $net $line($net) $reach($net)] }
}

set plate [expr {$unit / 2 + 0.6}]
set pitchx [expr {2 * $plate + 0.5 + 0.9 * 8 + 1.2}]
set pitchy [expr {2 * $plate + 0.6}]
set arraywidth [expr {($cols + 2) * $pitchx}]
set arraylines {}
foreach amp {rap ran} {
    set sum 0.0
    set count 0
    foreach name [array names where $amp.*] {
        set sum [expr {$sum + $where($name)}]
        incr count
    }
    set centre($amp) [expr {$sum / $count}]
}
set x0 [expr {($centre(rap) + $centre(ran) - $arraywidth) / 2 + $plate}]

# columns are drawn once the channel below them is known
for {set c -1} {$c <= $cols} {incr c} {
    set x [expr {$x0 + ($c + 1) * $pitchx}]
    if {$c < 0 || $c == $cols} {
        set top vss
        set bottoms [lrepeat [expr {$rows + 2}] vss]
    } else {
        set top [expr {$c in {0 3 4 7} ? "vgp" : "vgn"}]
        set bottoms [list $top]
        for {set r 0} {$r < $rows} {incr r} { lappend bottoms $slot($r,$c) }
        lappend bottoms $top
    }
    lappend columnlist [list $unitcell $unit $x $pitchy $top $bottoms]
    column 0 0 {*}[lindex $columnlist end]
}

# offset capacitors of a ring amplifier, one column below the middle of its first
# stage with the shared top plate's via stack on top, so the a1 line stays short
proc offsetpair {draw ys x top bottoms} {
    set plate [expr {2.8 / 2 + 0.6}]
    set metal [expr {2.8 / 2 - 0.2}]
    set pitch [expr {2 * $plate + 0.6}]
    set lines [list $top {*}$bottoms]
    foreach net $lines index {0 1 2} { set line($net) [linex $x $plate $index] }
    if {!$draw} {
        foreach net $lines { lappend ::pins($net) $line($net) }
        return
    }
    set y [expr {$ys - 1.1 - $plate}]
    foreach net $bottoms {
        place $::smallcell $x $y
        rect m5 [expr {$x + $plate - 0.1}] [expr {$y - 0.5}] [expr {$line($net) + 0.15}] [expr {$y + 0.5}]
        via v4 m4 m5 $line($net) $y
        lappend ::drops [list $net $line($net) $y]
        set ylast $y
        set y [expr {$y - $pitch}]
    }
    rect m6 [expr {$x - $metal}] [expr {$ylast - $metal}] [expr {$x + $metal}] [expr {$ys + 0.82}]
    rect m5 [expr {$x - 0.5}] [expr {$ys - 0.5}] [expr {$line($top) + 0.15}] [expr {$ys + 0.5}]
    via v5 m5 m6 $x $ys 0.31 0.41
    via v4 m4 m5 $line($top) $ys
    lappend ::drops [list $top $line($top) $ys]
}

set offsetlist {}
foreach amp {rap ran} {
    set sum 0.0
    foreach pin $pins($amp.a1) { set sum [expr {$sum + $pin}] }
    set x [expr {$sum / [llength $pins($amp.a1)] - 2.5}]
    lappend offsetlist [list $x $amp.a1 [list $amp.in2p $amp.in2n]]
    offsetpair 0 0 {*}[lindex $offsetlist end]
}

# coupling capacitor of the fine path beside the offset column, on the side of its
# fine path, its top plate strapped to the column's on TopMetal1, so a1 gains only the
# strap
proc finecap {draw ys x net side} {
    set plate [expr {5.0 / 2 + 0.6}]
    set xc [expr {$side < 0 ? $x - 2.6 - $plate : [linex $x 2.0 2] + 0.6 + $plate}]
    set line [expr {$xc + $side * ($plate + 0.5)}]
    if {!$draw} {
        lappend ::pins($net) $line
        return [list [expr {$xc - $plate}] [expr {$xc + $plate}]]
    }
    set y [expr {$ys - 3.1}]
    place $::finecell $xc $y
    rect m6 $x [expr {$y - 0.85}] $xc [expr {$y + 0.85}]
    rect m5 [expr {$xc + $side * ($plate - 0.1)}] [expr {$y - 0.5}] [expr {$line + $side * 0.15}] [expr {$y + 0.5}]
    via v4 m4 m5 $line $y
    lappend ::drops [list $net $line $y]
}

# a line that rises through the row to the channel must miss the array's drops there
proc rising {net x} {
    foreach line $::arraylines {
        if {abs($x - $line) < 0.65} { error "the $net line at $x um meets a drop of the array" }
    }
    lappend ::pins($net) $x
}

# decoupling capacitor of vfn, with the vfn line and the vss line on its outer side
proc decoupling {draw ys x net side} {
    set plate [expr {10.0 / 2 + 0.6}]
    set metal [expr {10.0 / 2 - 0.2}]
    set top [expr {$x + $side * ($plate + 0.5)}]
    set bottom [expr {$top + $side * 0.9}]
    if {!$draw} {
        lappend ::pins($net) $top
        rising vss $bottom
        return
    }
    set y [expr {$ys - 1.1 - $plate}]
    place $::decouplingcell $x $y
    rect m6 [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$ys + 0.82}]
    rect m5 [expr {$x - $side * 0.5}] [expr {$ys - 0.5}] [expr {$top + $side * 0.15}] [expr {$ys + 0.5}]
    via v5 m5 m6 $x $ys 0.31 0.41
    via v4 m4 m5 $top $ys
    lappend ::drops [list $net $top $ys]
    rect m5 [expr {$x + $side * ($plate - 0.1)}] [expr {$y - 0.5}] [expr {$bottom + $side * 0.15}] [expr {$y + 0.5}]
    via v4 m4 m5 $bottom $y
    lappend ::drops [list vss $bottom $y]
}

# replica resistor, two legs 0.48 um apart and one bend at the far end, both heads
# towards the amplifier. x is the contact of the head on net, and the vdd head lies
# 0.8 um further in, so its line clears the other head; that line runs out below the
# head to rise through the row at x = rise, clear of the array's drops.
# Legs of 159.95 and 160.75 um give a centre line of 321.18 um, the schematic's
# 2 l + 2 w + ps, which is the length that LVS compares.
proc resistor {draw ys x net side rise} {
    if {!$draw} {
        lappend ::pins($net) $x
        rising vdd $rise
        return
    }
    set far [expr {$x + $side * (0.28 + 159.95)}]
    set inner [expr {$x - $side * 0.8}]
    set low [expr {$ys - 0.98}]
    foreach {line xc y} [list $net $x $ys vdd $inner $low] {
        set end [expr {$xc + $side * 0.28}]
        rect pres $end [expr {$y - 0.25}] $far [expr {$y + 0.25}]
        rect poly $end [expr {$y - 0.25}] [expr {$end - $side * 0.43}] [expr {$y + 0.25}]
        rect pc [expr {$end - $side * 0.2}] [expr {$y - 0.18}] [expr {$end - $side * 0.36}] [expr {$y + 0.18}]
        rect m1 [expr {$end - $side * 0.095}] [expr {$y - 0.23}] [expr {$end - $side * 0.385}] [expr {$y + 0.23}]
        via v1 m1 m2 $xc $y
        via v2 m2 m3 $xc $y 0.1 0.2
        via v3 m3 m4 $xc $y
    }
    rect pres [expr {$far - $side * 0.5}] [expr {$low - 0.25}] $far [expr {$ys + 0.25}]
    lappend ::drops [list $net $x $ys]
    rect m4 $inner [expr {$low - 0.15}] $rise [expr {$low + 0.15}]
    lappend ::drops [list vdd $rise $low]

    # Magic writes no EXTBlock over rppd, so each resistor gets it as a mask hint
    lappend ::extblock [snap [expr {min($far, $inner) - 0.5}]] [snap [expr {$low - 0.45}]] \
        [snap [expr {max($far, $inner) + 0.5}]] [snap [expr {$ys + 0.45}]]
}

# passives of each fine path: the coupling capacitor by the offset column, the
# decoupling capacitor beyond the outer end of the fine path, where only the vfn track
# passes above it, and the resistor from under the vfn diode outwards, beneath the
# decoupling capacitor
set finelist {}
set extblock {}
foreach amp {rap ran} side {-1 1} outer {fk fop} entry $offsetlist {
    set x [lindex $entry 0]
    set rise [expr {$where($amp.$outer) + $side * 2.0}]
    set xb [expr {$where($amp.$outer) + $side * 8.5}]
    set xr $where($amp.fb)
    lassign [finecap 0 0 $x $amp.fin $side] left right
    set left [expr {min($left, $x - 2.0)}]
    set right [expr {max($right, [linex $x 2.0 2] + 0.15)}]
    decoupling 0 0 $xb $amp.vfn $side
    resistor 0 0 $xr $amp.vfn $side $rise
    lappend finelist [list $amp $side $x $left $right $xb $xr $rise]
}

# channel: one metal3 track a net at a wide pitch against coupling. The ring
# amplifiers' inputs take the lowest free tracks first, then vg and out, then the
# other nets, packed by left edge.
set spans {}
set localspans {}
foreach net [array names pins] {
    if {[local $net]} {
        set xs [lsort -real $pins($net)]
        lappend localspans [list $net [lindex $xs 0] [lindex $xs end]]
        continue
    }
    set xs [lsort -real $pins($net)]
    set rank [expr {[regexp {^ra[pn]\.} $net] ? 0 : [regexp {^(vg|out)[pn]$} $net] ? 1 : 2}]
    lappend spans [list $net [lindex $xs 0] [lindex $xs end] $rank]
}
proc clear {track left right} {
    if {$track < 0} { return 1 }
    foreach taken [lindex $::used $track] {
        lassign $taken a b
        if {$left < $b + 0.6 && $right > $a - 0.6} { return 0 }
    }
    return 1
}

# first free track for each span {net left right quiet}, in the order given; a quiet net
# keeps the tracks on either side empty too
proc assign {spans} {
    set ::used {}
    set found {}
    foreach span $spans {
        lassign $span net left right quiet
        for {set track 0} {1} {incr track} {
            while {[llength $::used] < $track + 2} { lappend ::used {} }
            if {![clear $track $left $right]} continue
            if {$quiet && !([clear [expr {$track - 1}] $left $right] && [clear [expr {$track + 1}] $left $right])} continue
            break
        }
        set taken [list $track]
        if {$quiet} { lappend taken [expr {$track - 1}] [expr {$track + 1}] }
        foreach row $taken {
            if {$row >= 0} { lset ::used $row [concat [lindex $::used $row] [list [list $left $right]]] }
        }
        lappend found [list $net $left $right $track]
    }
    while {[llength [lindex $::used end]] == 0} { set ::used [lrange $::used 0 end-1] }
    return [list $found [llength $::used]]
}

# the ring amplifiers' inputs (a0) keep an empty track on either side, because a
# neighbour that carries an output couples straight into the loop
set ordered {}
foreach span [lsort -integer -index 3 [lsort -real -index 1 $spans]] {
    lassign $span net left right rank
    lappend ordered [list $net $left $right [expr {$rank == 0}]]
}
lassign [assign $ordered] found count
foreach item $found {
    lassign $item net left right track
    set tracky($net) [expr {$rowtop + 1.2 + 0.9 * $track}]
    rect m3 [expr {$left - 0.15}] [expr {$tracky($net) - 0.15}] [expr {$right + 0.15}] [expr {$tracky($net) + 0.15}]
    set trackleft($net) $left
}
set channeltop [expr {$rowtop + 1.2 + 0.9 * $count}]
puts "channel: $count tracks for [llength $spans] nets"

# the second stage's inputs and fin keep an empty track on either side, against
# Miller coupling from the outputs. The amplifiers' own nets are placed before those of
# the fine paths, so they keep the tracks nearest the row.
set ordered {}
foreach span [lsort -real -index 1 $localspans] {
    lassign $span net left right
    lappend ordered [list $net $left $right [regexp {in2[pn]$|fin$} $net] [regexp {f(in|d|o)$|vfn$} $net]]
}
lassign [assign [lsort -integer -index 4 $ordered]] found count
foreach item $found {
    lassign $item net left right track
    set tracky($net) [expr {$rowbottom - 0.9 - 0.9 * $track}]
    rect m3 [expr {$left - 0.15}] [expr {$tracky($net) - 0.15}] [expr {$right + 0.15}] [expr {$tracky($net) + 0.15}]
}
puts "below the row: $count tracks for [llength $localspans] nets"

# via row on top of a part from x0 to x1 below the row, 1.4 um under the lowest track
# that passes above it
proc under {x0 x1} {
    set lowest 0
    set track 0
    foreach taken $::used {
        foreach span $taken {
            lassign $span left right
            if {$left - 0.15 < $x1 && $right + 0.15 > $x0} { set lowest $track }
        }
        incr track
    }
    return [expr {$::rowbottom - 2.3 - 0.9 * $lowest}]
}

foreach item $risers {
    lassign $item net x y
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $tracky($net)
    via v2 m2 m3 $x $tracky($net)
}

set drops {}
foreach entry $offsetlist fine $finelist {
    lassign $fine amp side x left right xb xr rise
    set ys [under $left $right]
    offsetpair 1 $ys {*}$entry
    finecap 1 $ys $x $amp.fin $side
    decoupling 1 [under [expr {$xb - 7.2}] [expr {$xb + 7.2}]] $xb $amp.vfn $side
    set far [expr {$xr + $side * 161}]
    resistor 1 [under [expr {min($xr, $far) - 1}] [expr {max($xr, $far) + 1}]] $xr $amp.vfn $side $rise
}
foreach item $drops {
    lassign $item net x y
    rect m4 [expr {$x - 0.15}] $tracky($net) [expr {$x + 0.15}] [expr {$y - 0.15}]
    via v3 m3 m4 $x $tracky($net)
}
set drops {}
set arraybottom [expr {max($channeltop + 1.0, $rowtop + 9.4)}]
foreach entry $columnlist { column 1 $arraybottom {*}$entry }
foreach item $drops {
    lassign $item net x y
    rect m4 [expr {$x - 0.15}] $tracky($net) [expr {$x + 0.15}] [expr {$y + 0.15}]
    via v3 m3 m4 $x $tracky($net)
}

# ports, labelled on their tracks in the order of the schematic
set ports {inp inn fbp fbn outp outn vgp vgn p1 p1b p1e p1eb p2 p2b p2e p2eb
    tinj tpol test_en vcm vcmx vbp vbn vdd vss}
set index 0
foreach net $ports {
    incr index
    if {![info exists tracky($net)]} {
        # p2e drives nothing in this block; its label sits on its own stub
        set y [expr {$rowtop + 1.2 - 2.0 - 0.6 * $index}]
        set tracky($net) $y
        set trackleft($net) [expr {-4.0}]
        rect m3 -4.15 [expr {$y - 0.15}] -2.85 [expr {$y + 0.15}]
    }
    box values [snap [expr {$trackleft($net)}]]um [snap [expr {$tracky($net) - 0.15}]]um \
        [snap [expr {$trackleft($net) + 0.3}]]um [snap [expr {$tracky($net) + 0.15}]]um
    label $net c metal3
    port make $index
}

units microns
property MASKHINTS_EXTBLOCK {*}$extblock

select top cell
puts "top cell: [box values]"
writeall force
gds write elerin_int1.gds
quit -noprompt
