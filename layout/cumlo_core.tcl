# cumlo_core layout: the cross-coupled array, its tails and cascodes, and the varactor pair, drawn
# from the kit's device generators (sg13g2::sg13_hv_pmos). Hand-written; run from the project root
# by `make layout`, which writes build/layout/cumlo_core.gds. Dimensions in um.
#
# Plan (the architecture's core layout):
#  - pair: one row a segment, one n-well a segment (its body is its source n_k), fingers ABBA on the
#    shared source, one dummy finger at each row end; rows centred on one axis, segment 0 on top
#  - tails and cascodes: a 4 x 8 grid of units (tail 4/2 over cascode 4/1) placed common-centroid
#    1:2:4:8:16, a ring of dummy units around it, all in the one vddc well with the switches
#  - varactor: rows of va and vb units alternating, a tap on every row, in the same vddc well
#  - a p+ ring to vss around each well; va on the left, vb on the right, mirror images and wide
units microns
drc off
cellname rename (UNNAMED) cumlo_core
load cumlo_core
snap internal

proc rect {layer x0 y0 x1 y1} { box $x0 $y0 $x1 $y1; paint $layer }
proc pin {name layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1; paint $layer; label $name c $layer; port make
}

# a device made once by the generator, then placed by its centre
proc mkdev {params} {
    box -1000 -1000 -1000 -1000
    magic::gencell sg13g2::sg13_hv_pmos tmpdev {*}$params
    set def [instance list celldef tmpdev]
    select cell tmpdev; delete; select clear
    return $def
}
proc put {def x y} { box $x $y $x $y; getcell $def child 0 0 }

set P 0.83 ;# finger pitch of a 0.45 um gate (contact to contact)

