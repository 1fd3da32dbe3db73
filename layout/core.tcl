# core: the drawn core of pestrip (gain cell, tank capacitors, tail DAC, switch array) in Magic,
# from the kit's device generators and standard cells.  Batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# Writes build/layout/core.gds and build/layout/core_geom.txt (the drawn lengths, widths and via
# counts of the P, N and switch leads, read by layout/leads.py).  Sizes follow the leaf netlists
# of xschem/ (gain_cell, tank_cap, tail_dac, switch_array); every length is in um.
#
# Floorplan (north up; the P/N axis is the vertical line x = XA):
#   north edge   P and N on TopMetal2 towards the inductor (P west of the axis, N east)
#   tank         the two 18.2 um MIM capacitors side by side, each plate crossed to the other side
#   gain cell    the cross-coupled pair, two rows of 4 + 2 dummies, common centroid
#   tail DAC     unit array (4 x 13, common centroid, dummy ring), cascodes, pass gates, kit cells
#   switches     14 PMOS switches on the axis, a leads to the west edge, b leads to the east edge,
#                their drivers and kit pre-drivers west of them
set t0 [exec date +%s]
set OUT [expr {[info exists env(CORE_OUT)] ? $env(CORE_OUT) : "build/layout"}]
set PARTS [expr {[info exists env(CORE_PARTS)] ? $env(CORE_PARTS) : "tank gain tail switch"}]
file mkdir $OUT
cd $OUT
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
cellname create core
load core
snap internal
set GEOM [open core_geom.txt w]

# --- drawing helpers (um; every coordinate snapped to the 5 nm grid) ----------------------------
proc g {v} {return [expr {round($v * 200.0) / 200.0}]}
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# one via level k over a rect (1..4: Via1..Via4, 5: TopVia1, 6: TopVia2); metals enclose it
array set VLO {1 m1 2 m2 3 m3 4 m4 5 m5 6 m6}
array set VHI {1 m2 2 m3 3 m4 4 m5 5 m6 6 m7}
array set VEN {1 0.05 2 0.05 3 0.05 4 0.05 5 0.0 6 0.0}
array set VEH {1 0.05 2 0.05 3 0.05 4 0.05 5 0.32 6 0.0}
proc V {k x1 y1 x2 y2} {
    global VLO VHI VEN VEH
    set e $VEN($k); R $VLO($k) [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]
    set e $VEH($k); R $VHI($k) [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]
    R via$k $x1 $y1 $x2 $y2
}
# a stack of via levels k1..k2 on one rect
proc VS {k1 k2 x1 y1 x2 y2} {for {set k $k1} {$k <= $k2} {incr k} {V $k $x1 $y1 $x2 $y2}}
# a small via (0.2 um cut region) centred at x y
proc v1 {k x y} {V $k [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]}
# substrate (psd) or NWell (nsd) tie with contacts and Metal1
proc TAP {type x1 y1 x2 y2} {
    R ${type} $x1 $y1 $x2 $y2
    R m1 [expr {$x1+0.02}] [expr {$y1+0.02}] [expr {$x2-0.02}] [expr {$y2-0.02}]
    R [string index $type 0]sc [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
}
# a port label on a drawn metal shape of this cell
set PORTN 0
proc PORT {name layer x1 y1 x2 y2} {
    global PORTN
    R $layer $x1 $y1 $x2 $y2
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make [incr PORTN]
}
proc NETLABEL {name layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
}

# Kit MOS from the generator, one cell per size, placed by its centre.  orient: 0, v (mirrored
# north-south) or 90 (turned clockwise: fingers run east-west, contact 0 northmost).
# Geometry of the generator's lv MOS (seen in its output): contact pitch p = l + 0.38, contact k
# at (k - nf/2) p from the centre (k even: its "D", odd: "S"), a Metal2 strip 0.2 wide over each
# contact to w/2 - 0.03, Metal1 gate bars w/2 + 0.14 to w/2 + 0.30 from the centre joining the
# gates over the contacts' span, the pmos NWell 0.46 beyond the end contacts and 0.31 beyond w/2.
array set MOSCELL {}
proc MOS {name type w l nf x y {orient 0}} {
    global MOSCELL
    set key "$type $w $l $nf"
    if {![info exists MOSCELL($key)]} {
        set MOSCELL($key) [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
            conn_gates 1 viagate 0 guard 0]
        load core
    }
    set o [expr {$orient eq "0" ? "" : $orient}]
    box values 0 0 0 0
    if {$o eq ""} {
        getcell $MOSCELL($key) child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $MOSCELL($key) $o child 0 0 parent [g $x]um [g $y]um
    }
    identify $name
}
# contact k's coordinate along the finger row (x for orientation 0 and v, y for 90)
proc ck {c l nf k {orient 0}} {
    set p [expr {$l + 0.38}]
    if {$orient eq "90"} {return [expr {$c - ($k - $nf / 2.0) * $p}]}
    return [expr {$c + ($k - $nf / 2.0) * $p}]
}
# kit standard cell, lower-left corner at x y (orientation N)
proc STD {name cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g $y]um
    identify $name
}

