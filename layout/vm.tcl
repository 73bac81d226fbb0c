# I-path vector modulator layout

# Row of unit X-quads: the p half (in_p) is the upper row, the n half (in_n) is the
# same row turned 180 degrees about the centre, so every differential path sees the
# same wiring. Units sit at 1.02 um pitch and share each out diffusion with a
# neighbour. Out diffusions join the two rows through the middle.

set H 0.7
set DROP 0.19
set LEVEL0 1.5
set LEVELSTEP 1.0
set DUMMYX 1.07
set ENDTAPX 2.47
set TERMX 40.5
set X0 -58.0
set TAPY 14.5
set VDDY -15.7
set VSSX 44.8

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

# Stack from metal a up to metal b, with landing pads of the minimum area
proc stack {a b x y} {
    set metals {x m1 m2 m3 m4 m5}
    for {set n $a} {$n < $b} {incr n} {
        if {$n > $a} {rect [lindex $metals $n] [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]}
        via $n $x $y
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

# Unit order, nested from the centre: unit 0 is bit 0, units 1 are bit 1, units 2
# and 3 bit 2, up to units 16 to 31 for bit 5, with dummies at 32. Every bit keeps
# its centroid at the centre, and its gate line spans about twice its own units, so
# each gate carries about the same wire load for its size. An interleaved order
# would run every gate line over the whole row.
proc bit {d} {
    set a [expr {abs($d)}]
    if {$a > 31} {return dummy}
    if {$a == 0} {return 0}
    return [expr {int(floor(log($a)/log(2) + 1e-9)) + 1}]
}

# Centre of unit d along the row
proc ux {d} {
    return [expr {1.02*$d}]
}

# Gate kinds of a unit's left and right gates in the upper row. The out diffusion
# right of an even unit is out_p, so its right gate is the straight switch.
proc kinds {d} {
    return [expr {$d % 2 == 0 ? {cross straight} : {straight cross}}]
}

proc level {kind k} {
    return [expr {2*(5 - $k) + ($kind eq "cross" ? 1 : 0)}]
}

proc levely {t} {
    global H LEVEL0 LEVELSTEP
    return [expr {$H + $LEVEL0 + $t*$LEVELSTEP}]
}

# Start the top cell
cellname create vm
load vm
snap internal

set switch [device sg13_lv_nmos w 0.3 l 0.13 nf 2 viasrc 0 viadrn 0 viagate 0 guard 0 topc 1 botc 0 doports 0]
set rowend [expr {[ux 31] + 0.51}]

# Each half, the lower one turned about the centre: switches, the in spine on
# Metal2 over the row, out diffusions down to the middle, where each out_p
# diffusion of the upper row drops to the out spine on Metal3 above the in spine
foreach s {1 -1} pol {p n} in {in_p in_n} out {out_p out_n} {
    for {set d -31} {$d <= 31} {incr d} {
        set k [bit $d]
        if {$k eq "dummy"} continue
        set x [ux $d]
        place $switch [expr {$s*$x}] [expr {$s*($H + 0.245)}] [expr {$s > 0 ? 0 : 180}]
        rot $s m1 [expr {$x-0.145}] [expr {$H-0.06}] [expr {$x+0.145}] [expr {$H+0.26}]
        rot $s via1 [expr {$x-0.1}] [expr {$H+0.05}] [expr {$x+0.1}] [expr {$H+0.25}]
        foreach side {-1 1} {
            set xc [expr {$x + $side*0.51}]
            rot $s m1 [expr {$xc-0.105}] 0 [expr {$xc+0.105}] [expr {$H+0.26}]
        }
        set xp [expr {$x + ($d % 2 == 0 ? 0.51 : -0.51)}]
        rot $s via1 [expr {$xp-0.1}] [expr {$DROP-0.1}] [expr {$xp+0.1}] [expr {$DROP+0.1}]
        rot $s m2 [expr {$xp-0.19}] [expr {$DROP-0.19}] [expr {$xp+0.19}] [expr {$DROP+0.19}]
        rot $s via2 [expr {$xp-0.1}] [expr {$DROP-0.1}] [expr {$xp+0.1}] [expr {$DROP+0.1}]
        rot $s m3 [expr {$xp-0.1}] [expr {$DROP-0.15}] [expr {$xp+0.1}] [expr {$H+0.25}]

        # gate contacts: two gates of one net around an out diffusion share one
        lassign [kinds $d] leftkind rightkind
        set xg [expr {$x + 0.255}]
        if {[bit [expr {$d+1}]] eq $k && abs([ux [expr {$d+1}]] - $x - 1.02) < 0.01} {
            set xg [expr {$x + 0.51}]
            rot $s poly [expr {$xg-0.405}] [expr {$H+0.37}] [expr {$xg+0.405}] [expr {$H+0.67}]
            rot $s m1 [expr {$xg-0.385}] [expr {$H+0.44}] [expr {$xg+0.385}] [expr {$H+0.60}]
        }
        lappend stubs(${rightkind}_gate_$pol$k) [expr {$s*$xg}]
        if {!([bit [expr {$d-1}]] eq $k && abs($x - [ux [expr {$d-1}]] - 1.02) < 0.01)} {
            lappend stubs(${leftkind}_gate_$pol$k) [expr {$s*($x - 0.255)}]
        }
    }
    rot $s m2 [expr {-$TERMX}] [expr {$H+0.05}] [expr {$rowend-0.33}] [expr {$H+0.25}]
    rot $s m3 [expr {-$rowend-0.1}] [expr {$H+0.05}] $TERMX [expr {$H+0.25}]
    text $in metal2 [expr {-$s*($TERMX-0.3)}] [expr {$s*($H+0.15)}]
    text $out metal3 [expr {$s*($TERMX+0.3)}] [expr {$s*($H+0.15)}]
}

# Stubs up to each gate net's track on Metal2, the rhigh in line at the track's end
# (straight nets on the left, cross nets on the right), then the driver line
set rlength {0 14.4 1 14.4 2 14.4 3 7.2 4 3.5 5 1.7}
foreach net [lsort [array names stubs]] {
    regexp {^(straight|cross)_gate_([pn])(\d)$} $net -> kind pol k
    set s [expr {$pol eq "p" ? 1 : -1}]
    set t [level $kind $k]
    set y [expr {$s*[levely $t]}]
    set xs {}
    foreach x $stubs($net) {
        lappend xs $x
        rect m1 [expr {$x-0.105}] [expr {$s*($H+0.44)}] [expr {$x+0.105}] [expr {$y+$s*0.15}]
        via 1 $x $y
    }
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    set l [dict get $rlength $k]
    set span [expr {$l/2 + 0.24}]
    set rhigh [device rhigh w 0.5 l $l bar 0 guard 0 doports 0]
    if {$kind eq "straight"} {
        set inner [expr {-[ux [expr {2**$k - 1}]] - 0.75}]
        set centre [expr {$inner - $span}]
        set outer [expr {$centre - $span}]
        rect m2 $inner [expr {$y-0.1}] [expr {$hi+0.15}] [expr {$y+0.1}]
    } else {
        set inner [expr {[ux [expr {2**$k - 1}]] + 0.75}]
        set centre [expr {$inner + $span}]
        set outer [expr {$centre + $span}]
        rect m2 [expr {$lo-0.15}] [expr {$y-0.1}] $inner [expr {$y+0.1}]
    }
    place $rhigh $centre $y 90
    foreach x [list $inner $outer] {
        rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    }
    set ends($net) [list $outer $y]
}

# Dummy units at both ends, every terminal on a substrate tap
foreach s {1 -1} {
    foreach side {-1 1} {
        set x [expr {$side*($rowend + $DUMMYX)}]
        place $switch [expr {$s*$x}] [expr {$s*($H+0.245)}] [expr {$s > 0 ? 0 : 180}]
        rot $s m1 [expr {$x-0.64}] [expr {$H+0.07}] [expr {$x+0.64}] [expr {$H+0.60}]
        rot $s m1 [expr {$x}] [expr {$H+0.07}] [expr {$side*($rowend + $ENDTAPX)}] [expr {$H+0.23}]
    }
}
foreach side {-1 1} {
    set x [expr {$side*($rowend + $ENDTAPX)}]
    box values [um [expr {$x-0.1}]] [um [expr {-$H-0.3}]] [um [expr {$x+0.1}]] [um [expr {$H+0.3}]]
    sg13g2::subconn_draw
}

# Terminations: rppd from each RF spine's end to vss
foreach s {1 -1} {
    set rin [device rppd w 6 l 0.9 bar 0 guard 0 doports 0]
    set rout [device rppd w 3 l 0.9 bar 0 guard 0 doports 0]
    foreach cell [list $rin $rout] x [list [expr {-$TERMX}] $TERMX] half {2.93 1.43} {
        set low [expr {$H + 0.15}]
        set high [expr {$low + 1.38}]
        place $cell [expr {$s*$x}] [expr {$s*($low + 0.69)}] [expr {$s > 0 ? 0 : 180}]
        rot $s m2 [expr {$x-$half}] [expr {$low-0.19}] [expr {$x+$half}] [expr {$low+0.19}]
        rot $s m2 [expr {$x-$half}] [expr {$high-0.19}] [expr {$x+$half}] [expr {$high+0.19}]
        set side [expr {$x < 0 ? -1 : 1}]
        rot $s m2 [expr {$x}] [expr {$high-0.19}] [expr {$side*($VSSX+0.3)}] [expr {$high+0.19}]
        rot $s via2 [expr {$side*$VSSX-0.1}] [expr {$high-0.1}] [expr {$side*$VSSX+0.1}] [expr {$high+0.1}]
    }
    # out spine down to its termination's head
    foreach dx {-1.2 -0.6 0 0.6 1.2} {
        set x [expr {$TERMX+$dx}]
        rot $s via2 [expr {$x-0.1}] [expr {$H+0.05}] [expr {$x+0.1}] [expr {$H+0.25}]
    }
    rot $s m3 [expr {$TERMX-1.43}] [expr {$H-0.04}] [expr {$TERMX+1.43}] [expr {$H+0.34}]
}

# Driver columns: straight inverters on the left, cross inverters on the right
set nsize {5 {2.4 2} 4 {1.2 1} 3 {0.6 1} 2 {0.3 1} 1 {0.15 1} 0 {0.15 1}}
set psize {5 {6.4 4} 4 {3.2 2} 3 {1.6 1} 2 {0.8 1} 1 {0.4 1} 0 {0.2 1}}
foreach fx {1 -1} kind {straight cross} {
    set left [expr {$fx*$X0}]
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
        set lane [lindex $ends(${kind}_gate_p$k) 1]
        rect m3 [expr {$xv-0.15}] [expr {min(-$lane, $yo)-0.15}] [expr {$xv+0.15}] [expr {max($lane, $yo)+0.15}]
        text $net metal3 $xv [expr {$yo+0.5}]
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
text vss metal1 0 $TAPY
rect m4 [expr {$X0+7.9}] [expr {$VDDY-0.3}] [expr {-$X0-7.9}] [expr {$VDDY+0.3}]
text vdd metal4 0 $VDDY

# Write the GDS
select top cell
expand
gds write vm_magic.gds
quit -noprompt