# ---------------------------------------------------------------------------------------------
# pair rows: segment k has 2^(k+1) units 10/0.45 of A (drain va, gate vb) and of B (drain vb,
# gate va), ABBA on shared sources, a dummy each end (outer diffusion and gate on n_k, its inner
# diffusion the end unit's drain on va: off)
set XVA -40.0 ;# left edge of the va trunk (metal4), the vb trunk is its mirror image
set WT 4.0    ;# trunk width
set ypair 0.0
set rowpitch 15.4
for {set k 0} {$k < 5} {incr k} {
    set M [expr {4 << $k}]
    set nf [expr {$M + 2}]
    set yc [expr {$ypair - $k * $rowpitch}]
    set d [mkdev "w 10 l 0.45 nf $nf m 1 guard 1 topc 1 botc 1 conn_gates 0 doports 0"]
    put $d 0 $yc
    set x0 [expr {-$nf * $P / 2.0}]
    # metal3 tracks over the diffusion: va above, n_k in the middle, vb below
    rect metal3 $XVA [expr {$yc + 1.8}] [expr {-$x0 + 1.0}] [expr {$yc + 4.6}]
    rect metal3 [expr {$x0 - 1.0}] [expr {$yc - 4.6}] [expr {-$XVA}] [expr {$yc - 1.8}]
    rect metal3 [expr {$x0 - 1.2}] [expr {$yc - 1.2}] [expr {-$x0 + 1.2}] [expr {$yc + 1.2}]
    # gate lines: vb over the top contacts (A), va under the bottom contacts (B); the dummies' gates
    # to the tap ring above them (n_k)
    rect metal3 [expr {$x0 - 0.2}] [expr {$yc + 5.02}] [expr {-$XVA}] [expr {$yc + 5.42}]
    rect metal3 $XVA [expr {$yc - 5.42}] [expr {-$x0 + 0.2}] [expr {$yc - 5.02}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x0 + $i * $P}]
        if {$i == 0 || $i == $nf || $i % 2 == 0} {
            set net s
        } elseif {(($i - 1) / 2) % 2 == 0} {
            set net va
        } else {
            set net vb
        }
        switch $net {
            va { rect via2 [expr {$xi - 0.1}] [expr {$yc + 2.0}] [expr {$xi + 0.1}] [expr {$yc + 4.4}] }
            vb { rect via2 [expr {$xi - 0.1}] [expr {$yc - 4.4}] [expr {$xi + 0.1}] [expr {$yc - 2.0}] }
            s  { rect via2 [expr {$xi - 0.1}] [expr {$yc - 1.0}] [expr {$xi + 0.1}] [expr {$yc + 1.0}] }
        }
    }
    for {set j 0} {$j < $nf} {incr j} {
        set xg [expr {$x0 + ($j + 0.5) * $P}]
        # each gate contact's metal2 grown to the minimum area, away from the diffusion
        rect metal2 [expr {$xg - 0.115}] [expr {$yc + 5.075}] [expr {$xg + 0.115}] [expr {$yc + 5.76}]
        rect metal2 [expr {$xg - 0.115}] [expr {$yc - 5.76}] [expr {$xg + 0.115}] [expr {$yc - 5.075}]
        set a [expr {($j - 1) % 4}]
        if {$j == 0 || $j == $nf - 1} {
            rect metal1 [expr {$xg - 0.2}] [expr {$yc + 5.3}] [expr {$xg + 0.2}] [expr {$yc + 5.55}]
        } elseif {$a == 0 || $a == 3} {
            rect via2 [expr {$xg - 0.1}] [expr {$yc + 5.12}] [expr {$xg + 0.1}] [expr {$yc + 5.32}]
        } else {
            rect via2 [expr {$xg - 0.1}] [expr {$yc - 5.32}] [expr {$xg + 0.1}] [expr {$yc - 5.12}]
        }
    }
    # the well's tap ring to n_k, both sides
    set xr [expr {-$x0 + 0.51}]
    foreach s {-1 1} {
        set xx [expr {$s * $xr}]
        rect metal1 [expr {$xx - 0.13}] [expr {$yc - 1.1}] [expr {$xx + 0.13}] [expr {$yc + 1.1}]
        rect metal2 [expr {$xx - 0.13}] [expr {$yc - 1.1}] [expr {$xx + 0.13}] [expr {$yc + 1.1}]
        rect via1 [expr {$xx - 0.1}] [expr {$yc - 1.0}] [expr {$xx + 0.1}] [expr {$yc + 1.0}]
        rect via2 [expr {$xx - 0.1}] [expr {$yc - 1.0}] [expr {$xx + 0.1}] [expr {$yc + 1.0}]
    }
}

# n_k from each row's middle track down to the tails, on metal4 beside the axis
proc xn {k} { return [expr {-7.2 + 1.2 * $k}] }
for {set k 0} {$k < 5} {incr k} {
    set yc [expr {$ypair - $k * $rowpitch}]
    rect metal3 -7.7 [expr {$yc - 1.2}] -2.0 [expr {$yc + 1.2}]
    rect via3 [expr {[xn $k] + 0.05}] [expr {$yc - 1.0}] [expr {[xn $k] + 0.55}] [expr {$yc + 1.0}]
}

