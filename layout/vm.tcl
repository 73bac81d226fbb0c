# I-path vector modulator layout

# Each unit X-quad is one vertical strip of diffusion with five contact rows and
# four gates: out, cp, in_p, sp, out, cn, in_n, sn, out from the top. Units stand
# side by side, so each gate row is one poly line across a bit's block. The right
# half is the left half turned 180 degrees about the centre, so every
# differential path sees the same wiring.
#
# Every contact climbs to the bus of its row at its own unit. The in rows rise on
# Metal2 teeth to a Metal3 bus over the outer rows, the centre row climbs to a
# Metal5 line and a TopMetal1 bus over itself, and each outer row reaches a
# Metal2 bus beyond the in bus on a Metal1 finger. Only one Metal2 line fits in
# a column at this pitch, so the teeth take it and the outer rows keep to
# Metal1 under the in bus. Pads of neighbouring rows face each other only over
# the device's own contacts, because the extraction counts long parallel runs at
# this pitch as several femtofarads.

set ROW 0.51
set GAP 1.35
set INNER 6.0
set HEAD 4.8
set LEVEL0 5.9
set LEVELSTEP 1.0

# Gate track levels from the row outward, a bit a pair. Bits 2 and 1 come before
# bit 3, because their 47 kohm gates settled last in the transient bench at
# ss_cold and the stubs to the outer levels are the longest wire of a gate net.
set ORDER {5 4 2 1 3}
set TAPY 21.9
set VDDY -23.1

# Buses a side of the row, as y ranges
set INLO 0.9
set INHI 2.4
set OUTLO 2.6
set OUTHI 4.4

# Centre: out straps at +-STRAP, arms of width ARMW round +-ARMY to the centre rows
# of the other half at +-LAND, in feeds along INFOOT, TopMetal1 trunks of width TRUNK
set STRAP 4.3
set STRAPW 1.8
set NOTCH 1.4
set SHOULDER 1.2
set ARMY 5.0
set ARMW 1.8
set LAND 6.9
set TRUNK 1.64
set INFOOT {-3.7 0.3}
set FOOTHI 3.45

# Rows of the termination heads that face the array
set HEADY 17.3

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

# Stack from metal a up to metal b, with a pad on each metal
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

