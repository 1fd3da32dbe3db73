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
proc MOS {name type w l nf x y {orient 0} {vias {}}} {
    global MOSCELL
    set key "$type $w $l $nf $vias"
    if {![info exists MOSCELL($key)]} {
        set c [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
            conn_gates 1 viagate 0 guard 0 {*}$vias]
        # the generator names cells by a short hash, which repeats over this many sizes:
        # give each size its own name before the next one is made
        set MOSCELL($key) [string map {. p} "${type}_w${w}_l${l}_nf${nf}[expr {$vias eq {} ? {} : {_end}}]"]
        cellname rename $c $MOSCELL($key)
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
# Block from y = yb to the north edge YTOP = yb + 69.5, on the axis XA.
proc draw_top {XA yb} {
    global GEOM
    set YTOP [expr {$yb + 69.5}]
    set yc [expr {$YTOP - 21.5}]    ;# tank capacitors' centre line
    set yu1 [expr {$YTOP - 52.0}]   ;# gain cell, north row (drains up to P1/N1)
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
    # bottom plates crossed over: C1's Metal5 north to the N line, C2's south to the P line, each
    # a 9 um strip of Metal5 with TopMetal1 on it (TopVia1 all along; 1.9 um from the top plates'
    # TopMetal1, 1.9 um from the MIM), TopVia2 up (4 rows) where it runs under its line
    R m5 [expr {$XA-20.7}] [expr {$yc+9.5}] [expr {$XA-1.3}] [expr {$yc+11.2}]
    R m5 [expr {$XA-20.7}] [expr {$yc+11}] [expr {$XA+19}] [expr {$yc+20}]
    V 5 [expr {$XA-20.4}] [expr {$yc+11.1}] [expr {$XA+18.7}] [expr {$yc+19.9}]
    V 6 [expr {$XA+3}] [expr {$yc+11.1}] [expr {$XA+18.5}] [expr {$yc+19.9}]
    R m5 [expr {$XA+1.3}] [expr {$yc-11.2}] [expr {$XA+20.7}] [expr {$yc-9.5}]
    R m5 [expr {$XA-19}] [expr {$yc-20}] [expr {$XA+20.7}] [expr {$yc-11}]
    V 5 [expr {$XA-18.7}] [expr {$yc-19.9}] [expr {$XA+20.4}] [expr {$yc-11.1}]
    V 6 [expr {$XA-18.5}] [expr {$yc-19.9}] [expr {$XA-3}] [expr {$yc-11.1}]
    # lead records (layout/leads.py): TopMetal2 from the plates' centre line to the edge, the top
    # plate's TopVia2 array, the bottom plate's strip from the cap's centre to its TopVia2 array
    puts $GEOM "tm2run P [expr {$YTOP-$yc}] 16.5"
    puts $GEOM "via P 6 16 16.8"
    puts $GEOM "strip P 21.75 9 19.4 8.8"
    puts $GEOM "via P 6 15.5 8.8"
    puts $GEOM "pair P [expr {$yc-($yu1+$yu2)/2.0}] 16.5"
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


# --- rows of devices with their channels (the tail DAC's and the drivers' devices) -------------
# A row is a line of items on one centre line: kit MOS (unturned: drains and gate north, sources
# south, each with its own substrate or NWell tie south of it) and groups of abutted kit cells
# (pins north, VDD rail north, VSS rail south).  Every terminal is a Metal2 strip to a Metal3
# track of its net in the channel north or south of the row; each track runs to its net's
# Metal4 spine(s), which join the rows.  Track widths by net (TW), spine x by net (SPINE).
array set TW {}
array set SPINE {}
array set SPINEW {}
array set SPAN {}
proc tw {net} {global TW; if {[info exists TW($net)]} {return $TW($net)}; return 0.3}
proc span {net x y} {
    global SPAN
    set k "$net $x"
    if {![info exists SPAN($k)]} {set SPAN($k) [list $y $y]; return}
    lassign $SPAN($k) a b
    set SPAN($k) [list [expr {min($a,$y)}] [expr {max($b,$y)}]]
}
# pin via points of the kit cells (on their Metal1 pins, from the kit's LEF)
array set PIN {
    sg13g2_inv_1,A {0.4675 1.685} sg13g2_inv_1,Y {0.97 2.9}
    sg13g2_buf_1,A {0.4825 2.095} sg13g2_buf_1,Y {1.45 2.9}
    sg13g2_buf_2,A {1.9475 1.68} sg13g2_buf_2,Y {1.105 2.1}
    sg13g2_buf_4,A {2.925 1.68} sg13g2_buf_4,Y {1.895 2.8}
    sg13g2_buf_8,A {1.04 1.6825} sg13g2_buf_8,Y {5.39 2.8}
    sg13g2_buf_16,A {10.85 1.685} sg13g2_buf_16,Y {8.04 2.8}
    sg13g2_inv_16,A {8.6 1.68} sg13g2_inv_16,Y {7.085 2.8}
}
array set CELLW {sg13g2_inv_1 1.44 sg13g2_buf_1 1.92 sg13g2_buf_2 2.4 sg13g2_buf_4 3.84
    sg13g2_buf_8 6.24 sg13g2_buf_16 12 sg13g2_inv_16 9.12}
# the devices' reach north and south of a row's centre line: {top bot}
proc REACH {items} {
    set top 0; set bot 0
    foreach it $items {
        switch [lindex $it 0] {
            M {
                lassign $it - name type w l nf D S G
                set top [expr {max($top, $w/2.0 + 0.48)}]
                set bot [expr {max($bot, $w/2.0 + 0.30)}]
            }
            C { set top [expr {max($top, 2.3)}]; set bot [expr {max($bot, 2.11)}] }
        }
    }
    return [list $top $bot]
}
proc ROW {yc x0 items} {
    global PIN CELLW SPINE
    set up {}; set dn {}
    set x $x0
    lassign [REACH $items] top bot
    set ty1 [expr {$yc - $bot - 0.3}]   ;# tie strip, south of the lowest gate bar
    set ty0 [expr {$ty1 - 0.6}]
    foreach it $items {
        switch [lindex $it 0] {
            S { set x [expr {$x + [lindex $it 1]}] }
            M {
                lassign $it - name type w l nf D S G
                set p [expr {$l + 0.38}]
                set m [expr {$type eq "pmos" ? 0.6 : 0.3}]
                set xc [expr {$x + $m + $nf * $p / 2.0}]
                MOS $name $type $w $l $nf $xc $yc
                set xn [expr {$xc + $nf * $p / 2.0}]
                for {set k 0} {$k <= $nf} {incr k} {
                    set xk [expr {$xc + ($k - $nf/2.0) * $p}]
                    if {$k % 2 == 0} {
                        lappend up [list $D $xk [expr {$yc + $w/2.0 - 0.1}]]
                    } else {
                        lappend dn [list $S $xk [expr {$yc - $w/2.0 + 0.1}]]
                    }
                }
                # gate tap east of the last contact
                set yg [expr {$yc + $w/2.0 + 0.14}]
                R m1 $xn $yg [expr {$xn+0.72}] [expr {$yg+0.16}]
                R m1 [expr {$xn+0.38}] $yg [expr {$xn+0.72}] [expr {$yg+0.34}]
                v1 1 [expr {$xn+0.55}] [expr {$yg+0.17}]
                lappend up [list $G [expr {$xn+0.55}] [expr {$yg+0.17}]]
                # a single finger's south gate contact alone is under Metal1's least area
                if {$nf == 1} {R m1 [expr {$xn-$p}] [expr {$yc-$w/2.0-0.40}] $xn [expr {$yc-$w/2.0-0.14}]}
                # tie under the device: substrate for nmos, NWell (to VDD) for pmos
                set x1 [expr {$xc - $nf*$p/2.0 - 0.1}]
                set x2 [expr {$xn + 0.75}]
                if {$type eq "pmos"} {
                    TAP nsd $x1 $ty0 $x2 $ty1
                    R nwell [expr {$x1-0.36}] [expr {$ty0-0.3}] [expr {$xn+1.0}] [expr {$yc+$w/2.0+0.31}]
                    set tn VDD
                } else {
                    TAP psd $x1 $ty0 $x2 $ty1
                    set tn VSS
                }
                v1 1 [expr {$xn+0.55}] [expr {($ty0+$ty1)/2}]
                lappend dn [list $tn [expr {$xn+0.55}] [expr {($ty0+$ty1)/2}]]
                set x [expr {$xn + 0.72 + ($type eq "pmos" ? 1.2 : 0.6)}]
            }
            C {
                set cells [lindex $it 1]
                set y0 [expr {$yc - 1.89}]
                set xs [expr {$x + 1.0}]
                # rails: extended west of the group, Via1 and a strip to the VDD / VSS tracks
                R m1 [expr {$xs-0.8}] [expr {$y0-0.22}] $xs [expr {$y0+0.22}]
                R m1 [expr {$xs-0.8}] [expr {$y0+3.56}] $xs [expr {$y0+4.0}]
                v1 1 [expr {$xs-0.5}] $y0
                v1 1 [expr {$xs-0.5}] [expr {$y0+3.78}]
                lappend dn [list VSS [expr {$xs-0.5}] $y0]
                lappend up [list VDD [expr {$xs-0.5}] [expr {$y0+3.78}]]
                set xc $xs
                foreach {name cell A Y} $cells {
                    STD $name $cell $xc $y0
                    foreach {pin net} [list A $A Y $Y] {
                        lassign $PIN($cell,$pin) px py
                        # Via1 inside the cell's pin (no Metal1 pad beyond it), Metal2 pad
                        set vx [expr {$xc+$px}]; set vy [expr {$y0+$py}]
                        R m2 [expr {$vx-0.15}] [expr {$vy-0.15}] [expr {$vx+0.15}] [expr {$vy+0.15}]
                        R via1 [expr {$vx-0.1}] [expr {$vy-0.1}] [expr {$vx+0.1}] [expr {$vy+0.1}]
                        lappend up [list $net [expr {$xc+$px}] [expr {$y0+$py}]]
                    }
                    set xc [expr {$xc + $CELLW($cell)}]
                }
                set x [expr {$xc + 1.0}]
            }
        }
    }
    # channels: one track a net, north for drains, gates, pins; south for sources and ties
    set yt0 [expr {$yc + $top + 0.45}]
    set ytop [CHANNEL $up $yt0 1]
    set yb0 [expr {$ty0 - 0.45}]
    set ybot [CHANNEL $dn $yb0 -1]
    return [list $ybot $ytop $x]
}
proc CHANNEL {conns y0 dir} {
    global SPINE EDGE
    set nets {}
    foreach c $conns {set n [lindex $c 0]; if {$n ni $nets} {lappend nets $n}}
    set y $y0
    foreach n $nets {
        set wt [tw $n]
        set yt [expr {$y + $dir * $wt / 2.0}]
        set xs {}
        foreach c $conns {
            lassign $c cn cx cy
            if {$cn ne $n} continue
            lappend xs $cx
            R m2 [expr {$cx-0.1}] $cy [expr {$cx+0.1}] $yt
            v1 2 $cx $yt
        }
        if {[info exists SPINE($n)]} {
            foreach sx $SPINE($n) {lappend xs $sx; v1 3 $sx $yt; span $n $sx $yt}
        }
        if {$n in $EDGE} {lappend xs 0.15}
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        R m3 $xa [expr {$yt - $wt/2.0}] $xb [expr {$yt + $wt/2.0}]
        if {$n in $EDGE} {PORT $n m3 0 [expr {$yt - $wt/2.0}] 0.3 [expr {$yt + $wt/2.0}]}
        set y [expr {$y + $dir * ($wt + 0.45)}]
    }
    return $y
}
# a row's reach north and south of its centre line, channels included
proc ROWH {items} {
    lassign [REACH $items] top bot
    set up {}; set dn {}
    foreach it $items {
        switch [lindex $it 0] {
            M {
                lassign $it - name type w l nf D S G
                foreach n [list $D $G] {if {$n ni $up} {lappend up $n}}
                foreach n [list $S [expr {$type eq "pmos" ? "VDD" : "VSS"}]] {if {$n ni $dn} {lappend dn $n}}
            }
            C {
                foreach {name cell A Y} [lindex $it 1] {foreach n [list $A $Y] {if {$n ni $up} {lappend up $n}}}
                if {"VDD" ni $up} {lappend up VDD}
                if {"VSS" ni $dn} {lappend dn VSS}
            }
        }
    }
    set a [expr {$top + 0.45}]; foreach n $up {set a [expr {$a + [tw $n] + 0.45}]}
    set b [expr {$bot + 0.3 + 0.6 + 0.45}]; foreach n $dn {set b [expr {$b + [tw $n] + 0.45}]}
    return [list $a $b]
}
# rows stacked southwards from y; returns the south edge
proc ROWS {y x0 rows} {
    foreach items $rows {
        lassign [ROWH $items] a b
        set yc [expr {$y - $a}]
        ROW $yc $x0 $items
        set y [expr {$yc - $b - 0.2}]
    }
    return $y
}
# a port at the west edge on Metal5, from its net's spine
proc STUB {net y} {
    global SPINE SPINEW
    set x [lindex $SPINE($net) 0]
    R m5 0 [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    V 4 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    span $net $x $y
    PORT $net m5 0 [expr {$y-0.3}] 0.5 [expr {$y+0.3}]
}
proc SPINES {} {
    global SPAN SPINEW
    foreach k [array names SPAN] {
        lassign $k n x
        lassign $SPAN($k) a b
        set w [expr {[info exists SPINEW($n)] ? $SPINEW($n) : 0.4}]
        R m4 [expr {$x-$w/2}] [expr {$a-0.25}] [expr {$x+$w/2}] [expr {$b+0.25}]
    }
}

# --- tail DAC -----------------------------------------------------------------------------------
# tail_dac: 21 + TC units of 12/0.5 (ng=2) into cascodes of 0.3 um steered by CMOS pass gates on
# VBC.  Drawn as rows (north to south): the cascodes (TAIL-side MS and VDD-side MH, split into
# parallel parts of 3 um fingers where the netlist has them, 6 um for bit 0), the unit array, and
# the pass gates with each bit's kit inverter and buffer.  Returns the block's south edge.
proc draw_tail {y x0} {
    # cascodes: M (TAIL) and H (VDD) of each bit, fingers as in the netlist (3 um, bit 0 6 um)
    set rows {}
    lappend rows {{M MSBa nmos 3 0.3 42 TAIL XB GB} {M MS3a nmos 3 0.3 16 TAIL X3 G3}}
    lappend rows {{M MSBb nmos 3 0.3 42 TAIL XB GB} {M MS3b nmos 3 0.3 16 TAIL X3 G3}}
    lappend rows {{M MS4a nmos 3 0.3 32 TAIL X4 G4} {M MS2 nmos 3 0.3 16 TAIL X2 G2} {M MS1 nmos 3 0.3 8 TAIL X1 G1}}
    lappend rows {{M MS4b nmos 3 0.3 32 TAIL X4 G4} {M MS0 nmos 6 0.3 2 TAIL X0 G0} {M MH0 nmos 6 0.3 2 VDD X0 H0} {M MH1 nmos 3 0.3 8 VDD X1 H1}}
    lappend rows {{M MH4a nmos 3 0.3 32 VDD X4 H4} {M MH2 nmos 3 0.3 16 VDD X2 H2}}
    lappend rows {{M MH4b nmos 3 0.3 32 VDD X4 H4} {M MH3 nmos 3 0.3 32 VDD X3 H3}}
    # unit array: 4 rows of 13 units (12/0.5, ng=2), point-symmetric about the array's centre
    # (bit 0 and one base unit at the centre pair), a shorted dummy at each row end and a dummy
    # row north and south.  B: the 21 base units, 0..4: the tail code's bits (1..16 units).
    set map {B4B3B424B3B4B B4B4310234B4B B4B432B134B4B B4B3B424B3B4B}
    set drow {}
    for {set c 0} {$c < 15} {incr c} {lappend drow [list M DU$c nmos 6 0.5 2 VSS VSS VSS]}
    set n 0
    foreach {r} [list N {*}$map S] {
        if {$r eq "N" || $r eq "S"} {
            set it {}
            foreach d $drow {lset d 1 "[lindex $d 1]$r"; lappend it $d}
            lappend rows $it
            continue
        }
        set it [list [list M DL$n nmos 6 0.5 2 VSS VSS VSS]]
        foreach b [split $r ""] {lappend it [list M MU[incr n] nmos 6 0.5 2 VSS X$b VBT]}
        lappend it [list M DR$n nmos 6 0.5 2 VSS VSS VSS]
        lappend rows $it
    }
    # pass gates: G (to the MS cascode) on VBC when the bit is 1, H (to the MH cascode) when 0,
    # each pulled to VSS when off; sizes as in the netlist.
    array set PG {B {5.25 6 3.0} 0 {1.5 1 0.5} 1 {3.0 1 0.5} 2 {6.0 1 1.0} 3 {6 2 1.0} 4 {6 4 2.0}}
    foreach pair {{B 0} {1 2} {3 4}} {
        set cells {}; set devs {}
        foreach b $pair {
            set A [expr {$b eq "B" ? "EN" : "TC$b"}]
            lappend cells xi$b sg13g2_inv_1 $A GN$b xb$b sg13g2_buf_1 $A GP$b
            lassign $PG($b) wp nf wg
            lappend devs [list M MNPG$b nmos $wp 0.13 $nf G$b VBC GP$b]
            lappend devs [list M MPPG$b pmos $wp 0.13 $nf G$b VBC GN$b]
            lappend devs [list M MNGG$b nmos $wg 0.13 1 G$b VSS GN$b]
            if {$b ne "B"} {
                lappend devs [list M MNPH$b nmos $wp 0.13 $nf H$b VBC GN$b]
                lappend devs [list M MPPH$b pmos $wp 0.13 $nf H$b VBC GP$b]
                lappend devs [list M MNGH$b nmos $wg 0.13 1 H$b VSS GP$b]
            }
        }
        lappend rows [list [list C $cells] {*}$devs]
    }
    return [ROWS $y $x0 $rows]
}

# --- switch array -------------------------------------------------------------------------------
# switch_array: 14 PMOS switches, each turned so that its fingers run east-west and centred on
# the P/N axis: every other contact combs west to its a bus, the rest east to its b bus
# (mirrored about the axis), each bus a stack Metal2 to TopMetal2 over the switch, led on
# TopMetal2 to the stripe's break pin at the edge (a west, b east).  Each switch's drivers sit
# west of it in its own band: the kit pre-driver(s), the middle inverter (bits 10..13) and the
# final inverter to VGON.  Finger widths are the netlist's per-finger widths rounded to 10 nm
# (within 0.25%); the largest final inverters and bit 13's are drawn as two parallel parts.
# Bands run from bit 13 (north, under the tail DAC) to bit 0.  Returns the south edge.
#            switch: w nf   MP: w nf   MN: w nf   pre-driver   MPM: w nf   MNM: w nf
set SWT {
    0  {3.7 2}   {1.48 1} {1.33 1} sg13g2_buf_2  {} {}
    1  {3.63 3}  {2.18 1} {1.96 1} sg13g2_buf_2  {} {}
    2  {4.0 4}   {3.2 1}  {2.88 1} sg13g2_buf_2  {} {}
    3  {4.68 5}  {2.34 2} {2.1 2}  sg13g2_buf_4  {} {}
    4  {4.9 7}   {3.43 2} {3.08 2} sg13g2_buf_4  {} {}
    5  {4.57 11} {3.35 3} {3.02 3} sg13g2_buf_8  {} {}
    6  {4.91 15} {3.68 4} {3.32 4} sg13g2_buf_8  {} {}
    7  {4.91 22} {3.6 6}  {3.89 5} sg13g2_buf_8  {} {}
    8  {4.95 32} {3.96 8} {3.56 8} sg13g2_buf_16 {} {}
    9  {4.94 47} {3.87 12} {3.8 11} sg13g2_buf_16 {} {}
    10 {4.94 69} {3.78 18} {3.83 16} sg13g2_inv_16 {3.4 6} {3.4 4}
    11 {4.99 100} {4.0 25} {3.91 23} sg13g2_inv_16 {3.75 8} {4.0 5}
    12 {4.98 147} {3.96 37} {3.99 33} sg13g2_inv_16 {3.99 11} {3.66 8}
    13 {4.99 215} {3.98 54} {3.94 49} sg13g2_inv_16 {3.79 17} {3.9 11}
}
proc draw_switch {yT x0} {
    global SWT XA WC GEOM SPINE
    foreach {k a b c d e f} $SWT {set S($k) [list $a $b $c $d $e $f]}
    set ytop0 $yT
    global BITS
    foreach b $BITS {
        lassign $S($b) sw mp mn pre mpm mnm
        lassign $sw w nf
        lassign $mp wp nfp
        lassign $mn wn nfn
        set p 0.51
        # driver rows of this band
        set P [list M MP$b pmos $wp 0.13 $nfp g$b VDD d$b]
        set N [list M MN$b nmos $wn 0.13 $nfn g$b VGON d$b]
        if {$b <= 8} {
            set rows [list [list [list C [list xs$b $pre W$b d$b]] $P $N]]
        } elseif {$b == 9} {
            set rows [list [list [list C [list xs$b $pre W$b d$b]]] [list $P $N]]
        } else {
            lassign $mpm wpm nfpm
            lassign $mnm wnm nfnm
            set PM [list M MPM$b pmos $wpm 0.13 $nfpm d$b VDD e$b]
            set NM [list M MNM$b nmos $wnm 0.13 $nfnm d$b VSS e$b]
            set C [list C [list xs$b $pre W$b e$b xt$b $pre W$b e$b]]
            if {$b == 10} {
                set rows [list [list $C] [list $PM $NM] [list $P $N]]
            } elseif {$b == 11} {
                set rows [list [list $C] [list $PM $NM] [list $P] [list $N]]
            } elseif {$b == 12} {
                set rows [list [list $C] [list $PM $NM] [list $P] [list $N]]
            } else {
                set h1 [expr {$nfp / 2}]; set h2 [expr {$nfn / 2}]
                set rows [list [list $C] [list $PM $NM] \
                    [list [lreplace $P 1 1 MP${b}a] [lreplace [lreplace $P 5 5 $h1] 1 1 MP${b}b]] \
                    [list [lreplace [lreplace $N 5 5 [expr {$nfn - $h2}]] 1 1 MN${b}a]] \
                    [list [lreplace [lreplace $N 5 5 $h2] 1 1 MN${b}b]]]
                set rows [lreplace $rows 2 2 [list [lreplace [lreplace $P 5 5 [expr {$nfp - $h1}]] 1 1 MP${b}a]] [list [lreplace [lreplace $P 5 5 $h1] 1 1 MP${b}b]]]
            }
        }
        if {$b >= 9} {set SPINE(d$b) 7.6}
        if {$b >= 10} {set SPINE(e$b) 6.6}
        set SPINE(g$b) 8.6
        # the switch and its buses: bus stack at least 3 um tall, its top 1 um under the band's
        set hs [expr {$nf * $p + 0.2}]
        set hb [expr {max($hs, 3.0)}]
        set ys [expr {$yT - 1.0 - $hb/2.0}]
        set y0 [expr {$ys + $nf * $p / 2.0}]
        set yn [expr {$ys - $nf * $p / 2.0}]
        set yg [expr {$y0 + 0.65}]
        # Via1 and Metal2 on each contact only at the end towards its own bus (a third of the
        # finger): a and b strips never run side by side over the fingers (less C across it)
        MOS SW$b pmos $w 0.13 $nf $XA $ys 90 {viadrn +33 viasrc -33}
        set hw [expr {$w / 2.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set yk [expr {$y0 - $k * $p}]
            if {$k % 2 == 0} {
                R m2 [expr {$XA-4.5}] [expr {$yk-0.1}] [expr {$XA-$hw+0.2}] [expr {$yk+0.1}]
            } else {
                R m2 [expr {$XA+$hw-0.2}] [expr {$yk-0.1}] [expr {$XA+4.5}] [expr {$yk+0.1}]
            }
        }
        foreach {x1 x2} [list [expr {$XA-9}] [expr {$XA-4}] [expr {$XA+4}] [expr {$XA+9}]] {
            R m2 $x1 [expr {$yn-0.1}] $x2 [expr {$y0+0.1}]
            V 2 [expr {$x1+0.1}] [expr {$yn}] [expr {$x2-0.1}] [expr {$y0}]
            VS 3 6 $x1 [expr {$ys-$hb/2.0}] $x2 [expr {$ys+$hb/2.0}]
        }
        # leads on TopMetal2 to the edge, at most 30 um wide (no slits), centred on the switch
        set hl [expr {min($hb, 30.0)}]
        set l1 [expr {$ys-$hl/2.0}]; set l2 [expr {$ys+$hl/2.0}]
        R m7 0 $l1 [expr {$XA-4}] $l2
        R m7 [expr {$XA+4}] $l1 $WC $l2
        PORT a$b m7 0 $l1 1 $l2
        PORT b$b m7 [expr {$WC-1}] $l1 $WC $l2
        puts $GEOM "switch $b $w $nf $hb $hl $XA $WC"
        # gate: the west gate bar led north, Via1, Metal2 under the a bus, Metal3 to the g spine
        set xg [expr {$XA - $hw - 0.22}]
        R m1 [expr {$xg-0.08}] $y0 [expr {$xg+0.08}] [expr {$yg+0.2}]
        R m1 [expr {$xg-0.18}] [expr {$yg-0.2}] [expr {$xg+0.18}] [expr {$yg+0.2}]
        v1 1 $xg $yg
        R m2 [expr {$XA-10.15}] [expr {$yg-0.15}] $xg [expr {$yg+0.15}]
        v1 2 [expr {$XA-10}] $yg
        R m3 [expr {$SPINE(g$b)-0.15}] [expr {$yg-0.15}] [expr {$XA-9.85}] [expr {$yg+0.15}]
        v1 3 $SPINE(g$b) $yg
        span g$b $SPINE(g$b) $yg
        # driver rows under the gate line
        set yr [ROWS [expr {$yg - 0.5}] $x0 $rows]
        set yB [expr {min($yr, $ys - $hb/2.0 - 1.0)}]
        set yT [expr {$yB - 1.0}]
    }
    # the switches' NWell and its tie (a strip east of the switches) to VDD at the south end
    set ybot [expr {$yT - 2.0}]
    R nwell [expr {$XA-3.4}] [expr {$ybot+0.5}] [expr {$XA+4.0}] [expr {$ytop0-0.2}]
    TAP nsd [expr {$XA+3.2}] [expr {$ybot+0.8}] [expr {$XA+3.7}] [expr {$ytop0-0.5}]
    VS 1 2 [expr {$XA+3.25}] [expr {$ybot+0.95}] [expr {$XA+3.65}] [expr {$ybot+1.35}]
    R m3 [expr {$SPINE(VDD)-0.8}] [expr {$ybot+0.85}] [expr {$XA+3.7}] [expr {$ybot+1.45}]
    V 3 [expr {$SPINE(VDD)-0.3}] [expr {$ybot+0.95}] [expr {$SPINE(VDD)+0.3}] [expr {$ybot+1.35}]
    span VDD $SPINE(VDD) [expr {$ybot+1.15}]
    return $ybot
}
# --- the core -----------------------------------------------------------------------------------
set XA 47.5
set WC 80.0
# nets that leave at the west edge on a Metal3 track
set EDGE {EN TC0 TC1 TC2 TC3 TC4 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13}
array set TW {TAIL 1.2 VDD 0.8 VSS 0.8 VGON 0.6 X0 0.6 X1 0.6 X2 0.6 X3 0.6 X4 0.6 XB 0.6}
# Metal4 spines, west of the devices: supplies, bias lines, the tail's gate and steering lines
set SPINE(VSS) 1.5; set SPINEW(VSS) 1.6
set SPINE(VDD) 3.6; set SPINEW(VDD) 1.6
set i 0
foreach n {VBT VBC GB G0 G1 G2 G3 G4 H0 H1 H2 H3 H4} {set SPINE($n) [expr {5.6 + $i}]; incr i}
set i 0
foreach n {XB X0 X1 X2 X3 X4} {set SPINE($n) [expr {19.0 + 1.6*$i}]; set SPINEW($n) 1.2; incr i}
set SPINE(TAIL) [list [expr {$XA-18}] [expr {$XA+18.5}]]; set SPINEW(TAIL) 2.0

set BITS [expr {[info exists env(CORE_BITS)] ? $env(CORE_BITS) : {13 12 11 10 9 8 7 6 5 4 3 2 1 0}}]
set SPINE(VGON) 5.6; set SPINEW(VGON) 0.6
set ybot -1.0
if {"tail" in $PARTS} {
    set ybot [draw_tail -1.0 29.0]
    puts "tail DAC: [expr {-1.0 - $ybot}] um tall"
}
if {"switch" in $PARTS} {
    set yt $ybot
    set ybot [draw_switch [expr {$ybot - 3.0}] 10.0]
    puts "switch array: [expr {$yt - $ybot}] um tall"
    STUB VGON [expr {$ybot + 3.0}]
}
if {"tank" in $PARTS} {
    set YTOP [draw_top $XA 0]
    foreach x $SPINE(TAIL) {span TAIL $x -0.5}
    # the gain cell's substrate ties to the VSS spine (Metal5 across, stacks on both ties)
    R m5 $SPINE(VSS) 5.9 [expr {$XA+16.9}] 6.5
    V 4 [expr {$SPINE(VSS)-0.15}] 6.05 [expr {$SPINE(VSS)+0.15}] 6.35
    span VSS $SPINE(VSS) 6.2
    VS 1 4 [expr {$XA-16.3}] 6.0 [expr {$XA-15.9}] 6.4
    VS 1 4 [expr {$XA+16.4}] 6.0 [expr {$XA+16.8}] 6.4
}
if {"tail" in $PARTS} {
    STUB VBT -1.5
    STUB VBC -3.0
    STUB VDD -4.5
    STUB VSS -6.0
}
SPINES

select top cell
puts "core: bbox [box values], drawn in [expr {[exec date +%s] - $t0}] s"
writeall force
gds write core.gds
close $GEOM
quit -noprompt