# ---------------------------------------------------------------------------------------------
# tails and cascodes: a unit is a tail 4/2 (source vddc, gate g_k) over a cascode 4/1 (drain n_k,
# gate vbc) joined by a metal2 link to the segment's t track; 4 x 8 units common-centroid (each
# segment's units point-symmetric about the grid's centre; segment 0's one unit beside it with a
# dummy opposite) and a ring of dummy units, every terminal of a dummy on vddc. Tracks of a unit row,
# top down: g0..g4 over the tail's gate, the vddc plate over the tail, t0..t4, n0..n4 over the
# cascode, vbc under its gate.
set dT [mkdev "w 4 l 2 nf 1 m 1 guard 0 topc 1 botc 0 conn_gates 0 doports 0"]
set dC [mkdev "w 4 l 1 nf 1 m 1 guard 0 topc 0 botc 1 conn_gates 0 doports 0"]
set xCo 1.88   ;# the cascode's source column under the tail's drain column
set yCo -8.8   ;# room for the five t tracks between tail and cascode
set UP 5.0     ;# unit pitch across
set UR 18.3    ;# unit-row pitch
proc xu {c} { return [expr {($c - 3.5) * $::UP - 0.69}] }
proc yu {r} { return [expr {-75.0 - ($r + 1) * $::UR}] }
proc yc {r} { return [expr {[yu $r] + $::yCo}] }   ;# the cascodes' row
# slots by distance from the centre, each with its point image; 1 + 2 + 4 + 8 + 16 units and a dummy
set slots {}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        if {$r * 8 + $c < 16} {
            set d2 [expr {($r - 1.5) ** 2 + (($c - 3.5) * $UP / $UR) ** 2}]
            lappend slots [list $d2 $r $c]
        }
    }
}
set slots [lsort -real -index 0 $slots]
array set seg {}
set order {0 1 2 2 3 3 3 3 4 4 4 4 4 4 4 4}
set i 0
foreach sl $slots {
    lassign $sl d2 r c
    set k [lindex $order $i]
    set seg($r,$c) $k
    set seg([expr {3 - $r}],[expr {7 - $c}]) $k
    incr i
}
# the first pair of slots holds segment 0 and its dummy
lassign [lindex $slots 0] d2 r c
set seg([expr {3 - $r}],[expr {7 - $c}]) d
set XL -24.7
set XR 24.8
for {set r -1} {$r <= 4} {incr r} {
    set y [yu $r]
    set yC [yc $r]
    # vddc plate over the tails
    rect metal3 -27.6 [expr {$y - 1.8}] 27.6 [expr {$y + 1.6}]
    if {$r >= 0 && $r <= 3} {
        for {set k 0} {$k < 5} {incr k} {
            rect metal3 $XL [expr {$y + 2.7 + 0.8 * $k}] $XR [expr {$y + 3.1 + 0.8 * $k}]
            rect metal3 $XL [expr {$y - 2.9 - 0.8 * $k}] $XR [expr {$y - 2.5 - 0.8 * $k}]
            rect metal3 $XL [expr {$yC - 1.6 + 0.8 * $k}] $XR [expr {$yC - 1.2 + 0.8 * $k}]
        }
        rect metal3 $XL [expr {$yC - 2.35}] $XR [expr {$yC - 1.9}]
    }
    for {set c -1} {$c <= 8} {incr c} {
        set x [xu $c]
        put $dT $x $y
        put $dC [expr {$x + $xCo}] $yC
        # t: the tail's drain column to the cascode's source column
        rect metal2 [expr {$x + 1.09}] [expr {$yC + 2.0}] [expr {$x + 1.29}] [expr {$y - 2.0}]
        # the tail's source column into the vddc plate
        rect via2 [expr {$x - 1.29}] [expr {$y - 1.6}] [expr {$x - 1.09}] [expr {$y + 1.4}]
        set k d
        if {$r >= 0 && $r <= 3 && $c >= 0 && $c <= 7} { set k $seg($r,$c) }
        set xcd [expr {$x + $xCo + 0.69}]
        if {$k eq "d"} {
            # dummy: drain and gate of the tail, and drain and gate of the cascode, on vddc
            rect via2 [expr {$x + 1.09}] [expr {$y - 1.6}] [expr {$x + 1.29}] [expr {$y + 1.4}]
            rect metal3 [expr {$x - 0.95}] [expr {$y + 1.5}] [expr {$x + 0.95}] [expr {$y + 2.35}]
            rect via2 [expr {$x - 0.8}] [expr {$y + 2.025}] [expr {$x + 0.8}] [expr {$y + 2.225}]
            rect metal2 [expr {$xcd - 0.1}] [expr {$yC - 2.27}] [expr {$xcd + 0.1}] [expr {$y - 1.2}]
            rect metal2 [expr {$x + 1.6}] [expr {$yC - 2.27}] [expr {$xcd + 0.1}] [expr {$yC - 1.98}]
            rect via2 [expr {$xcd - 0.1}] [expr {$y - 1.7}] [expr {$xcd + 0.1}] [expr {$y - 1.3}]
        } else {
            # gate riser to the segment's g track, the link to its t track, the cascode's drain to
            # its n track, its gate to vbc
            rect metal2 [expr {$x - 0.15}] [expr {$y + 2.0}] [expr {$x + 0.15}] [expr {$y + 6.3}]
            rect via2 [expr {$x - 0.1}] [expr {$y + 2.75 + 0.8 * $k}] [expr {$x + 0.1}] [expr {$y + 3.05 + 0.8 * $k}]
            rect via2 [expr {$x + 1.09}] [expr {$y - 2.85 - 0.8 * $k}] [expr {$x + 1.29}] [expr {$y - 2.55 - 0.8 * $k}]
            rect via2 [expr {$xcd - 0.1}] [expr {$yC - 1.55 + 0.8 * $k}] [expr {$xcd + 0.1}] [expr {$yC - 1.25 + 0.8 * $k}]
            rect via2 [expr {$x + $xCo - 0.2}] [expr {$yC - 2.225}] [expr {$x + $xCo + 0.2}] [expr {$yC - 2.025}]
        }
    }
}
# the tail well's taps, both sides, to the vddc plates
foreach sx {-1 1} {
    set xt [expr {$sx * 27.3}]
    rect hvnsd [expr {$xt - 0.25}] [expr {[yc 4] - 3.4}] [expr {$xt + 0.25}] [expr {[yu -1] + 2.0}]
    rect hvnsc [expr {$xt - 0.18}] [expr {[yc 4] - 3.33}] [expr {$xt + 0.18}] [expr {[yu -1] + 1.9}]
    rect metal1 [expr {$xt - 0.18}] [expr {[yc 4] - 3.39}] [expr {$xt + 0.18}] [expr {[yu -1] + 1.96}]
    for {set r -1} {$r <= 4} {incr r} {
        set y [yu $r]
        rect metal2 [expr {$xt - 0.13}] [expr {$y - 1.56}] [expr {$xt + 0.13}] [expr {$y + 1.36}]
        rect via1 [expr {$xt - 0.13}] [expr {$y - 1.5}] [expr {$xt + 0.13}] [expr {$y + 1.3}]
        rect via2 [expr {$xt - 0.13}] [expr {$y - 1.5}] [expr {$xt + 0.13}] [expr {$y + 1.3}]
    }
}
# and a tap strip under every unit row, joined to the side taps (no point of the well's P+ is
# more than 20 um from a tie: LU.a)
for {set r -1} {$r <= 4} {incr r} {
    set y [expr {[yc $r] - 2.9}]
    rect hvnsd -27.3 [expr {$y - 0.25}] 27.3 [expr {$y + 0.25}]
    rect hvnsc -27.3 [expr {$y - 0.18}] 27.3 [expr {$y + 0.18}]
}
# verticals on metal4: n_k down to the last unit row, vbc and vddc through the block
proc xg {k} { return [expr {3.0 + 4.0 * $k}] }
for {set k 0} {$k < 5} {incr k} {
    set x [xn $k]
    rect metal4 $x [expr {[yc 3] - 1.8}] [expr {$x + 0.6}] [expr {$ypair - $k * $rowpitch + 1.2}]
    for {set r 0} {$r <= 3} {incr r} {
        set yt [expr {[yc $r] - 1.6 + 0.8 * $k}]
        rect via3 [expr {$x + 0.05}] [expr {$yt + 0.05}] [expr {$x + 0.55}] [expr {$yt + 0.35}]
    }
}
# t_k joins its units' links through the four rows, on metal4 at the grid's left
for {set k 0} {$k < 5} {incr k} {
    set x [expr {-22.0 + 1.2 * $k}]
    rect metal4 $x [expr {[yu 3] - 6.2}] [expr {$x + 0.6}] [expr {[yu 0] - 2.4}]
    for {set r 0} {$r <= 3} {incr r} {
        set yt [expr {[yu $r] - 2.9 - 0.8 * $k}]
        rect via3 [expr {$x + 0.05}] [expr {$yt + 0.05}] [expr {$x + 0.55}] [expr {$yt + 0.35}]
    }
}
set yS [expr {[yu 4] - 25.0}]
proc yv {r} { return [expr {$::yS - 15.86 - 7.72 * $r}] }
set ybottom [expr {[yv 15] - 6.5}]
rect metal4 -10.0 $ybottom -9.2 [expr {[yc 0] - 1.8}]
rect metal4 -13.0 $ybottom -11.5 [expr {[yu -1] + 1.6}]
for {set r -1} {$r <= 4} {incr r} {
    set y [yu $r]
    rect via3 -12.9 [expr {$y - 1.5}] -11.6 [expr {$y + 1.3}]
    if {$r >= 0 && $r <= 3} { rect via3 -9.9 [expr {[yc $r] - 2.3}] -9.3 [expr {[yc $r] - 1.95}] }
}