# Array of cuts from metal a up to metal b over a rectangle. Magic fills each via
# area with cuts; the metals reach 0.05 um past it, and TopMetal1 0.32 um, which
# with the 0.1 um border of a TopVia1 area gives the 0.42 um enclosure.
proc cuts {s a b x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    set metals {x m1 m2 m3 m4 m5 m6}
    set vias {x via1 via2 via3 via4 via5}
    for {set n $a} {$n <= $b} {incr n} {
        set grow [expr {$n == 6 ? 0.32 : 0.05}]
        rot $s [lindex $metals $n] [expr {$x1-$grow}] [expr {$y1-$grow}] [expr {$x2+$grow}] [expr {$y2+$grow}]
        if {$n < $b} {rot $s [lindex $vias $n] $x1 $y1 $x2 $y2}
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

# Width and height of a generated cell
proc extent {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    load vm
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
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

# Unit order, nested from the centre: bit 1 next to the centre gap, then the
# blocks of bits 2 to 5 outwards, with bit 0 split into its p half at the left end
# and its n half at the right end, and dummies beyond. Every bit keeps its
# centroid at the centre. A bit's gate lines reach the next bit's block only at
# the block's inner end, so the long gate tracks belong to the large gates.
proc blocks {} {
    global ROW GAP INNER
    set x [expr {-$INNER}]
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

# Drop from a gate stub on Metal1 or Metal3 onto a track on Metal2 or Metal4. A
# Metal1 stub climbs to Metal4 on pads no wider than a stub, because the other
# head's Metal3 stub passes 0.45 um away.
proc landing {x y stub track} {
    if {$stub == 3} {
        via [expr {$track == 4 ? 3 : 2}] $x $y
        return
    }
    via 1 $x $y
    if {$track == 4} {
        foreach m {m2 m3} {
            rect $m [expr {$x-0.1}] [expr {$y-0.36}] [expr {$x+0.1}] [expr {$y+0.36}]
        }
        via 2 $x $y
        via 3 $x $y
    }
}

proc levely {t} {
    global LEVEL0 LEVELSTEP
    return [expr {$LEVEL0 + $t*$LEVELSTEP}]
}

# Gate line ending in a riser to a contact head outside the buses, where the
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

# Contacts of one strip, in the frame of its half. The in rows lift their via
# 0.05 um and shift it right, the centre row shifts its via left, so that pads of
# neighbouring rows overlap only over the device's own contacts.
proc inrow {s x dir} {
    global INLO
    rot $s m1 [expr {$x-0.08}] [expr {$dir*0.35}] [expr {$x+0.21}] [expr {$dir*0.67}]
    rot $s via1 [expr {$x-0.035}] [expr {$dir*0.46}] [expr {$x+0.165}] [expr {$dir*0.66}]
    rot $s m2 [expr {$x-0.035}] [expr {$dir*0.415}] [expr {$x+0.165}] [expr {$dir*($INLO+0.25)}]
    rot $s via2 [expr {$x-0.035}] [expr {$dir*($INLO+0.005)}] [expr {$x+0.165}] [expr {$dir*($INLO+0.205)}]
}

proc centrerow {s x} {
    rot $s m1 [expr {$x-0.21}] -0.16 [expr {$x+0.08}] 0.16
    rot $s via1 [expr {$x-0.165}] -0.1 [expr {$x+0.035}] 0.1
    foreach v {via2 via3 via4} {
        rot $s $v [expr {$x-0.475}] -0.1 [expr {$x+0.035}] 0.1
    }
    foreach m {m3 m4} {
        rot $s $m [expr {$x-0.525}] -0.19 [expr {$x+0.085}] 0.19
    }
}

proc outerrow {s x dir} {
    global OUTLO OUTHI
    set ym [expr {($OUTLO+$OUTHI)/2}]
    rot $s m1 [expr {$x-0.08}] [expr {$dir*1.1}] [expr {$x+0.08}] [expr {$dir*($ym+0.25)}]
    rot $s m1 [expr {$x-0.145}] [expr {$dir*($ym-0.25)}] [expr {$x+0.145}] [expr {$dir*($ym+0.25)}]
    rot $s via1 [expr {$x-0.1}] [expr {$dir*($ym-0.2)}] [expr {$x+0.1}] [expr {$dir*($ym+0.2)}]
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
set X0 [expr {$xd - 14.5}]

# Strips, contacts and gate risers of each half
foreach s {1 -1} {
    set net [nets $s]
    foreach {k strips} $layout {
        foreach x $strips {
            place $strip [expr {$s*$x}] 0 [expr {$s > 0 ? 90 : 270}]
            inrow $s $x 1
            inrow $s $x -1
            centrerow $s $x
            outerrow $s $x 1
            outerrow $s $x -1
        }
        set xs [lindex $strips 0]
        riser $s $xs 0.3 0.765 $HEAD [dict get $net 0.765] $k
        riser $s $xs 0.75 0.255 [expr {$HEAD+0.5}] [dict get $net 0.255] $k
        riser $s $xs 0.3 -0.765 $HEAD [dict get $net -0.765] $k
        riser $s $xs 0.75 -0.255 [expr {$HEAD+0.5}] [dict get $net -0.255] $k
    }

    # bit 0: the upper half strip at the outer end, its risers outward
    place $half [expr {$s*$x0}] [expr {$s*0.51}] [expr {$s > 0 ? 90 : 270}]
    inrow $s $x0 1
    centrerow $s $x0
    outerrow $s $x0 1
    riser $s $x0 -0.3 0.765 $HEAD [dict get $net 0.765] 0
    riser $s $x0 -0.75 0.255 [expr {$HEAD+0.5}] [dict get $net 0.255] 0

    set first [lindex [lindex $layout 1] 0]

    # in buses on Metal3, continuous through the centre; where they pass the strap's
    # stack they move out by the notch and keep their width. The upper rows reach
    # bit 0, the lower ones end with bit 5.
    set busends [list 1 [expr {$x0-0.3}] -1 [expr {$outer-0.3}]]
    set notch [list [expr {-$STRAP-1.35}] [expr {-$STRAP+1.5}]]
    foreach {dir end} $busends {
        rot $s m3 $end [expr {$dir*$INLO}] [lindex $notch 0] [expr {$dir*$INHI}]
        rot $s m3 [lindex $notch 0] [expr {$dir*$NOTCH}] [lindex $notch 1] [expr {$dir*($INHI+$NOTCH-$INLO)}]
        rot $s m3 [lindex $notch 1] [expr {$dir*$INLO}] 0 [expr {$dir*$INHI}]

        # Widen the bus to the notch's top for a shoulder's length on either side of
        # the notch, because a bare jog leaves only the 1.0 um overlap of the two runs
        # to carry the current.
        lassign $notch left right
        foreach {x1 x2} [list [expr {$left-$SHOULDER}] $left $right [expr {$right+$SHOULDER}]] {
            rot $s m3 $x1 [expr {$dir*$INLO}] $x2 [expr {$dir*($INHI+$NOTCH-$INLO)}]
        }
    }

    # outer buses on Metal2, joined by the strap in the centre gap
    set inner [expr {-$STRAP+$STRAPW/2}]
    set outside [expr {-$STRAP-$STRAPW/2}]
    set stack [list [expr {-$STRAP-1.2}] [expr {-$STRAP+1.2}]]
    foreach {dir end} $busends {
        rot $s m2 $end [expr {$dir*$OUTLO}] $inner [expr {$dir*$OUTHI}]
    }
    rot $s m2 $outside [expr {-$OUTHI}] $inner $OUTHI

    # strap up to Metal5 between the in buses at its midpoint, then the arm on
    # Metal5 round the far side to the centre row of the other half
    cuts $s 2 5 [expr {[lindex $stack 0]+0.05}] [expr {-$INLO+0.26}] [expr {[lindex $stack 1]-0.05}] [expr {$INLO-0.26}]
    set arm [expr {$ARMW/2}]
    set leg [lindex $stack 0]
    rot $s m5 $leg [expr {-$ARMY-$arm}] [expr {$leg+$ARMW}] 0
    rot $s m5 $leg [expr {-$ARMY-$arm}] [expr {$LAND+$arm}] [expr {-$ARMY+$arm}]
    rot $s m5 [expr {$LAND-1}] [expr {-$ARMY-$arm}] [expr {$LAND+1}] 0.31
    rot $s m6 [expr {$LAND-1.32}] [expr {-$ARMY-$arm-0.32}] [expr {$LAND+1.32}] 0.82
    rot $s via5 [expr {$LAND-1}] [expr {-$ARMY-$arm}] [expr {$LAND+1}] 0.31

    # centre row: Metal2 line, Metal5 line and TopMetal1 bus over it
    rot $s m2 [expr {$x0-0.6}] -0.1 [expr {$first+0.1}] 0.1
    rot $s m5 [expr {$x0-0.3}] -0.31 [expr {$first+0.25}] 0.31
    rot $s via5 [expr {$x0-0.3}] -0.31 [expr {$first+0.25}] 0.31
    rot $s m6 [expr {$x0-0.65}] -0.82 [expr {$first+0.65}] 0.82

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

# Substrate tap in the centre gap, within the latch-up distance of the inner bits
box values [um -0.6] [um -0.3] [um 0.6] [um 0.3]
sg13g2::subconn_draw

# in feeds: each bus climbs through a foot along it, inside the arm of its side,
# to a TopMetal1 trunk to the north edge
lassign $INFOOT fx1 fx2
foreach s {1 -1} name {in_p in_n} {
    set vx [expr {max($fx1, -$STRAP+1.5)}]
    cuts $s 3 5 [expr {$vx+0.05}] [expr {$INLO+0.05}] [expr {$fx2+1.15}] [expr {$INHI-0.05}]
    rot $s m5 $fx1 $INLO $fx2 $FOOTHI
    rot $s via5 [expr {$fx1+0.32}] [expr {$INLO+0.24}] [expr {$fx2-0.32}] $FOOTHI
    rot $s m6 $fx1 [expr {$INLO-0.08}] $fx2 [expr {$FOOTHI+0.32}]
    set tx $fx1
    set top [expr {$TAPY+0.2}]
    rect m6 [expr {$s*$tx}] [expr {$s*($INLO-0.08)}] [expr {$s*($tx+$TRUNK)}] $top
    set pin($name) [expr {$s*($tx+$TRUNK/2)}]
    text $name metal6 $pin($name) [expr {$top-0.2}]
}

# Widen in_n's trunk above the centre buses, so that its longer run from below the
# row has the resistance of in_p's run from above it
set top [expr {$TAPY+0.2}]
set above [expr {$top-$FOOTHI-0.32}]
set below [expr {2.46+$INLO-0.08}]
set wide [expr {($top-2.46)*$TRUNK/($above-$below)}]
rect m6 [expr {-$fx1-$TRUNK}] 2.46 [expr {-$fx1-$TRUNK+$wide}] $top

# out trunks to the south edge: out_n below its landing, out_p below the centre
# bus of the left half
set bottom [expr {$VDDY-0.3}]
rect m6 [expr {$LAND-1.32}] $bottom [expr {$LAND+1.32}] [expr {-$ARMY-$ARMW/2}]
rect m6 [expr {-$LAND-1.32}] $bottom [expr {-$LAND+1.32}] -0.82
set pin(out_n) $LAND
set pin(out_p) [expr {-$LAND}]
text out_n metal6 $LAND [expr {$bottom+0.2}]
text out_p metal6 [expr {-$LAND}] [expr {$bottom+0.2}]

# Gate tracks above (p) and below (n) the strips at the levels of ORDER, each
# joining the heads of a bit's two blocks. The rhigh stands in line at the track's
# outer end, with straight nets on the left and cross nets on the right. Straight
# tracks run on Metal2 and cross tracks on Metal4, because neighbouring tracks on
# one metal 1 um apart coupled about 50 aF per um of run in the extraction.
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
    set t [expr {2*[lsearch $ORDER $k] + ($kind eq "cross" ? 1 : 0)}]
    set y [expr {$s*[levely $t]}]
    set xs {}
    set track [expr {$kind eq "straight" ? 2 : 4}]
    set climbs {}
    foreach head $heads($net) {
        lassign $head x yh
        lappend xs $x
        if {abs($yh) < $HEAD + 0.25} {
            set stub 1
            rect m1 [expr {$x-0.105}] $yh [expr {$x+0.105}] [expr {$y+$s*0.15}]
        } else {
            # the higher head of each block climbs on Metal3, so that the two nets'
            # stubs do not run side by side on Metal1
            set stub 3
            rect m1 [expr {$x-0.145}] [expr {$yh-0.16}] [expr {$x+0.145}] [expr {$yh+0.16}]
            via 1 $x $yh
            rect m2 [expr {$x-0.19}] [expr {$yh-0.19}] [expr {$x+0.19}] [expr {$yh+0.19}]
            via 2 $x $yh
            rect m3 [expr {$x-0.1}] [expr {$yh-$s*0.15}] [expr {$x+0.1}] [expr {$y+$s*0.15}]
        }
        landing $x $y $stub $track
        if {$stub == 1 && $track == 4} {lappend climbs $x}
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
        rect m4 [expr {$lo-0.15}] [expr {$y-0.1}] $inner [expr {$y+0.1}]
        stack 2 4 $inner $y

        # join a head's climb that stands 0.14 um from the rhigh's landing
        foreach x $climbs {
            if {abs($inner - $x) < 0.6} {
                foreach m {m2 m3} {
                    rect $m [expr {$x-0.1}] [expr {$y-0.2}] [expr {$inner+0.2}] [expr {$y+0.2}]
                }
            }
        }
    }
    place $rhigh $centre $y 90
    foreach x [list $inner $far] {
        rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    }
    set ends($net) [list $far $y]
}

# Terminations near the pins: the in rppds below the north tap strip and the out
# rppds above the south one. Each RF head is stacked up to its trunk with two rows
# of cuts a level and the other head is strapped on Metal1 and Metal2 to a vss
# plate at its edge, which carries a vss label, because the tap strips are rated
# for 0.4 mA. The RF heads keep their rows at +-HEADY whatever the size, and the
# cells grow toward the plates.
#
# Each pin sees 140 ohm to vss with its wiring, and the in rppds are 0.03 um
# longer because less wiring lies in series with them. At 5.4 um the generator
# puts 16 contacts in a head, 4.8 mA against the 4.5 mA RMS that a termination
# carries, where 5.3 um gets 15.
set rin [device rppd w 5.4 l 2.59 bar 0 guard 0 doports 0]
set rout [device rppd w 5.4 l 2.56 bar 0 guard 0 doports 0]
foreach name {in_p in_n out_p out_n} {
    set xt $pin($name)
    if {[string match in* $name]} {
        set cell $rin
        set dir -1
        set tv 1.68
    } else {
        set cell $rout
        set dir 1
        set tv 1.26
    }
    lassign [extent $cell] width height
    set termhalf($name) [expr {$width/2 - 0.02}]
    set hy [expr {-$dir*$HEADY}]
    set yc [expr {$hy - $dir*($height/2 - 0.19)}]
    set xc [expr {$xt + ($xt < 0 ? -1 : 1)*($termhalf($name)-$TRUNK/2)}]
    set lo [expr {$xc-$termhalf($name)}]
    set hi [expr {$xc+$termhalf($name)}]
    place $cell $xc $yc

    # second row of Via1 beside the generator's, then Via2 to Via4 and TopVia1
    rect m1 $lo $hy $hi [expr {$hy+$dir*0.6}]
    cuts 1 1 2 [expr {$lo+0.05}] [expr {$hy+$dir*0.31}] [expr {$hi-0.05}] [expr {$hy+$dir*0.51}]
    cuts 1 2 5 [expr {$lo+0.05}] [expr {$hy-$dir*0.1}] [expr {$hi-0.05}] [expr {$hy+$dir*0.51}]
    set yv1 [expr {$hy-$dir*0.31}]
    set yv2 [expr {$hy+$dir*1.15}]
    rect m5 [expr {$xt-$tv}] $yv1 [expr {$xt+$tv}] $yv2
    rect via5 [expr {$xt-$tv}] $yv1 [expr {$xt+$tv}] $yv2
    rect m6 [expr {$xt-$tv-0.32}] [expr {$yv1-$dir*0.32}] [expr {$xt+$tv+0.32}] [expr {$yv2+$dir*0.32}]

    # vss head to the plate on Metal1 and on the Metal2 beside it
    set yv [expr {$dir > 0 ? -$TAPY : $TAPY}]
    set back [expr {$yc-$dir*$height/2}]
    rect m1 [expr {$lo-0.2}] [expr {$back+$dir*0.335}] [expr {$hi+0.2}] $yv
    rect m2 [expr {$lo+0.05}] [expr {$back+$dir*0.375}] [expr {$hi-0.05}] [expr {$yv+$dir*0.3}]
    cuts 1 1 2 [expr {$lo+0.1}] [expr {$yv+$dir*0.95}] [expr {$hi-0.1}] [expr {$yv+$dir*0.35}]
}
foreach dir {1 -1} name {in_p out_p} {
    set edge [expr {$dir*$TAPY}]
    set reach [expr {abs($pin($name))+2*$termhalf($name)-$TRUNK/2+0.2}]
    rect m1 [expr {-$reach}] [expr {$edge-$dir*1.0}] $reach [expr {$edge+$dir*0.2}]
    text vss metal1 0 [expr {$edge-$dir*0.4}]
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
}

# Substrate tap strips above and below, which are vss, and the vdd strap
foreach y [list [expr {-$TAPY}] $TAPY] {
    box values [um [expr {$X0-0.8}]] [um [expr {$y-0.1}]] [um [expr {-$X0+0.8}]] [um [expr {$y+0.1}]]
    sg13g2::subconn_draw
    rect m1 [expr {$X0-0.8}] [expr {$y-0.2}] [expr {-$X0+0.8}] [expr {$y+0.2}]
}
rect m4 [expr {$X0+7.9}] [expr {$VDDY-0.3}] [expr {-$X0-7.9}] [expr {$VDDY+0.3}]
text vdd metal4 0 $VDDY

# Write the GDS
select top cell
expand
gds write vm_magic.gds
quit -noprompt
