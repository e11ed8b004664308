# unit counts, as in spice/core.spice
set n_r4 10
set n_r3a 5
set n_r3b 8
set r_unit 98.2
set n_c1 13
set n_c2 14
set c_unit 11.95
# rows of c1 and c2 units, common centroid
set c_pattern {C1 C2 C2 C1}

# wiring, um
set track_pitch 0.8
set track_width 0.3
set via_size 0.3
set wire_width 0.2
set channel_gap 1.5
set spine_pitch 1.0

set out build/layout
file mkdir $out
cd $out
units microns
drc off
crashbackups stop

# bent resistors: the kit's KLayout PCells, written by layout/pcells.py
gds readonly true
gds read pcells.gds
set pcells [dict create]
source pcells.tcl

# ports and outline of a generated cell, read back from its .mag
proc read_cell {cell} {
    set f [open $cell.mag]
    set text [read $f]
    close $f
    set scale 0.01
    set section ""
    set labels [dict create]
    set fixed {}
    set llx 1e9; set lly 1e9; set urx -1e9; set ury -1e9
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> section]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$section eq "checkpaint"} continue
            set llx [expr {min($llx, $x1 * $scale)}]
            set lly [expr {min($lly, $y1 * $scale)}]
            set urx [expr {max($urx, $x2 * $scale)}]
            set ury [expr {max($ury, $y2 * $scale)}]
        } elseif {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> x1 y1 x2 y2 name]} {
            dict set labels $name [list [expr {($x1 + $x2) * $scale / 2}] [expr {($y1 + $y2) * $scale / 2}]]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set fixed [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return [dict create labels $labels fixed $fixed bbox [list $llx $lly $urx $ury]]
}

# one generated device per parameter set
set devices [dict create]
proc device {gen args} {
    global devices
    set key [list $gen {*}$args]
    if {[dict exists $devices $key]} {return [dict get $devices $key]}
    set here [cellname list self]
    load scratch
    box values 0 0 0 0
    magic::gencell sg13g2::$gen probe {*}$args
    set cell [instance list celldef probe]
    select cell probe
    delete
    writeall force $cell
    load $here
    set info [read_cell $cell]
    dict set info cell $cell
    dict set info gen $gen
    dict set info params $args
    dict set devices $key $info
    return $info
}

# a device turned a quarter clockwise: (x, y) becomes (y, -x)
proc turn {item} {
    lassign $item kind info nets
    lassign [dict get $info bbox] llx lly urx ury
    dict set info bbox [list $lly [expr {-$urx}] $ury [expr {-$llx}]]
    set labels [dict create]
    dict for {name xy} [dict get $info labels] {
        lassign $xy x y
        dict set labels $name [list $y [expr {-$x}]]
    }
    dict set info labels $labels
    dict set info orient 90
    return [list $kind $info $nets]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {layer x y {size 0}} {
    global via_size
    if {$size == 0} {set size $via_size}
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# mos: source and drain columns up, gates down; columns alternate D S D S
proc mos_terminals {info x y nets} {
    set labels [dict get $info labels]
    lassign $nets d g s nf
    if {$nf == 1} {
        lassign [dict get $labels D] xd ysd
        set xs [lindex [dict get $labels S] 0]
        set yg [lindex [dict get $labels G] 1]
    } else {
        lassign [dict get $labels D0] xd ysd
        set xs [lindex [dict get $labels S1] 0]
        set yg [lindex [dict get $labels G0] 1]
    }
    set pitch [expr {$xs - $xd}]
    if {[dict exists $info gatevia]} {set yg [expr {$yg - 0.6}]}
    set terms {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend terms [list [expr {$k % 2 ? $s : $d}] [expr {$x + $xd + $k * $pitch}] [expr {$y + $ysd}] up metal2]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend terms [list $g [expr {$x + $xd + ($k + 0.5) * $pitch}] [expr {$y + $yg}] down metal2]
    }
    return $terms
}

proc item_terminals {kind info nets ox oy} {
    set terms {}
    switch $kind {
        tap {
            set terms [list [list [lindex $nets 0] $ox [expr {$oy - 1.0}] down metal2]]
        }
        cap {
            # nets: top plate, bottom plate
            lassign [dict get $info fixed] llx lly urx ury
            lappend terms [list [lindex $nets 0] [expr {$ox + $llx - 2.2}] $oy up metal2]
            lappend terms [list [lindex $nets 1] [expr {$ox + $urx + 1.9}] $oy up metal2]
        }
        mos {
            set terms [mos_terminals $info $ox $oy $nets]
        }
        res {
            # nets: the net of R1 and of R2
            lassign [dict get $info bbox] llx lly urx ury
            set cy [expr {($lly + $ury) / 2.0}]
            foreach pin {R1 R2} net $nets {
                lassign [dict get $info labels $pin] lx ly
                lappend terms [list $net [expr {$ox + $lx}] [expr {$oy + $ly}] [expr {$ly > $cy ? "up" : "down"}] metal2]
            }
        }
        cell {
            # nets: direction and the nets of the cell's ports
            lassign $nets dir map
            dict for {port s} [dict get $info spines] {
                if {![dict exists $map $port]} continue
                lassign $s sx y1 y2
                lappend terms [list [dict get $map $port] [expr {$ox + $sx}] [expr {$oy + ($dir eq "up" ? $y2 : $y1)}] $dir metal4]
            }
        }
    }
    return $terms
}

# top plate through a TopMetal1 tab and TopVia1 on the left, bottom plate
# through a Metal5 tab on the right, both down to metal2
proc cap_contacts {info ox oy} {
    lassign [dict get $info fixed] llx lly urx ury
    set xt [expr {$ox + $llx - 2.2}]
    rect metal6 [expr {$ox + $llx - 3.0}] [expr {$oy - 0.9}] $ox [expr {$oy + 0.9}]
    via via5 $xt $oy 0.7
    rect metal5 [expr {$xt - 0.5}] [expr {$oy - 0.5}] [expr {$xt + 0.5}] [expr {$oy + 0.5}]
    foreach v {via4 via3 via2} {via $v $xt $oy 0.4}
    set xb [expr {$ox + $urx + 1.9}]
    rect metal5 [expr {$ox + $urx - 0.1}] [expr {$oy - 0.5}] [expr {$xb + 0.5}] [expr {$oy + 0.5}]
    foreach v {via4 via3 via2} {via $v $xb $oy 0.4}
}

# a cell of rows of devices or cells: each terminal drops in metal2 (metal4 from a
# cell) to its net's metal3 track in the channel above or below its row; nets in
# more than one channel join on metal4 spines beside their drops; ports of a cell
# have their spines at its right, and the top cell's (local) are labelled where they are
# row item: {kind what nets}, kind tap, mos, res, cap or cell
proc build_cell {name rows ports {local 0} {pitch 0}} {
    global track_width wire_width channel_gap spine_pitch cells
    set track_pitch [expr {$pitch == 0 ? $::track_pitch : $pitch}]
    set labels [dict create]
    load $name
    set m4 {}
    set y 0
    set xmax 0
    set channels {}
    foreach row $rows {
        set placed {}
        set x 2.0
        set top -1e9; set bottom 1e9
        foreach item $row {
            lassign $item kind what nets
            if {$kind eq "cell"} {
                set info [dict get $cells $what]
            } elseif {$kind eq "tap"} {
                set info [dict create bbox {0 -1.4 0 0}]
            } else {
                set info $what
            }
            lassign [dict get $info bbox] llx lly urx ury
            if {$kind eq "cap"} {
                set llx [expr {$llx - 4.0}]
                set urx [expr {$urx + 4.0}]
            }
            # bottoms aligned
            if {[llength $placed] > 0} {set x [expr {$x + 1.2}]}
            set ox [expr {$x - $llx}]
            set dy [expr {$kind eq "tap" ? 0 : -$lly}]
            set x [expr {$ox + $urx}]
            lappend placed [list $kind $info $nets $ox $dy]
            set top [expr {max($top, $ury + $dy)}]
            set bottom [expr {min($bottom, $lly + $dy)}]
        }
        set rowend $x
        # nets of the channels below and above
        set down {}
        set up {}
        foreach p $placed {
            lassign $p kind info nets ox dy
            foreach t [item_terminals $kind $info $nets $ox $dy] {
                set net [lindex $t 0]
                if {[lindex $t 3] eq "up"} {
                    if {$net ni $up} {lappend up $net}
                } elseif {$net ni $down} {lappend down $net}
            }
        }
        set oy [expr {$y + 2 * $channel_gap + [llength $down] * $track_pitch - $bottom}]
        set ch_down [dict create]
        set k 0
        foreach net $down {
            dict set ch_down $net [expr {$y + $channel_gap + ($k + 0.5) * $track_pitch}]
            incr k
        }
        set ch_up [dict create]
        set k 0
        foreach net $up {
            dict set ch_up $net [expr {$oy + $top + $channel_gap + ($k + 0.5) * $track_pitch}]
            incr k
        }
        set y [expr {$oy + $top + $channel_gap + [llength $up] * $track_pitch}]
        # the row
        foreach p $placed {
            lassign $p kind info nets ox dy
            set cy [expr {$oy + $dy}]
            if {$kind eq "tap"} {
                # substrate or well tie along the row, below it
                set well [lindex $nets 1]
                set ty [expr {$oy - 1.0}]
                rect ${well}subdiff [expr {$ox + 0.3}] [expr {$ty - 0.18}] $rowend [expr {$ty + 0.18}]
                rect ${well}subdiffcont [expr {$ox + 0.4}] [expr {$ty - 0.08}] [expr {$rowend - 0.1}] [expr {$ty + 0.08}]
                rect metal1 [expr {$ox - 0.15}] [expr {$ty - 0.15}] [expr {$ox + 0.8}] [expr {$ty + 0.15}]
                # metal1 past the last contact, for its end cap
                rect metal1 [expr {$rowend - 0.5}] [expr {$ty - 0.08}] [expr {$rowend + 0.1}] [expr {$ty + 0.08}]
                via via1 $ox $ty
                if {$well eq "n"} {
                    rect nwell [expr {$ox - 0.2}] [expr {$oy + $bottom - 0.5}] [expr {$rowend + 0.5}] [expr {$oy + $top + 0.5}]
                }
                continue
            }
            box values $ox $cy $ox $cy
            set orient [expr {[dict exists $info orient] ? [dict get $info orient] : 0}]
            getcell [dict get $info cell] $orient child 0 0 parent $ox $cy
            if {$kind eq "cap"} {
                cap_contacts $info $ox $cy
                lassign [dict get $info fixed] fx1 fy1 fx2 fy2
                foreach sx [list [expr {$ox + $fx1 - 2.2}] [expr {$ox + $fx2 + 1.9}]] {
                    lappend m4 [list $sx [expr {$cy - 0.5}] [expr {$cy + 0.5}]]
                }
            }
            if {$kind eq "res" && [dict exists $info pads]} {
                foreach pin {R1 R2} {
                    lassign [dict get $info labels $pin] lx ly
                    via via1 [expr {$ox + $lx}] [expr {$cy + $ly}]
                }
            }
            if {$kind eq "mos" && [dict exists $info gatevia]} {
                foreach t [item_terminals $kind $info $nets $ox $cy] {
                    lassign $t net tx ty dir
                    if {$dir eq "down"} {
                        rect metal1 [expr {$tx - 0.1}] [expr {$ty - 0.15}] [expr {$tx + 0.1}] [expr {$ty + 0.6}]
                        via via1 $tx $ty
                    }
                }
            }
            if {$kind eq "mos" && [dict get [dict get $info params] w] < 0.5} {
                # narrow fingers: more metal1 for its minimum area
                foreach t [item_terminals $kind $info $nets $ox $cy] {
                    lassign $t net tx ty dir
                    if {$dir eq "up"} {rect metal1 [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + 0.1}] [expr {$ty + 0.4}]}
                }
            }
        }
        set xmax [expr {max($xmax, $rowend)}]
        # drops
        set upx [dict create]
        set downx [dict create]
        foreach p $placed {
            lassign $p kind info nets ox dy
            foreach t [item_terminals $kind $info $nets $ox [expr {$oy + $dy}]] {
                lassign $t net tx ty dir layer
                set ty2 [expr {$dir eq "up" ? [dict get $ch_up $net] : [dict get $ch_down $net]}]
                set hw [expr {$layer eq "metal2" ? $wire_width / 2.0 : $track_width / 2.0}]
                rect $layer [expr {$tx - $hw}] $ty [expr {$tx + $hw}] $ty2
                if {$layer eq "metal4"} {lappend m4 [list $tx [expr {min($ty, $ty2)}] [expr {max($ty, $ty2)}]]}
                via [expr {$layer eq "metal2" ? "via2" : "via3"}] $tx $ty2
                if {$dir eq "up"} {dict lappend upx $net $tx} else {dict lappend downx $net $tx}
            }
        }
        lappend channels [list $ch_down $downx] [list $ch_up $upx]
    }
    # spines
    set count [dict create]
    foreach ch $channels {
        foreach net [dict keys [lindex $ch 0]] {dict incr count $net}
    }
    set spine_nets {}
    if {!$local} {
        foreach net $ports {if {[dict exists $count $net]} {lappend spine_nets $net}}
    }
    dict for {net n} $count {
        if {$n > 1 && $net ni $spine_nets} {lappend spine_nets $net}
    }
    set spines [dict create]
    set k 0
    foreach net $spine_nets {
        if {!$local && $net in $ports} {
            dict set spines $net [expr {$xmax + 2.0 + $k * $spine_pitch}]
            incr k
            continue
        }
        # a spine near the net's drops, in the first column free of other metal4
        set xs {}
        set ys {}
        foreach ch $channels {
            lassign $ch tracks drops
            if {[dict exists $tracks $net]} {
                lappend xs {*}[dict get $drops $net]
                lappend ys [dict get $tracks $net]
            }
        }
        set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        set x0 [lindex [lsort -real $xs] [expr {[llength $xs] / 2}]]
        for {set step 1} {$step < 2000} {incr step} {
            set sx [expr {$x0 + ($step % 2 ? 1 : -1) * ($step / 2) * $spine_pitch + 0.5}]
            set free 1
            foreach seg $m4 {
                lassign $seg mx my1 my2
                if {abs($mx - $sx) < $spine_pitch && $my1 < $yb && $my2 > $ya} {set free 0; break}
            }
            if {$free} break
        }
        dict set spines $net $sx
        lappend m4 [list $sx $ya $yb]
    }
    set hw [expr {$track_width / 2.0}]
    set spine_y [dict create]
    foreach ch $channels {
        lassign $ch tracks xs
        dict for {net ty} $tracks {
            set x1 [tcl::mathfunc::min {*}[dict get $xs $net]]
            set x2 [tcl::mathfunc::max {*}[dict get $xs $net]]
            if {[dict exists $spines $net]} {
                set sx [dict get $spines $net]
                set x1 [expr {min($x1, $sx)}]
                set x2 [expr {max($x2, $sx)}]
                via via3 $sx $ty
                dict lappend spine_y $net $ty
            } elseif {$net in $ports} {
                dict set labels $net [list metal3 [expr {$x1 - $hw}] [expr {$ty - $hw}] [expr {$x1 + $hw}] [expr {$ty + $hw}]]
            }
            set x2 [expr {max($x2, $x1 + 0.7)}]
            rect metal3 [expr {$x1 - $hw}] [expr {$ty - $hw}] [expr {$x2 + $hw}] [expr {$ty + $hw}]
        }
    }
    set info [dict create cell $name spines {}]
    foreach net $spine_nets {
        set sx [dict get $spines $net]
        set ys [dict get $spine_y $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 0.7)}]
        rect metal4 [expr {$sx - $hw}] [expr {$y1 - $hw}] [expr {$sx + $hw}] [expr {$y2 + $hw}]
        dict set info spines $net [list $sx $y1 $y2]
        if {$net in $ports} {
            dict set labels $net [list metal4 [expr {$sx - $hw}] [expr {$y2 - $hw}] [expr {$sx + $hw}] [expr {$y2 + $hw}]]
        }
    }
    foreach net $ports {
        lassign [dict get $labels $net] layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $net c $layer
        port make
    }
    set right [expr {$local ? $xmax : $xmax + 2.0 + $k * $spine_pitch}]
    dict set info bbox [list 0 0 $right $y]
    save $name
    return $info
}