# ---------------------------------------------------------------------------------------------
# switches: Sa_k (vbt to g_k, gate s_k_b) and Sb_k (vddc to g_k, gate s_k) side by side under the
# tails, gates below on lines to the right edge
set XE 46.0
set gi 0
for {set k 0} {$k < 5} {incr k} {
    set wa [lindex {1 1 1 2 4} $k]
    foreach {name w xs cl cr gnet} [list Sa $wa [expr {[xg $k] - 1.1}] vbt g s${k}_b \
                                         Sb 1   [expr {[xg $k] + 1.1}] g vddc s$k] {
        set dd [mkdev "w $w l 0.45 nf 1 m 1 guard 0 topc 0 botc 1 conn_gates 0 doports 0"]
        put $dd $xs $yS
        set ytop [expr {$yS + $w / 2.0 + 0.065}]
        foreach side {-1 1} net [list $cl $cr] {
            set xc [expr {$xs + $side * 0.415}]
            rect metal2 [expr {$xc - 0.1}] $ytop [expr {$xc + 0.1}] [expr {$yS + 4.7}]
            set yl [dict get {g 2.6 vbt 3.4 vddc 4.2} $net]
            rect via2 [expr {$xc - 0.1}] [expr {$yS + $yl + 0.05}] [expr {$xc + 0.1}] [expr {$yS + $yl + 0.35}]
        }
        # gate down to its own line
        set yg [expr {$yS - 3.0 - 0.8 * $gi}]
        rect metal2 [expr {$xs - 0.115}] [expr {$yg - 0.05}] [expr {$xs + 0.115}] [expr {$yS - $w / 2.0}]
        rect via2 [expr {$xs - 0.1}] [expr {$yg + 0.05}] [expr {$xs + 0.1}] [expr {$yg + 0.35}]
        rect metal3 [expr {$xs - 0.2}] $yg $XE [expr {$yg + 0.4}]
        pin $gnet metal3 [expr {$XE - 1.0}] $yg $XE [expr {$yg + 0.4}]
        incr gi
    }
    # g_k: the two drains joined, and up to the segment's g tracks
    rect metal3 [expr {[xg $k] - 0.8}] [expr {$yS + 2.6}] [expr {[xg $k] + 0.8}] [expr {$yS + 3.0}]
    rect metal4 [expr {[xg $k] - 0.3}] [expr {$yS + 2.6}] [expr {[xg $k] + 0.3}] [expr {[yu 0] + 3.1 + 0.8 * $k}]
    rect via3 [expr {[xg $k] - 0.25}] [expr {$yS + 2.65}] [expr {[xg $k] + 0.25}] [expr {$yS + 2.95}]
    for {set r 0} {$r <= 3} {incr r} {
        set yt [expr {[yu $r] + 2.7 + 0.8 * $k}]
        rect via3 [expr {[xg $k] - 0.25}] [expr {$yt + 0.05}] [expr {[xg $k] + 0.25}] [expr {$yt + 0.35}]
    }
}
rect metal3 [expr {[xg 0] - 2.0}] [expr {$yS + 3.4}] $XE [expr {$yS + 3.8}]
pin vbt metal3 [expr {$XE - 1.0}] [expr {$yS + 3.4}] $XE [expr {$yS + 3.8}]
rect metal3 -13.0 [expr {$yS + 4.2}] [expr {[xg 4] + 2.0}] [expr {$yS + 4.6}]
rect via3 -12.9 [expr {$yS + 4.25}] -11.6 [expr {$yS + 4.55}]