# --- tank and gain cell -------------------------------------------------------------------------
# Block from y = yb to the north edge YTOP = yb + 57.5, on the axis XA.
proc draw_top {XA yb} {
    global GEOM
    set YTOP [expr {$yb + 57.5}]
    set yc [expr {$YTOP - 17.0}]    ;# tank capacitors' centre line
    set yu1 [expr {$YTOP - 40.0}]   ;# gain cell, north row (drains up to P1/N1)
    set yu2 [expr {$yu1 - 8.8}]     ;# south row, mirrored (drains down to P2/N2)
    # tank_cap: C1 (top plate P, bottom N) west, C2 (top N, bottom P) east, mirrored about the
    # axis: each side carries one top and one bottom plate.  18.2 um square, 1.5 fF/um2.
    foreach {n cx} [list C1 [expr {$XA - 11}] C2 [expr {$XA + 11}]] {
        box values 0 0 0 0
        set cc [magic::gencell_makecell sg13g2::cap_cmim w 18.2 l 18.2]
        load core
        getcell $cc child 0 0 parent [g $cx]um [g $yc]um
        identify X$n
    }
    # top plates to the TopMetal2 lines (TopVia2 over the plates' TopMetal1)
    V 6 [expr {$XA-19}] [expr {$yc-8.4}] [expr {$XA-3}] [expr {$yc+8.4}]
    V 6 [expr {$XA+3}] [expr {$yc-8.4}] [expr {$XA+19}] [expr {$yc+8.4}]
    # bottom plates crossed over: C1's Metal5 north to the N line, C2's south to the P line
    R m5 [expr {$XA-20.7}] [expr {$yc+9.5}] [expr {$XA-1.3}] [expr {$yc+11.2}]
    R m5 [expr {$XA-20.7}] [expr {$yc+11}] [expr {$XA+19}] [expr {$yc+14}]
    VS 5 6 [expr {$XA+3}] [expr {$yc+11.1}] [expr {$XA+18.5}] [expr {$yc+13.9}]
    R m5 [expr {$XA+1.3}] [expr {$yc-11.2}] [expr {$XA+20.7}] [expr {$yc-9.5}]
    R m5 [expr {$XA-19}] [expr {$yc-14}] [expr {$XA+20.7}] [expr {$yc-11}]
    VS 5 6 [expr {$XA-18.5}] [expr {$yc-13.9}] [expr {$XA-3}] [expr {$yc-11.1}]
    # P and N: TopMetal2, 16.5 wide, 5 apart (the wide-line spacing), from the pair to the edge
    R m7 [expr {$XA-19}] [expr {$yu2-5.5}] [expr {$XA-2.5}] $YTOP
    R m7 [expr {$XA+2.5}] [expr {$yu2-7.9}] [expr {$XA+19}] $YTOP
    PORT P m7 [expr {$XA-19}] [expr {$YTOP-2}] [expr {$XA-2.5}] $YTOP
    PORT N m7 [expr {$XA+2.5}] [expr {$YTOP-2}] [expr {$XA+19}] $YTOP

    # gain_cell: M1 (D P, G N) and M2 (D N, G P), 140/0.13 ng=28 each, drawn as 4 units of
    # 7 fingers (5 um) each; rows  Dm A B A B Dm  over  Dm B A B A Dm  (A = M1, B = M2): common
    # centroid, interdigitated, a shorted dummy (all terminals VSS) at each row end.
    set p 0.51
    set rows [list [list $yu1 0 {D A B A B D}] [list $yu2 v {D B A B A D}]]
    foreach r $rows {
        lassign $r yu o pat
        set s [expr {$o eq "v" ? -1 : 1}]   ;# +1: drains north
        # tracks: P then N beyond the drains, TAIL beyond the sources (shared by both rows)
        set yP [expr {$yu + $s*4.4}]
        set yN [expr {$yu + $s*6.8}]
        set yT [expr {$yu - $s*4.4}]
        for {set i 0} {$i < 6} {incr i} {
            set xu [expr {$XA + ($i - 2.5) * 5.2}]
            set t [lindex $pat $i]
            MOS G$t$i[expr {$s > 0 ? "n" : "s"}] nmos 5 0.13 7 $xu $yu $o
            # gate tap east of the fingers: Metal1 bar extension, Via1 pad, Metal2 strip
            set x7 [expr {$xu + 3.5*$p}]
            R m1 $x7 [expr {$yu + $s*2.64}] [expr {$xu+2.55}] [expr {$yu + $s*2.80}]
            R m1 [expr {$xu+2.2}] [expr {$yu + $s*2.64}] [expr {$xu+2.55}] [expr {$yu + $s*2.98}]
            v1 1 [expr {$xu+2.375}] [expr {$yu + $s*2.81}]
            if {$t eq "D"} {
                # dummy: every strip and the gate onto a Metal2 bar beyond the gate bar
                set yb0 [expr {$yu + $s*3.0}]; set yb1 [expr {$yu + $s*3.3}]
                for {set k 0} {$k <= 7} {incr k} {
                    set x [expr {$xu + ($k - 3.5)*$p}]
                    R m2 [expr {$x-0.1}] [expr {$yu + $s*2.4}] [expr {$x+0.1}] $yb1
                }
                R m2 [expr {$xu+2.225}] [expr {$yu + $s*2.66}] [expr {$xu+2.525}] $yb1
                if {$i == 0} {
                    R m2 [expr {$XA-16.3}] $yb0 [expr {$xu+2.5}] $yb1
                    v1 1 [expr {$XA-16.1}] [expr {($yb0+$yb1)/2}]
                } else {
                    R m2 [expr {$xu-1.885}] $yb0 [expr {$XA+16.8}] $yb1
                    v1 1 [expr {$XA+16.6}] [expr {($yb0+$yb1)/2}]
                }
                continue
            }
            set dn [expr {$t eq "A" ? $yP : $yN}]
            set gn [expr {$t eq "A" ? $yN : $yP}]
            for {set k 0} {$k <= 7} {incr k} {
                set x [expr {$xu + ($k - 3.5)*$p}]
                set ye [expr {$k % 2 == 0 ? $dn : $yT}]
                R m2 [expr {$x-0.1}] [expr {$yu + ($ye > $yu ? 2.4 : -2.4)}] [expr {$x+0.1}] [expr {$ye + ($ye > $yu ? 0.15 : -0.15)}]
                v1 2 $x $ye
            }
            R m2 [expr {$xu+2.225}] [expr {$yu + $s*2.66}] [expr {$xu+2.525}] [expr {$gn + $s*0.15}]
            v1 2 [expr {$xu+2.375}] $gn
        }
        # P and N tracks on Metal3 + Metal4, stacked to the TopMetal2 lines
        foreach {y x1 x2} [list $yP [expr {$XA-10}] [expr {$XA-4}] $yN [expr {$XA+4}] [expr {$XA+10}]] {
            R m3 [expr {$XA-15.5}] [expr {$y-1}] [expr {$XA+15.5}] [expr {$y+1}]
            V 3 [expr {$XA-15.4}] [expr {$y-0.9}] [expr {$XA+15.4}] [expr {$y+0.9}]
            VS 4 5 $x1 [expr {$y-0.9}] $x2 [expr {$y+0.9}]
            V 6 $x1 [expr {$y-0.95}] $x2 [expr {$y+0.95}]
        }
    }
    # TAIL track between the rows (Metal3 + Metal4), and its two leads south to the tail DAC
    set yT [expr {$yu1 - 4.4}]
    R m3 [expr {$XA-19}] [expr {$yT-1}] [expr {$XA+19.5}] [expr {$yT+1}]
    V 3 [expr {$XA-18.9}] [expr {$yT-0.9}] [expr {$XA+19.4}] [expr {$yT+0.9}]
    NETLABEL TAIL m4 [expr {$XA-18.9}] [expr {$yT-0.9}] [expr {$XA-17.1}] [expr {$yT+0.9}]
    foreach {x1 x2} [list [expr {$XA-19}] [expr {$XA-17}] [expr {$XA+17.5}] [expr {$XA+19.5}]] {
        R m3 $x1 [expr {$yb - 0.5}] $x2 [expr {$yT+1}]
        V 3 [expr {$x1+0.1}] [expr {$yb - 0.4}] [expr {$x2-0.1}] [expr {$yT+0.9}]
    }
    # substrate ties west and east of the pair (the dummies' VSS)
    TAP psd [expr {$XA-16.5}] [expr {$yu2-3.4}] [expr {$XA-15.7}] [expr {$yu1+3.4}]
    TAP psd [expr {$XA+16.2}] [expr {$yu2-3.4}] [expr {$XA+17.0}] [expr {$yu1+3.4}]
    return $YTOP
}

# --- the core -----------------------------------------------------------------------------------
set XA 39.5
if {"tank" in $PARTS} {
    set YTOP [draw_top $XA 0]
    PORT TAIL m4 [expr {$XA-19}] -0.5 [expr {$XA-17}] 0.5
    PORT VSS m1 [expr {$XA-16.48}] 6 [expr {$XA-15.72}] 7
}

select top cell
puts "core: bbox [box values], drawn in [expr {[exec date +%s] - $t0}] s"
writeall force
gds write core.gds
close $GEOM
quit -noprompt