proc mos {type d g s w l {nf 1}} {
    # w is the total width, the generator's w that of one finger
    set w1 [expr {double($w) / $nf}]
    if {$l >= 0.5} {
        return [list mos [device $type w $w1 l $l nf $nf guard 0 topc 0 botc 1] [list $d $g $s $nf]]
    }
    # short gates: the generator's gate via sits too close to the drain's, so the gate
    # leaves on metal1 and rises below it
    set info [device $type w $w1 l $l nf $nf guard 0 topc 0 botc 1 viagate 0]
    dict set info gatevia 1
    return [list mos $info [list $d $g $s $nf]]
}
proc n {args} {return [mos sg13_lv_nmos {*}$args]}
proc p {args} {return [mos sg13_lv_pmos {*}$args]}
proc rppd {a b l} {return [list res [device rppd w 0.5 l $l bar 0 guard 0] [list $a $b]]}
proc bent {a b kind l bends} {
    global pcells
    set info [dict get $pcells [list $kind 0.5 $l $bends]]
    dict set info pads metal1
    return [list res $info [list $a $b]]
}

set cells [dict create]

# conveyor: pairs and mirrors as single units in common-centroid order, so
# that the fingers of two devices alternate; the extraction joins the units again
proc pattern {order args} {
    set items {}
    foreach k [split $order ""] {lappend items [lindex $args $k]}
    return $items
}
set nmos [list {tap {} {VSS p}}]
lappend nmos [n NB NB NBS 1 6] [n NBS NBS VSS 1 6] [n VCP NBS VSS 0.5 6] [n SA1 NBS VSS 1 6] [n SA2 NBS VSS 1 6]
lappend nmos {*}[pattern 0110 [n D Y SA1 1 2] [n O VG SA2 1 2]]
lappend nmos {*}[pattern 0110 [n D XS SB1 1 2] [n O VG SB2 1 2]]
lappend nmos [n SB1 NBS VSS 1 6] [n SB2 NBS VSS 1 6] [n X NB XN 6 6 6] [n XN NBS VSS 6 6 6]
lappend nmos [list cap [device cap_cmim w 10.5 l 10.5] {O CZ}]
set mirror [list {tap {} {VSS p}}]
lappend mirror {*}[pattern 011001100110 [n CS CS VSS 1 6] [n ZS CS VSS 1 6]]
lappend mirror {*}[pattern 011001100110 [n C C CS 1 6] [n Z C ZS 1 6]]
set pmos [list {tap {} {VDD n}}]
lappend pmos [p IB IB VDD 1 6] [p NB IB VDD 1 6] [p VCP VCP VDD 0.3 24] [p D D VDD 0.9 4.5] [p O D VDD 0.9 4.5] [p O EN VDD 0.3 2]
lappend pmos {*}[pattern 011001 [p XO O VDD 0.9 4.5] [p CO O VDD 0.9 4.5]]
lappend pmos {*}[pattern 011001 [p X VCP XO 2 3] [p C VCP CO 2 3]]
lappend pmos [p Z IB VDD 6 6 6]
set rows [list $nmos $mirror $pmos]
lappend rows [list [turn [bent SA1 SA2 rhigh 180 1]]] [list [turn [bent SB1 SB2 rhigh 180 1]]] [list [turn [bent CZ VDD rhigh 128.4 1]]]
dict set cells iccii_n [build_cell iccii_n $rows {Y X XS Z VG IB EN VDD VSS}]