# ---------------------------------------------------------------------------------------------
# varactor: 16 rows of 51 units 5/1 (source and drain on vtune, well on vddc), va and vb rows
# alternating, each row with its own tap ring; gates joined along each row and taken to the trunk
set NV 51
set PV 1.38
set dV [mkdev "w 5 l 1 nf $NV m 1 guard 1 topc 1 botc 1 conn_gates 1 viagate 0 doports 0"]
set xv0 [expr {-$NV * $PV / 2.0}]
for {set r 0} {$r < 16} {incr r} {
    set y [yv $r]
    put $dV 0 $y
    rect metal3 [expr {$xv0 - 0.3}] [expr {$y - 1.9}] [expr {-$xv0 + 0.3}] [expr {$y + 1.9}]
    for {set i 0} {$i <= $NV} {incr i} {
        set xi [expr {$xv0 + $i * $PV}]
        rect via2 [expr {$xi - 0.1}] [expr {$y - 1.7}] [expr {$xi + 0.1}] [expr {$y + 1.7}]
    }
    for {set j 0} {$j < $NV} {incr j} {
        set xg [expr {$xv0 + ($j + 0.5) * $PV}]
        rect metal2 [expr {$xg - 0.3}] [expr {$y + 2.575}] [expr {$xg + 0.3}] [expr {$y + 2.865}]
        rect metal1 [expr {$xg - 0.2}] [expr {$y + 2.56}] [expr {$xg + 0.2}] [expr {$y + 2.825}]
        rect via1 [expr {$xg - 0.1}] [expr {$y + 2.6}] [expr {$xg + 0.1}] [expr {$y + 2.815}]
        rect via2 [expr {$xg - 0.1}] [expr {$y + 2.62}] [expr {$xg + 0.1}] [expr {$y + 2.82}]
    }
    if {$r % 2 == 0} {
        rect metal3 $XVA [expr {$y + 2.55}] [expr {-$xv0}] [expr {$y + 2.89}]
        rect via3 [expr {$XVA + 0.3}] [expr {$y + 2.57}] [expr {$XVA + $WT - 0.3}] [expr {$y + 2.87}]
    } else {
        rect metal3 $xv0 [expr {$y + 2.55}] [expr {-$XVA}] [expr {$y + 2.89}]
        rect via3 [expr {-$XVA - $WT + 0.3}] [expr {$y + 2.57}] [expr {-$XVA - 0.3}] [expr {$y + 2.87}]
    }
    rect via3 -0.9 [expr {$y - 1.7}] 0.9 [expr {$y + 1.7}]
    # the row's ring to the vddc vertical
    rect metal1 -12.6 [expr {$y - 3.29}] -11.9 [expr {$y - 3.005}]
    rect via1 -12.55 [expr {$y - 3.25}] -11.95 [expr {$y - 3.04}]
    rect metal2 -12.6 [expr {$y - 3.34}] -11.9 [expr {$y - 2.95}]
    rect via2 -12.55 [expr {$y - 3.25}] -11.95 [expr {$y - 3.04}]
    rect metal3 -12.6 [expr {$y - 3.34}] -11.9 [expr {$y - 2.95}]
    rect via3 -12.55 [expr {$y - 3.25}] -11.95 [expr {$y - 3.04}]
}
set xvr [expr {-$xv0 + 0.51}]
foreach sx {-1 1} {
    rect metal1 [expr {$sx * $xvr - 0.15}] [expr {[yv 15] - 3.1}] [expr {$sx * $xvr + 0.15}] [expr {[yv 0] + 3.1}]
}
rect metal4 -1.0 $ybottom 1.0 [expr {[yv 0] + 1.9}]
pin vtune metal4 -1.0 $ybottom 1.0 [expr {$ybottom + 2.0}]
pin vbc metal4 -10.0 $ybottom -9.2 [expr {$ybottom + 2.0}]
pin vddc metal4 -13.0 $ybottom -11.5 [expr {$ybottom + 2.0}]

