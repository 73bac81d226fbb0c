# I-path vector modulator layout

# Each unit X-quad is one vertical strip of diffusion with five contact rows and
# four gates: out, cp, in_p, sp, out, cn, in_n, sn, out from the top. Units stand
# side by side, so each gate row is one poly line across a bit's block, and each
# contact row is collected by one spine. The right half is the left half turned
# 180 degrees about the centre, so every differential path sees the same wiring.

set ROW 0.51
set GAP 1.35
set HEAD 1.5
set LEVEL0 2.6
set LEVELSTEP 1.0
set TAPY 18.6
set VDDY -19.8

# Paint and label in um
proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc text {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Rectangle in the frame of one half: s = -1 turns it 180 degrees
proc rot {s layer x1 y1 x2 y2} {
    rect $layer [expr {$s*$x1}] [expr {$s*$y1}] [expr {$s*$x2}] [expr {$s*$y2}]
}

# Via of 0.2 um between metal n and n+1, one cut
proc via {n x y} {
    rect [lindex {x via1 via2 via3 via4} $n] [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# Stack from metal a up to metal b, with a pad on each metal. The Metal1 pad is
# only the via's enclosure, because the contact rows are 0.51 um apart.
proc stack {a b x y} {
    set metals {x m1 m2 m3 m4 m5}
    for {set n $a} {$n <= $b} {incr n} {
        if {$n == 1} {
            rect m1 [expr {$x-0.145}] [expr {$y-0.105}] [expr {$x+0.145}] [expr {$y+0.105}]
        } else {
            rect [lindex $metals $n] [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
        }
        if {$n < $b} {via $n $x $y}
    }
}

# Generate each distinct device once
proc device {gencell args} {
    global cells
    set key "$gencell $args"
    if {![info exists cells($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$gencell scratch {*}$args
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
        select clear
    }
    return $cells($key)
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# Contact columns and gate contacts of a transistor cell, in its own frame
proc contacts {cell nf} {
    load $cell
    select top cell
    set whole [box values]
    foreach type {ndiffc pdiffc polycont} {
        box values {*}$whole
        select clear
        select area $type
        set found($type) [select bbox]
    }
    select clear
    load vm
    set diff [expr {[lindex $found(ndiffc) 2] - [lindex $found(ndiffc) 0] > 0.1 ? $found(ndiffc) : $found(pdiffc)}]
    lassign $diff x1 y1 x2 y2
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$x1 + 0.08 + $i*($x2 - $x1 - 0.16)/$nf}]
    }
    return [list $columns $y1 $y2 $found(polycont)]
}

# Unit order, nested from the centre: bit 1 next to the centre, then the blocks of
# bits 2 to 5 outwards, with bit 0 split into its p half at the left end and its n
# half at the right end, and dummies beyond. Every bit keeps its centroid at the
# centre. A bit's gate lines reach the next bit's block only at the block's inner
# end, so the track that joins the two halves of bit k is about as long as the
# blocks of the bits below it, and the long tracks belong to the large gates.
proc blocks {} {
    global ROW GAP
    set x [expr {-1.1}]
    set found {}
    for {set k 1} {$k <= 5} {incr k} {
        set strips {}
        for {set i 0} {$i < 2**($k-1)} {incr i} {
            lappend strips [expr {$x - $i*$ROW}]
        }
        lappend found $k $strips
        set x [expr {[lindex $strips end] - $GAP}]
    }
    return $found
}

# Net names of the left half: s = -1 gives the right half, turned and with p and n
# exchanged
proc nets {s} {
    if {$s > 0} {
        return {1.02 out_n 0.51 in_p 0 out_p -0.51 in_n -1.02 out_n
                0.765 cross_gate_p 0.255 straight_gate_p -0.255 cross_gate_n -0.765 straight_gate_n}
    }
    return {1.02 out_p 0.51 in_n 0 out_n -0.51 in_p -1.02 out_p
            0.765 cross_gate_n 0.255 straight_gate_n -0.255 cross_gate_p -0.765 straight_gate_p}
}

proc levely {t} {
    global LEVEL0 LEVELSTEP
    return [expr {$LEVEL0 + $t*$LEVELSTEP}]
}

# Gate line ending in a riser to a contact head outside the strips, where the
# riser stands dx inward of the block's first strip
proc riser {s xs dx yg yh net k} {
    global heads
    set xr [expr {$xs + $dx}]
    set up [expr {$yg > 0 ? 1 : -1}]
    rot $s poly [expr {min($xs, $xr)-0.065}] [expr {$yg-0.065}] [expr {max($xs, $xr)+0.065}] [expr {$yg+0.065}]
    rot $s poly [expr {$xr-0.065}] $yg [expr {$xr+0.065}] [expr {$up*$yh}]
    rot $s poly [expr {$xr-0.15}] [expr {$up*$yh-0.15}] [expr {$xr+0.15}] [expr {$up*$yh+0.15}]
    rot $s pc [expr {$xr-0.08}] [expr {$up*$yh-0.08}] [expr {$xr+0.08}] [expr {$up*$yh+0.08}]
    rot $s m1 [expr {$xr-0.13}] [expr {$up*$yh-0.13}] [expr {$xr+0.13}] [expr {$up*$yh+0.13}]
    lappend heads($net$k) [list [expr {$s*$xr}] [expr {$s*$up*$yh}]]
}

# Start the top cell
cellname create vm
load vm
snap internal

set strip [device sg13_lv_nmos w 0.3 l 0.13 nf 4 viasrc 0 viadrn 0 viagate 0 guard 0 topc 0 botc 0 doports 0]
set half [device sg13_lv_nmos w 0.3 l 0.13 nf 2 viasrc 0 viadrn 0 viagate 0 guard 0 topc 0 botc 0 doports 0]
set layout [blocks]
set outer [lindex [lindex $layout end] end]
set x0 [expr {$outer - 0.84}]
set xd [expr {$x0 - 1.36}]

# Terminations, their vss rail and the driver columns beyond the dummies
set TERMX [expr {5.54 - $xd}]
set VSSX [expr {$TERMX + 4.0}]
set X0 [expr {-$TERMX - 17.0}]

# Strips, contacts and gate risers of each half
foreach s {1 -1} {
    set net [nets $s]
    foreach {k strips} $layout {
        foreach x $strips {
            place $strip [expr {$s*$x}] 0 [expr {$s > 0 ? 90 : 270}]
            foreach y {0.51 -0.51} {
                rot $s m1 [expr {$x-0.145}] [expr {$y-0.16}] [expr {$x+0.145}] [expr {$y+0.16}]
                rot $s via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
            }
        }
        set xs [lindex $strips 0]
        riser $s $xs 0.3 0.765 $HEAD [dict get $net 0.765] $k
        riser $s $xs 0.75 0.255 [expr {$HEAD+0.5}] [dict get $net 0.255] $k
        riser $s $xs 0.3 -0.765 $HEAD [dict get $net -0.765] $k
        riser $s $xs 0.75 -0.255 [expr {$HEAD+0.5}] [dict get $net -0.255] $k
    }

    # bit 0: the upper half strip at the outer end, its risers outward
    place $half [expr {$s*$x0}] [expr {$s*0.51}] [expr {$s > 0 ? 90 : 270}]
    rot $s m1 [expr {$x0-0.145}] 0.35 [expr {$x0+0.145}] 0.67
    rot $s via1 [expr {$x0-0.1}] 0.41 [expr {$x0+0.1}] 0.61
    riser $s $x0 -0.3 0.765 $HEAD [dict get $net 0.765] 0
    riser $s $x0 -0.75 0.255 [expr {$HEAD+0.5}] [dict get $net 0.255] 0

    # out spines on Metal1 over their contact rows, up to the crossover at the centre
    set near [expr {$s > 0 ? 0.12 : -0.48}]
    set mid [expr {$s > 0 ? -0.48 : 0.12}]
    rot $s m1 [expr {$x0-0.75}] 0.94 $near 1.10
    rot $s m1 [expr {$x0-0.75}] -1.10 $near -0.94
    rot $s m1 $x0 -0.08 $mid 0.08

    # outer rows step up to Metal2 past bit 0 and run to the termination
    set xj [expr {$x0-0.6}]
    foreach y {1.02 -1.02} {
        stack 1 3 [expr {$s*$xj}] [expr {$s*$y}]
    }
    rot $s m3 [expr {$xj-0.1}] -1.02 [expr {$xj+0.1}] 1.02
    rot $s m2 [expr {-$TERMX}] -1.12 [expr {$xj+0.19}] -0.92

    # dummy strip at the end: gates, contacts and a substrate tap on one net
    place $strip [expr {$s*$xd}] 0 [expr {$s > 0 ? 90 : 270}]
    foreach y {0.765 0.255 -0.255 -0.765} {
        rot $s poly [expr {$xd-0.6}] [expr {$y-0.065}] [expr {$xd-0.3}] [expr {$y+0.065}]
    }
    rot $s poly [expr {$xd-0.6}] -0.83 [expr {$xd-0.45}] 0.83
    rot $s poly [expr {$xd-0.9}] -0.15 [expr {$xd-0.6}] 0.15
    rot $s pc [expr {$xd-0.83}] -0.08 [expr {$xd-0.67}] 0.08
    rot $s m1 [expr {$xd-0.13}] -1.1 [expr {$xd+0.13}] 1.1
    rot $s m1 [expr {$xd-1.4}] -0.13 [expr {$xd}] 0.13
    set xt [expr {$s*($xd-1.3)}]
    box values [um [expr {$xt-0.1}]] [um -1.2] [um [expr {$xt+0.1}]] [um 1.2]
    sg13g2::subconn_draw
}

# in spines on Metal2, each over its own contact row from end to end
rect m2 [expr {-$TERMX}] 0.41 [expr {-$outer+0.15}] 0.61
rect m2 [expr {$outer-0.15}] -0.61 $TERMX -0.41
text in_p metal2 [expr {-$TERMX+0.3}] 0.51
text in_n metal2 [expr {$TERMX-0.3}] -0.51

# Crossover at the centre: out_p climbs to Metal3 and out_n to Metal4
stack 1 3 -0.6 0
rect m3 -0.7 -1.63 -0.5 1.63
foreach y {1.53 -1.53} {
    rect m3 -0.7 [expr {$y-0.1}] 0.7 [expr {$y+0.1}]
}
foreach y {1.02 -1.02} {
    rect m3 0.5 [expr {min($y, 1.53*$y/abs($y))-0.1}] 0.7 [expr {max($y, 1.53*$y/abs($y))+0.1}]
    stack 1 3 0.6 $y
    stack 1 4 0 $y
}
rect m4 -0.1 -1.17 0.1 1.17
stack 1 4 0 0

# Gate tracks on Metal2 above (p) and below (n) the strips, bit 5 nearest, each
# joining the heads of a bit's two blocks. The rhigh stands in line at the track's
# outer end, with straight nets on the left and cross nets on the right.
set rlength {0 14.4 1 14.4 2 14.4 3 7.2 4 3.5 5 1.7}
foreach net [lsort [array names heads]] {
    regexp {^(straight|cross)_gate_([pn])(\d)$} $net -> kind pol k
    set s [expr {$pol eq "p" ? 1 : -1}]
    set l [dict get $rlength $k]
    set span [expr {$l/2 + 0.24}]
    set rhigh [device rhigh w 0.5 l $l bar 0 guard 0 doports 0]
    if {$k == 0} {
        # bit 0 has one gate: its rhigh stands upright beside the head
        lassign [lindex $heads($net) 0] xh yh
        set side [expr {$xh < 0 ? -1 : 1}]
        set xr [expr {$kind eq "straight" ? $xh + $side*0.25 : $xh - $side*0.6}]
        set yb [expr {$s*$LEVEL0}]
        rect m1 [expr {$xh-0.105}] $yh [expr {$xh+0.105}] [expr {$yb+$s*0.2}]
        rect m1 [expr {min($xh, $xr)-0.105}] [expr {$yb-0.2}] [expr {max($xh, $xr)+0.105}] [expr {$yb+0.2}]
        place $rhigh $xr [expr {$yb+$s*$span}] 0
        rect m2 [expr {$xr-0.2}] [expr {$yb-0.2}] [expr {$xr+0.2}] [expr {$yb+0.2}]
        set ye [expr {$yb+2*$s*$span}]
        if {$kind eq "straight"} {
            # one step further out, so the straight driver line clears the cross rhigh
            set ye [expr {$ye+$s*0.6}]
        }
        rect m2 [expr {$xr-0.2}] [expr {$yb+2*$s*$span-$s*0.2}] [expr {$xr+0.2}] [expr {$ye+$s*0.2}]
        set ends($net) [list $xr $ye]
        continue
    }
    set t [expr {2*(5 - $k) + ($kind eq "cross" ? 1 : 0)}]
    set y [expr {$s*[levely $t]}]
    set xs {}
    foreach head $heads($net) {
        lassign $head x yh
        lappend xs $x
        if {abs($yh) < $HEAD + 0.25} {
            rect m1 [expr {$x-0.105}] $yh [expr {$x+0.105}] [expr {$y+$s*0.15}]
            via 1 $x $y
        } else {
            # the higher head of each block climbs on Metal3, so that the two nets'
            # stubs do not run side by side on Metal1
            rect m1 [expr {$x-0.145}] [expr {$yh-0.16}] [expr {$x+0.145}] [expr {$yh+0.16}]
            via 1 $x $yh
            rect m2 [expr {$x-0.19}] [expr {$yh-0.19}] [expr {$x+0.19}] [expr {$yh+0.19}]
            via 2 $x $yh
            rect m3 [expr {$x-0.1}] [expr {$yh-$s*0.15}] [expr {$x+0.1}] [expr {$y+$s*0.15}]
            via 2 $x $y
        }
    }
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    set sides {}
    foreach other [array names heads *_gate_$pol$k] {
        foreach head $heads($other) {lappend sides [lindex $head 0]}
    }
    if {$kind eq "straight"} {
        set inner [expr {[tcl::mathfunc::min {*}$sides] - 0.44}]
        set centre [expr {$inner - $span}]
        set far [expr {$centre - $span}]
        rect m2 $inner [expr {$y-0.1}] [expr {$hi+0.15}] [expr {$y+0.1}]
    } else {
        set inner [expr {[tcl::mathfunc::max {*}$sides] + 0.44}]
        set centre [expr {$inner + $span}]
        set far [expr {$centre + $span}]
        rect m2 [expr {$lo-0.15}] [expr {$y-0.1}] $inner [expr {$y+0.1}]
    }
    place $rhigh $centre $y 90
    foreach x [list $inner $far] {
        rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    }
    set ends($net) [list $far $y]
}

# Terminations: rppd from each RF net's end to vss, in_p and out_n on the left
foreach s {1 -1} {
    set rin [device rppd w 6 l 0.9 bar 0 guard 0 doports 0]
    set rout [device rppd w 3 l 0.9 bar 0 guard 0 doports 0]
    foreach cell [list $rin $rout] y [list 0.51 -1.02] half {2.93 1.43} dir {1 -1} {
        set x [expr {-$TERMX}]
        set low $y
        set high [expr {$y + $dir*1.38}]
        place $cell [expr {$s*$x}] [expr {$s*($y + $dir*0.69)}] [expr {$s > 0 ? 0 : 180}]
        rot $s m2 [expr {$x-$half}] [expr {$low-0.19}] [expr {$x+$half}] [expr {$low+0.19}]
        rot $s m2 [expr {$x-$half}] [expr {$high-0.19}] [expr {$x+$half}] [expr {$high+0.19}]
        rot $s m2 [expr {$x}] [expr {$high-0.19}] [expr {-$VSSX-0.3}] [expr {$high+0.19}]
        rot $s via2 [expr {-$VSSX-0.1}] [expr {$high-0.1}] [expr {-$VSSX+0.1}] [expr {$high+0.1}]
    }
    text [expr {$s > 0 ? "out_n" : "out_p"}] metal2 [expr {-$s*($TERMX-0.3)}] [expr {-$s*1.02}]
}

# Driver columns: straight inverters on the left, cross inverters on the right
set nsize {5 {2.4 2} 4 {1.2 1} 3 {0.6 1} 2 {0.3 1} 1 {0.3 1} 0 {0.3 1}}
set psize {5 {6.4 4} 4 {3.2 2} 3 {1.6 1} 2 {0.8 1} 1 {0.8 1} 0 {0.8 1}}
foreach fx {1 -1} kind {straight cross} {
    set vssrail [expr {$fx*($X0-0.5)}]
    set vddrail [expr {$fx*($X0+8.2)}]
    for {set k 0} {$k <= 5} {incr k} {
        set yc [expr {10.0 - 4.0*(5 - $k)}]
        set xv [expr {$fx*($X0 + 9.2 + 0.6*(5 - $k))}]
        lassign [dict get $nsize $k] wn nfn
        lassign [dict get $psize $k] wp nfp
        set n [device sg13_lv_nmos w [expr {$wn/$nfn}] l 0.13 nf $nfn viasrc 0 viadrn 0 viagate 0 guard 0 topc 1 botc 0 doports 0]
        set p [device sg13_lv_pmos w [expr {$wp/$nfp}] l 0.13 nf $nfp viasrc 0 viadrn 0 viagate 0 guard 0 topc 1 botc 0 doports 0]
        set xn [expr {$fx*($X0 + 1.5)}]
        set xp [expr {$fx*($X0 + 5.3)}]
        place $n $xn $yc
        place $p $xp $yc
        lassign [contacts $n $nfn] cn nlo nhi gn
        lassign [contacts $p $nfp] cp plo phi gp
        set yin [expr {$yc + max([lindex $gn 3], [lindex $gp 3]) + 0.25}]
        set yo [expr {$yc + min($nlo, $plo) - 0.4}]
        set yr [expr {$yo - 0.6}]

        # input: gate contacts joined on Metal1
        foreach x0 [list $xn $xp] g [list $gn $gp] {
            lassign $g gx1 gy1 gx2 gy2
            rect m1 [expr {$x0+$gx1-0.05}] [expr {$yc+$gy1}] [expr {$x0+$gx2+0.05}] [expr {$yin+0.2}]
        }
        rect m1 $xn $yin $xp [expr {$yin+0.2}]
        text ${kind}_n\[$k\] metal1 [expr {($xn+$xp)/2}] [expr {$yin+0.1}]

        # drains to the output bar, sources to the rails
        set drains {}
        foreach x0 [list $xn $xp] columns [list $cn $cp] hi [list $nhi $phi] rail [list vss vdd] {
            set i 0
            foreach c $columns {
                set x [expr {$x0 + $fx*$c}]
                set y [expr {$i % 2 == 0 ? $yo : $yr}]
                rect m1 [expr {$x-0.105}] [expr {$y-0.15}] [expr {$x+0.105}] [expr {$yc+$hi}]
                via 1 $x $y
                if {$i % 2 == 0} {lappend drains $x} else {lappend sources($rail) $x}
                incr i
            }
        }
        set first [lindex $drains 0]
        rect m2 [expr {$first - $fx*0.15}] [expr {$yo-0.15}] $xv [expr {$yo+0.15}]
        rect m2 [expr {$xv-0.15}] [expr {$yo-0.15}] [expr {$xv+0.15}] [expr {$yo+0.15}]
        via 2 $xv $yo
        set last [lindex $sources(vss) end]
        rect m2 [expr {$vssrail-$fx*0.3}] [expr {$yr-0.15}] [expr {$last+$fx*0.15}] [expr {$yr+0.15}]
        via 2 $vssrail $yr
        set first [lindex $sources(vdd) 0]
        rect m2 [expr {$first-$fx*0.15}] [expr {$yr-0.15}] [expr {$vddrail+$fx*0.3}] [expr {$yr+0.15}]
        via 2 $vddrail $yr
        unset sources

        # substrate and well taps under the rails' ends
        set xt [expr {$fx*($X0 + 0.2)}]
        box values [um [expr {$xt-0.2}]] [um [expr {$yr-0.2}]] [um [expr {$xt+0.2}]] [um [expr {$yr+0.2}]]
        sg13g2::subconn_draw
        via 1 $xt $yr
        set xw [expr {$fx*($X0 + 7.0)}]
        rect nsd [expr {$xw-0.27}] [expr {$yr-0.27}] [expr {$xw+0.27}] [expr {$yr+0.27}]
        rect nsc [expr {$xw-0.2}] [expr {$yr-0.2}] [expr {$xw+0.2}] [expr {$yr+0.2}]
        rect m1 [expr {$xw-0.2}] [expr {$yr-0.25}] [expr {$xw+0.2}] [expr {$yr+0.25}]
        via 1 $xw $yr

        # output line up and down to both halves' resistors, on Metal4 over the rest
        set net ${kind}_on_$k
        set lane [expr {abs([lindex $ends(${kind}_gate_p$k) 1])}]
        rect m3 [expr {$xv-0.15}] [expr {min(-$lane, $yo)-0.15}] [expr {$xv+0.15}] [expr {max($lane, $yo)+0.15}]
        text $net metal3 $xv 0
        foreach pol {p n} {
            lassign $ends(${kind}_gate_$pol$k) xe ye
            via 3 $xv $ye
            stack 2 4 $xe $ye
            rect m4 [expr {$xv-$fx*0.15}] [expr {$ye-0.15}] [expr {$xe+$fx*0.19}] [expr {$ye+0.15}]
        }
    }

    # nwell over the pmos column, rails and their taps
    rect nwell [expr {$fx*($X0+3.6)}] -13.0 [expr {$fx*($X0+7.7)}] 12.0
    rect m3 [expr {$vssrail-0.3}] [expr {-$TAPY-0.2}] [expr {$vssrail+0.3}] [expr {$TAPY+0.2}]
    rect m3 [expr {$vddrail-0.3}] [expr {$VDDY-0.3}] [expr {$vddrail+0.3}] 11.0
    foreach y [list [expr {-$TAPY}] $TAPY] {stack 1 3 $vssrail $y}
    stack 3 4 $vddrail $VDDY
    rect m3 [expr {-$fx*$VSSX-0.3}] [expr {-$TAPY-0.2}] [expr {-$fx*$VSSX+0.3}] [expr {$TAPY+0.2}]
    foreach y [list [expr {-$TAPY}] $TAPY] {stack 1 3 [expr {-$fx*$VSSX}] $y}
}

# Substrate tap strips above and below, which are vss, and the vdd strap
foreach y [list [expr {-$TAPY}] $TAPY] {
    box values [um [expr {$X0-0.8}]] [um [expr {$y-0.1}]] [um [expr {-$X0+0.8}]] [um [expr {$y+0.1}]]
    sg13g2::subconn_draw
    rect m1 [expr {$X0-0.8}] [expr {$y-0.2}] [expr {-$X0+0.8}] [expr {$y+0.2}]
}
text vss metal1 0 [expr {$TAPY+0.15}]
rect m4 [expr {$X0+7.9}] [expr {$VDDY-0.3}] [expr {-$X0-7.9}] [expr {$VDDY+0.3}]
text vdd metal4 0 $VDDY

# Write the GDS
select top cell
expand
gds write vm_magic.gds
quit -noprompt