# trim bank: the switch of bit k shunts the segment between N(k+1) and Nk, with N0 at B
set nmos [list {tap {} {VSS p}}]
set pmos [list {tap {} {VDD n}}]
foreach k {5 4 3 2 1 0} {
    set low [expr {$k ? "N$k" : "B"}]
    lappend nmos [n N[expr {$k + 1}] G$k $low 40 0.5 8] [n H$k T$k VSS 0.5 0.13] [n G$k H$k VSS 0.5 0.13]
    lappend pmos [p H$k T$k VDD 1 0.13] [p G$k H$k VDD 1 0.13]
}
lappend nmos [turn [bent A NH rppd 26.52 11]] [turn [bent NH N6 rhigh 40.74 0]]
set long {}
set short {}
foreach k {5 4 3 2 1 0} l {296.13 148.07 74.04 37.02 18.52 9.26} {
    set r [turn [rppd N[expr {$k + 1}] [expr {$k ? "N$k" : "B"}] $l]]
    if {$k == 5} {lappend long $r} else {lappend short $r}
}
dict set cells rbank [build_cell rbank [list $nmos $pmos $long $short] {A B T0 T1 T2 T3 T4 T5 VDD VSS}]

# r4, r3a and r3b from one rppd unit: each string's units spread evenly over both
# halves, mirrored about the centre, a dummy on VG at each end
set strings [dict create R4 [list X3 VG $n_r4] R3A [list V2 T3 $n_r3a] R3B [list T3 VG $n_r3b]]
set half {}
set centre {}
set total 0
dict for {s def} $strings {
    incr total [expr {[lindex $def 2] / 2}]
    if {[lindex $def 2] % 2} {lappend centre $s}
}
set used [dict create R4 0 R3A 0 R3B 0]
for {set k 0} {$k < $total} {incr k} {
    set best ""
    set lag -1e9
    dict for {s def} $strings {
        set h [expr {[lindex $def 2] / 2}]
        set d [expr {($k + 1.0) * $h / $total - [dict get $used $s]}]
        if {$d > $lag} {set lag $d; set best $s}
    }
    dict incr used $best
    lappend half $best
}
set order [concat $half $centre [lreverse $half]]
set row [list [rppd VG VG $r_unit]]
set next [dict create]
foreach s $order {
    lassign [dict get $strings $s] first last count
    dict incr next $s
    set i [dict get $next $s]
    set nodes {}
    foreach j [list [expr {$i - 1}] $i] {
        lappend nodes [expr {$j == 0 ? $first : $j == $count ? $last : "${s}_N$j"}]
    }
    # even nodes above, odd below: each node in one channel
    if {$i % 2} {set nodes [lreverse $nodes]}
    lappend row [rppd {*}$nodes $r_unit]
}
lappend row [rppd VG VG $r_unit] [bent V1 P1 rppd 43.6 1] [bent V2 P2 rppd 43.6 1]
dict set cells rarray [build_cell rarray [list $row] {X3 VG V2 T3 V1 P1 P2}]