# ---------------------------------------------------------------------------------------------
# wells and the p+ rings to vss: one n-well for tails, switches and varactor (vddc); each pair row
# has its own, tapped by its generator ring to n_k
set ywt -70.32
set ywb [expr {[yv 15] - 3.86}]
rect nwell -36.47 $ywb 36.47 $ywt
proc pring {x0 y0 x1 y1} {
    # a p+ tap ring whose inner edge is (x0,y0)-(x1,y1)
    foreach {a b c d} [list $x0 [expr {$y0 - 0.36}] $x1 $y0  $x0 $y1 $x1 [expr {$y1 + 0.36}] \
                           [expr {$x0 - 0.36}] [expr {$y0 - 0.36}] $x0 [expr {$y1 + 0.36}] \
                           $x1 [expr {$y0 - 0.36}] [expr {$x1 + 0.36}] [expr {$y1 + 0.36}]] {
        rect hvpsd [expr {$a - 0.07}] [expr {$b - 0.07}] [expr {$c + 0.07}] [expr {$d + 0.07}]
        rect hvpsc $a $b $c $d
        rect metal1 [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$c + 0.06}] [expr {$d + 0.06}]
    }
}
for {set k 0} {$k < 5} {incr k} {
    set yc [expr {$ypair - $k * $rowpitch}]
    set hw [expr {((4 << $k) + 2) * $P / 2.0 + 1.28 + 1.0}]
    pring [expr {-$hw}] [expr {$yc - 7.36}] $hw [expr {$yc + 7.36}]
}
pring -37.47 [expr {$ywb - 1.0}] 37.47 [expr {$ywt + 1.0}]
pin vss metal1 -30.0 [expr {$ywb - 1.36}] -28.0 [expr {$ywb - 1.0}]

# va and vb trunks
set ytop [expr {$ypair + 8.0}]
rect metal4 $XVA [expr {$ybottom + 3.0}] [expr {$XVA + $WT}] $ytop
rect metal4 [expr {-$XVA - $WT}] [expr {$ybottom + 3.0}] [expr {-$XVA}] $ytop
for {set k 0} {$k < 5} {incr k} {
    set yc [expr {$ypair - $k * $rowpitch}]
    rect via3 [expr {$XVA + 0.3}] [expr {$yc + 2.0}] [expr {$XVA + $WT - 0.3}] [expr {$yc + 4.4}]
    rect via3 [expr {$XVA + 0.3}] [expr {$yc - 5.37}] [expr {$XVA + $WT - 0.3}] [expr {$yc - 5.07}]
    rect via3 [expr {-$XVA - $WT + 0.3}] [expr {$yc - 4.4}] [expr {-$XVA - 0.3}] [expr {$yc - 2.0}]
    rect via3 [expr {-$XVA - $WT + 0.3}] [expr {$yc + 5.07}] [expr {-$XVA - 0.3}] [expr {$yc + 5.37}]
}
pin va metal4 $XVA [expr {$ytop - 2}] [expr {$XVA + $WT}] $ytop
pin vb metal4 [expr {-$XVA - $WT}] [expr {$ytop - 2}] [expr {-$XVA}] $ytop

# Magic's own rule count (make layout prints it; the sign-off judges the kit's KLayout deck)
select top cell
drc on
drc check
drc catchup
puts "DRC [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRCWHY [llength $boxes] $why :: [lrange $boxes 0 1]" }
file mkdir build/layout
gds write build/layout/cumlo_core.gds
quit -noprompt