# c1 and c2 from one cmim unit, rows in c_pattern: each row on a TopMetal1 bar to its
# net's spine, c1's on the left and c2's on the right; the bottom plates one Metal5 comb
proc build_carray {name counts pattern} {
    global c_unit
    load $name
    set unit [device cap_cmim w $c_unit l $c_unit]
    lassign [dict get $unit fixed] fx1 fy1 fx2 fy2
    set pitch 14.0
    set plate [expr {$fx2 - 0.8}]
    set rows [dict create]
    foreach net $pattern {dict incr rows $net}
    set ncol 0
    dict for {net n} $counts {
        set ncol [expr {max($ncol, int(ceil(double($n) / [dict get $rows $net])))}]
    }
    set xlast [expr {($ncol - 1) * $pitch}]
    set ytop [expr {([llength $pattern] - 1) * $pitch}]
    set left [dict create [lindex $pattern 0] [expr {$fx1 - 1.6}]]
    set spine [dict create]
    set k 0
    dict for {net n} $counts {
        dict set spine $net [expr {$k == 0 ? $fx1 - 2.8 : $xlast + $fx2 + 2.8}]
        incr k
    }
    set done [dict create]
    set r 0
    foreach net $pattern {
        set y [expr {$r * $pitch}]
        set n [dict get $counts $net]
        set nrows [dict get $rows $net]
        dict incr done $net
        set j [dict get $done $net]
        # units of this row: the remainder goes to the first rows
        set here [expr {$n / $nrows + ($j <= $n % $nrows)}]
        set first [expr {$net eq [lindex [dict keys $counts] 0] ? 0 : $ncol - $here}]
        for {set c $first} {$c < $first + $here} {incr c} {
            set x [expr {$c * $pitch}]
            box values $x $y $x $y
            getcell [dict get $unit cell] child 0 0 parent $x $y
        }
        set sx [dict get $spine $net]
        set x1 [expr {$first * $pitch - $plate}]
        set x2 [expr {($first + $here - 1) * $pitch + $plate}]
        rect metal6 [expr {min($x1, $sx)}] [expr {$y - 2.0}] [expr {max($x2, $sx)}] [expr {$y + 2.0}]
        incr r
    }
    for {set c 0} {$c < $ncol} {incr c} {
        set x [expr {$c * $pitch}]
        rect metal5 [expr {$x + $fx1}] $fy1 [expr {$x + $fx2}] [expr {$ytop + $fy2}]
    }
    rect metal5 $fx1 [expr {$fy1 - 2.0}] [expr {$xlast + $fx2}] $fy1
    set info [dict create cell $name spines {}]
    set ys [expr {$fy1 - 5.4}]
    dict for {net sx} $spine {
        rect metal6 [expr {$sx - 1.2}] [expr {$ys - 1.0}] [expr {$sx + 1.2}] [expr {$ytop + 2.0}]
        via via5 $sx $ys 0.7
        rect metal5 [expr {$sx - 0.5}] [expr {$ys - 0.5}] [expr {$sx + 0.5}] [expr {$ys + 0.5}]
        via via4 $sx $ys 0.4
        dict set info spines $net [list $sx $ys $ys]
    }
    set xm [expr {$xlast / 2.0}]
    set yv [expr {$fy1 - 1.0}]
    via via4 $xm $yv 0.4
    dict set info spines VSS [list $xm $yv $yv]
    dict set info bbox [list [expr {$fx1 - 5.0}] [expr {$ys - 1.5}] [expr {$xlast + $fx2 + 5.0}] [expr {$ytop + $fy2 + 0.5}]]
    save $name
    return $info
}
dict set cells carray [build_carray carray [dict create C1 $n_c1 C2 $n_c2] $c_pattern]

# the core
proc conveyor {y x xs z ib} {
    return [list cell iccii_n [list up [list Y $y X $x XS $xs Z $z VG VG IB $ib EN EN VDD VDD VSS VSS]]]
}
proc bank {a} {
    return [list cell rbank [list down [list A $a B VG T0 TRIM0 T1 TRIM1 T2 TRIM2 T3 TRIM3 T4 TRIM4 T5 TRIM5 VDD VDD VSS VSS]]]
}
set low [list [conveyor V1 N1 N1S V2 IB1] [conveyor X3 X2 X2S V1 IB2] [conveyor V2 X3 X3S N1 IB3]]
set high [list [bank N1] [bank X2] [list cell rarray {down {X3 X3 VG VG V2 V2 T3 T3 V1 V1 P1 P1 P2 P2}}] [list cell carray {down {C1 P1 C2 P2 VSS VSS}}]]
set ports {V1 V2 N1 N1S X2 X2S X3 X3S T3 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IB1 IB2 IB3 EN VDD VSS}
dict set cells core [build_cell core [list $low $high] $ports 1 1.2]
load core
gds write core.gds
quit -noprompt
