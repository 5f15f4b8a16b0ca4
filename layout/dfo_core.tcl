# ============================================================================
# dfo_core.tcl           Drawn fan-out core, kit device generators
# ============================================================================

set pdk      $env(PDK_ROOT)/ihp-sg13g2
set out      build/layout
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag] { file delete $stale }

# npn13G2 from the kit's own cells: Magic's generator draws one the deck refuses
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# ---------------------------------------------------------------- geometry
set trunk_pitch  0.8
set trunk_width  0.4
set drop_width   0.3
set link_pitch   1.1

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# square pad or via box centred on (x, y)
proc pad {layer x y {w 0.4} {h 0.4}} {
    rect $layer [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

# vias from metal lo up to metal hi, with pads on the metals between
proc stack {x y lo hi {vw 0.3} {vh 0.3} {m2w 0.4} {m2h 0.4}} {
    for {set k $lo} {$k < $hi} {incr k} {
        pad via$k $x $y $vw $vh
        if {$k > $lo} {
            if {$k == 2} { pad metal2 $x $y $m2w $m2h } else { pad metal$k $x $y }
        }
    }
}

# ---------------------------------------------------------------- bands
# Each row of devices drops its terminals to one horizontal Metal4 trunk a
# net in the band beside it.  Rows above a band drop on Metal3, rows below
# it on Metal5, so no two drops of a band can meet.  Trunks of one net in
# different bands are joined by Metal3 links at the cell's left.  A track
# written =vss or =vdda is a shield: a supply trunk that takes no drop and
# runs the band's whole length between two nets that must not couple.
# band NAME y0 NETS: trunks bottom to top above a substrate-tie strip
proc band {name y0 nets} {
    global bands trunk_pitch
    dict set bands $name [dict create y0 $y0 nets $nets]
    return [expr {$y0 + 1.0 + [llength $nets] * $trunk_pitch}]
}

# a net named on adjacent tracks gets one trunk as wide as all of them
proc trunk_slots {name net} {
    global bands
    set found [lsearch -all -exact [dict get $bands $name nets] $net]
    if {![llength $found]} { error "net $net has no trunk in band $name" }
    return [list [lindex $found 0] [lindex $found end]]
}

proc trunk_y {name net} {
    global bands trunk_pitch trunk_width
    lassign [trunk_slots $name $net] first last
    return [expr {[dict get $bands $name y0] + 1.0 + ($first + $last) / 2.0 * $trunk_pitch + $trunk_width / 2}]
}

# heights of the shield tracks of a supply in a band
proc shield_ys {name net} {
    global bands trunk_pitch trunk_width
    set ys {}
    foreach i [lsearch -all -exact [dict get $bands $name nets] =$net] {
        lappend ys [expr {[dict get $bands $name y0] + 1.0 + $i * $trunk_pitch + $trunk_width / 2}]
    }
    return $ys
}

# the trunk and the shields of a net in a band
proc all_ys {name net} {
    global bands
    set ys [shield_ys $name $net]
    if {[lsearch -exact [dict get $bands $name nets] $net] >= 0} { lappend ys [trunk_y $name $net] }
    return $ys
}

proc trunk_half {name net} {
    global trunk_pitch trunk_width
    lassign [trunk_slots $name $net] first last
    return [expr {(($last - $first) * $trunk_pitch + $trunk_width) / 2}]
}

# row context: the band its drops reach and their direction
proc row {name dir} {
    global row_band row_dir
    set row_band $name
    set row_dir  $dir
}

# terminal on metal lvl at (x, y) to its net's trunk; a drop that would run
# beside its neighbour's steps dx aside first
proc term {net x y lvl {vw 0.3} {vh 0.3} {m2w 0.4} {m2h 0.4} {dx 0}} {
    global row_band row_dir drop_width reach
    set yt [trunk_y $row_band $net]
    set xd [expr {$x + $dx}]
    dict lappend reach "$row_band $net" $xd
    set half [expr {$drop_width / 2}]
    set metal [expr {$row_dir eq "down" ? "metal3" : "metal5"}]
    if {$row_dir eq "down"} {
        if {$lvl < 3} { stack $x $y $lvl 3 $vw $vh $m2w $m2h }
        rect metal3 [expr {$xd - $half}] [expr {$yt - 0.2}] [expr {$xd + $half}] [expr {$y + 0.15}]
        pad via3 $xd $yt 0.3 0.3
    } else {
        stack $x $y $lvl 5 $vw $vh $m2w $m2h
        rect metal5 [expr {$xd - $half}] [expr {$y - 0.15}] [expr {$xd + $half}] [expr {$yt + 0.2}]
        pad via4 $xd $yt 0.3 0.3
    }
    if {$dx != 0} {
        rect $metal [expr {min($x, $xd) - $half}] [expr {$y - 0.15}] [expr {max($x, $xd) + $half}] [expr {$y + 0.15}]
    }
}

# port label on a drawn shape of the top cell
proc port_label {net x y layer} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
}

# ---------------------------------------------------------------- devices
# hv MOS of nf fingers of width w at origin (x, y); even stripes are D.
# The source's drop may step sjog aside.  Returns the x just past the device.
proc mos {name type w l nf x y d g s {sjog 0}} {
    global row_dir
    set p [sg13g2::${type}_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 0 conn_gates 1 \
            viasrc 0 viadrn 0 viagate 0 topc 1 botc 1] {
        dict set p $key $value
    }
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$type $name {*}$p
    select cell $name
    set right [lindex [box values] 2]
    select clear

    set pitch [expr {$l + 0.38}]
    if {$type eq "sg13_hv_nmos"} {
        set x0 0.15; set s0 0.44; set s1 [expr {$w + 0.30}]
        set gb 0.07; set gt [expr {$w + 0.51}]; set gx -0.6
    } else {
        set x0 0.77; set s0 0.69; set s1 [expr {$w + 0.55}]
        set gb 0.32; set gt [expr {$w + 0.76}]; set gx -0.3
    }

    # source and drain straps
    if {$nf == 1} {
        set ya [expr {$y + ($s0 + $s1) / 2}]; set yb $ya
    } else {
        set ya [expr {$y + $s0 + 0.2}]; set yb [expr {$y + $s1 - 0.2}]
        foreach {parity ys} [list 0 $ya 1 $yb] {
            set first [expr {$x + $x0 + $parity * $pitch}]
            set last  $first
            for {set i $parity} {$i <= $nf} {incr i 2} {
                set last [expr {$x + $x0 + $i * $pitch}]
                pad via1 $last $ys 0.3 0.3
            }
            rect metal2 [expr {$first - 0.15}] [expr {$ys - 0.15}] [expr {$last + 0.15}] [expr {$ys + 0.15}]
        }
    }
    foreach {net parity ys} [list $d 0 $ya $s 1 $yb] {
        if {[dict exists $::risers $net]} {
            riser $net [expr {$x + $x0}] $ys $nf $parity [expr {2 * $pitch}]
        } elseif {$parity == 0} {
            term $d [expr {$x + $x0}] $ya 1
        } else {
            term $s [expr {$x + $x0 + $pitch}] $yb 1 0.3 0.3 0.4 0.4 $sjog
        }
    }

    # gate: strip nearest the band, carried out past the first stripe
    set yg [expr {$row_dir eq "down" ? $y + $gb : $y + $gt}]
    rect metal1 [expr {$x + $gx - 0.2}] $yg [expr {$x + $x0 + 0.15}] [expr {$yg + 0.16}]
    term $g [expr {$x + $gx}] [expr {$yg + 0.08}] 1
    return $right
}

# A net of the npn rows leaves its MOS by a Metal5 riser straight up to its
# trunk in the npn band, over the gap between two npn units of the row
# below that band, instead of by a trunk in the MOS row's band
set risers [dict create]
set riser_xs {}
proc riser {net xs0 ys nf parity step} {
    global reach npn_cx0 riser_xs
    set band [dict get $::risers $net]
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set xr [expr {$xs0 + $i / 2 * $step + $parity * $step / 2}]
        set off [expr {fmod($xr - $npn_cx0 + 67.0, 6.7)}]
        set clear [expr {$off >= 2.05 && $off <= 3.95}]
        foreach xo $riser_xs { if {abs($xo - $xr) < 0.6} { set clear 0 } }
        if {$clear} break
        set xr ""
    }
    lappend riser_xs $xr
    if {$xr eq ""} { error "no stripe of $net clears the npn row" }
    set yt [trunk_y $band $net]
    stack $xr $ys 1 5
    rect metal5 [expr {$xr - 0.15}] [expr {$ys - 0.15}] [expr {$xr + 0.15}] [expr {$yt + 0.2}]
    pad via4 $xr $yt 0.3 0.3
    dict lappend reach "$band $net" $xr
}

# the first x from x on where a one-finger NMOS's drain can rise clear of
# the npn row and of the risers already drawn
proc riser_clear {x} {
    global npn_cx0 riser_xs
    for {set i 0} {$i < 40} {incr i} {
        set xr [expr {$x + 0.15}]
        set off [expr {fmod($xr - $npn_cx0 + 67.0, 6.7)}]
        set clear [expr {$off >= 2.25 && $off <= 3.75}]
        foreach xo $riser_xs { if {abs($xo - $xr) < 0.6} { set clear 0 } }
        if {$clear} { return $x }
        set x [expr {$x + 0.2}]
    }
    error "no riser clears the npn row after $x"
}

# poly resistor (rppd or rhigh) of total length l in n series pieces,
# standing at (x, y)
proc poly_res {type name w l n x y a b} {
    set piece [expr {double($l) / $n}]
    set gap   1.2
    set p [sg13g2::${type}_defaults]
    foreach {key value} [list w $w l $piece nx 1 bar 0 guard 0 vias 0] { dict set p $key $value }
    set bottom [expr {$y + 0.15}]
    set top    [expr {$y + $piece + 0.71}]
    for {set i 0} {$i < $n} {incr i} {
        set xi [expr {$x + $i * ($w + $gap)}]
        box [snap $xi] [snap $y] [snap $xi] [snap $y]
        magic::gencell sg13g2::$type ${name}_$i {*}$p
        if {$i > 0} {
            set ys [expr {$i % 2 ? $top : $bottom}]
            rect metal1 [expr {$xi - $gap - 0.1}] [expr {$ys - 0.08}] [expr {$xi + 0.1}] [expr {$ys + 0.08}]
        }
    }
    term $a [expr {$x + $w / 2}] $bottom 1 0.3 0.22
    set xe [expr {$x + ($n - 1) * ($w + $gap) + $w / 2}]
    if {$n == 1} {
        # one piece: its far end steps aside so that the two drops stay apart
        set xe [expr {$x + $w + 0.6}]
        rect metal1 [expr {$x + $w / 2}] [expr {$top - 0.08}] [expr {$xe + 0.15}] [expr {$top + 0.08}]
    }
    term $b $xe [expr {$n % 2 ? $top : $bottom}] 1 0.3 0.22
    return [expr {$x + $n * ($w + $gap) - $gap}]
}

# one npn13G2 of the kit at its centre (cx, cy); c b e nets
proc npn {cx cy c b e} {
    global row_band row_dir
    box [snap $cx] [snap $cy] [snap $cx] [snap $cy]
    getcell npn13G2 child 0 0 parent [snap $cx] [snap $cy]
    # base strip carried 1 um out on Metal1, its via stack clear of the
    # emitter's Metal2, and its drop 2.2 um from the emitter's
    rect metal1 [expr {$cx - 1.95}] [expr {$cy - 1.26}] [expr {$cx - 0.9}] [expr {$cy - 1.02}]
    term $b [expr {$cx - 1.75}] [expr {$cy - 1.14}] 1 0.3 0.22 0.7 0.22 -0.45
    # vss shield between the base's drop and the emitter's, to the vss trunk
    set xs [expr {$cx - 1.1}]
    set yv [trunk_y $row_band vss]
    if {$row_dir eq "down"} {
        rect metal3 [expr {$xs - 0.15}] [expr {$yv - 0.2}] [expr {$xs + 0.15}] [expr {$cy + 0.15}]
        pad via3 $xs $yv 0.3 0.3
    } else {
        rect metal5 [expr {$xs - 0.15}] [expr {$cy - 1.3}] [expr {$xs + 0.15}] [expr {$yv + 0.2}]
        pad via4 $xs $yv 0.3 0.3
    }
    term $e $cx [expr {$cy - 0.005}] 2
    # collector's drop 1.5 um from the emitter's
    term $c [expr {$cx + 0.7}] [expr {$cy + 1.13}] 1 0.3 0.22 0.7 0.22 0.8
}

# substrate tie along a band, to its vss trunk at the right margin
proc ptap_strip {band_name x1 x2 {y ""}} {
    global bands
    if {$y eq ""} { set y [expr {[dict get $bands $band_name y0] + 0.5}] }
    rect psd [expr {$x1 - 0.1}] [expr {$y - 0.3}] [expr {$x2 + 0.1}] [expr {$y + 0.3}]
    rect psc $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    set yt [trunk_y $band_name vss]
    set xc [expr {$x2 - 0.3}]
    stack $xc $y 1 3
    rect metal3 [expr {$xc - 0.15}] [expr {min($y, $yt) - 0.2}] [expr {$xc + 0.15}] [expr {max($y, $yt) + 0.2}]
    pad via3 $xc $yt 0.3 0.3
}

# trunks of every band from the left edge (ports), their link or their
# first drop to x2; the nets in narrow are drawn at Metal4's least width
proc trunks {x2 ports links full {narrow {}}} {
    global bands reach link_pitch trunk_width
    set half [expr {$trunk_width / 2}]
    set column 0
    foreach net $links {
        set xs [expr {0.6 + $column * $link_pitch}]
        dict set link_x $net $xs
        set ys {}
        dict for {name info} $bands { lappend ys {*}[all_ys $name $net] }
        set ys [lsort -real $ys]
        rect metal3 [expr {$xs - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$xs + 0.15}] [expr {[lindex $ys end] + 0.2}]
        foreach yt $ys { pad via3 $xs $yt 0.3 0.3 }
        incr column
    }
    # each trunk ends past its last drop; the supplies and the capacitor's
    # thr trunk run on to the right margin
    dict for {name info} $bands {
        foreach net [lsort -unique [dict get $info nets]] {
            if {$net eq "."} continue
            if {[string index $net 0] eq "="} {
                set x1 [expr {[lsearch -exact $ports [string range $net 1 end]] >= 0 ? 0 :
                              [dict get $link_x [string range $net 1 end]] - 0.2}]
                foreach yt [shield_ys $name [string range $net 1 end]] {
                    rect metal4 $x1 [expr {$yt - $trunk_width / 2}] $x2 [expr {$yt + $trunk_width / 2}]
                }
                continue
            }
            set yt [trunk_y $name $net]
            set half [trunk_half $name $net]
            if {[lsearch -exact $narrow $net] >= 0} { set half 0.1 }
            if {[lsearch -exact $ports $net] >= 0} {
                set x1 0
            } elseif {[dict exists $link_x $net]} {
                set x1 [expr {[dict get $link_x $net] - 0.2}]
            } else {
                set x1 [expr {[tcl::mathfunc::min {*}[dict get $reach "$name $net"]] - 0.3}]
            }
            set hi $x2
            if {[lsearch -exact $full "$name $net"] < 0 && [dict exists $reach "$name $net"]} {
                set hi [expr {[tcl::mathfunc::max {*}[dict get $reach "$name $net"]] + 0.3}]
            }
            rect metal4 $x1 [expr {$yt - $half}] $hi [expr {$yt + $half}]
        }
    }
}

# ---------------------------------------------------------------- pair
# Two rows of npn13G2 units, common centroid: row B holds row A reversed,
# so every device has three units a row and its centroid at the centre.
# Dummies at the row ends have every terminal on vss.
proc draw_pair {} {
    global bands
    set bands [dict create]
    load dfo_core_pair
    select top cell

    set ports {in thr a1p a1n nb pb vdda vss}
    # thr and its follower bt run between supplies in every band and among
    # the links, apart from in and the net that follows it (bi): the
    # threshold node is held only by its capacitor.  e, e3, e4 and c1..c4
    # rise straight to b1 and need no link; a second vss link parts a1p
    # from a1n
    set links {thr vss bt vdda in bi a1p vss a1n d3 d4 s3 s4 r3 r4 ds}
    set x0 [expr {0.6 + [llength $links] * $::link_pitch + 1.0}]

    # vertical plan, bottom up; a supply track also parts a1p from a1n, and
    # the collectors of one phase (c1 c3) from the other's (c4 c2).  An
    # empty track (.) between two signal trunks of b1 halves their coupling,
    # and one on each side of a1p, a1n, bi and bt keeps supplies off them
    set yF 0.5
    set top3 [band b3 [expr {$yF + 17.86 + 1.5}] {r3 r4 ds . a1p . =vdda . a1n . d3 d4 s3 s4 bi in pb vss vss . bt thr vdda vdda}]
    set yE [expr {$top3 + 1.2}]
    set yD [expr {$yE + 3.24 + 1.0 + 0.62 + 2.0}]
    set top2 [band b2 [expr {$yD + 2.74 + 1.0}] {s3 s4 vs f3 f4 d3 d4 r3 r4 ds nb =vss . a1p . =vdda . a1n . vdda vdda vdda . bt . vss vss vss . bi}]
    set yC [expr {$top2 + 1.0}]
    set yBo [expr {$yC + 2.74 + 2.0 + 3.33}]
    set top1 [band b1 [expr {$yBo + 3.78 + 1.0}] {in . e . e3 . e4 . c1 . c3 =vss c4 . c2 vss vss thr vdda}]
    set yAo [expr {$top1 + 1.2 + 3.33}]

    # npn rows
    set pattern {q1 q3 q2 q4 q1 q3 q2 q4 q1 q3 q2 q4}
    set nets [dict create q1 {c1 in e} q2 {c2 thr e} q3 {c3 thr e3} q4 {c4 in e4} dummy {vss vss vss}]
    set rowA [concat dummy $pattern dummy]
    set rowB [concat dummy [lreverse $pattern] dummy]
    foreach {name dir yo units} [list b1 down $yAo $rowA b1 up $yBo $rowB] {
        row $name $dir
        set cx [expr {$x0 + 3.35}]
        foreach unit $units {
            npn $cx $yo {*}[dict get $nets $unit]
            set cx [expr {$cx + 6.7}]
        }
    }
    set xmax [expr {$cx - 3.35}]

    # row C: cascodes and tails, drops down to b2, the npn rows' nets up to b1
    set ::npn_cx0 [expr {$x0 + 3.35}]
    set ::risers [dict create e b1 c1 b1 c2 b1 c3 b1 c4 b1]
    row b2 down
    set x $x0
    set x [expr {[mos xmt  sg13_hv_nmos 2 1    16 $x $yC e    nb vss] + 1.6}]
    set x [expr {[mos xmc1 sg13_hv_nmos 2 0.45 10 $x $yC a1p  bi c1 ] + 1.6}]
    set x [expr {[mos xmc2 sg13_hv_nmos 2 0.45 10 $x $yC a1n  bt c2 ] + 1.6}]
    set x [expr {[mos xmc3 sg13_hv_nmos 2 0.45 10 $x $yC vdda bt c3 ] + 1.6}]
    set x [expr {[mos xmc4 sg13_hv_nmos 2 0.45 10 $x $yC vdda bi c4 ] + 1.6}]
    set x [expr {[mos xmst sg13_hv_nmos 2 1    17 $x $yC vs   nb vss] + 1.6}]
    set xmax [expr {max($xmax, $x)}]

    # row D: steering, drops up to b2, e3 and e4 up to b1
    set ::risers [dict create e3 b1 e4 b1]
    row b2 up
    set x $x0
    set x [expr {[mos xms3 sg13_hv_nmos 2   0.5  20 $x $yD e3   s3  vs ] + 1.6}]
    set x [expr {[mos xnd3 sg13_hv_nmos 1   0.5   1 $x $yD s3   s3  vs ] + 1.6}]
    set x [expr {[mos xmx3 sg13_hv_nmos 0.5 2.5   1 $x $yD s3   nb  vss] + 1.6}]
    set x [expr {[mos xms4 sg13_hv_nmos 2   0.5  20 $x $yD e4   s4  vs ] + 1.6}]
    set x [expr {[mos xnd4 sg13_hv_nmos 1   0.5   1 $x $yD s4   s4  vs ] + 1.6}]
    set x [expr {[mos xmx4 sg13_hv_nmos 0.5 2.5   1 $x $yD s4   nb  vss] + 1.6}]
    set x [expr {[mos xmf3 sg13_hv_nmos 2   0.45  1 $x $yD vdda a1n f3 ] + 1.6}]
    set x [expr {[mos xmk3 sg13_hv_nmos 2   1     1 $x $yD f3   nb  vss] + 1.6}]
    set x [expr {[mos xmd3 sg13_hv_nmos 2   0.45  5 $x $yD d3   f3  r3 ] + 1.6}]
    set x [expr {[mos xmf4 sg13_hv_nmos 2   0.45  1 $x $yD vdda a1p f4 ] + 1.6}]
    set x [expr {[mos xmk4 sg13_hv_nmos 2   1     1 $x $yD f4   nb  vss] + 1.6}]
    set x [expr {[mos xmd4 sg13_hv_nmos 2   0.45  5 $x $yD d4   f4  r4 ] + 1.6}]
    set x [expr {[mos xmdt sg13_hv_nmos 2   1     1 $x $yD ds   nb  vss] + 1.6}]

    # replica collector keepers, c3 and c4 up to b1
    set ::risers [dict create c3 b1 c4 b1]
    set x [expr {[mos xmb3 sg13_hv_nmos 2   1     1 [riser_clear $x] $yD c3 nb vss] + 1.6}]
    set x [expr {[mos xmb4 sg13_hv_nmos 2   1     1 [riser_clear $x] $yD c4 nb vss] + 1.6}]
    set ::risers [dict create]
    set xmax [expr {max($xmax, $x)}]

    # row E: followers and mirrors in one well, drops down to b3
    row b3 down
    set x $x0
    set x [expr {[mos xfi  sg13_hv_pmos 2 0.5 2 $x $yE vss in  bi  ] + 1.6}]
    set x [expr {[mos xfis sg13_hv_pmos 2 1   2 $x $yE bi  pb  vdda] + 1.6}]
    set x [expr {[mos xft  sg13_hv_pmos 2 0.5 2 $x $yE vss thr bt  ] + 1.6}]
    set x [expr {[mos xfts sg13_hv_pmos 2 1   2 $x $yE bt  pb  vdda] + 1.6}]
    set x [expr {[mos xpd3 sg13_hv_pmos 2 1   2 $x $yE d3  d3  vdda] + 1.6}]
    set x [expr {[mos xpm3 sg13_hv_pmos 2 1   2 $x $yE s3  d3  vdda] + 1.6}]
    set x [expr {[mos xpd4 sg13_hv_pmos 2 1   2 $x $yE d4  d4  vdda] + 1.6}]
    set x [expr {[mos xpm4 sg13_hv_pmos 2 1   2 $x $yE s4  d4  vdda] + 1.6}]

    # row F: loads and degeneration, drops up to b3
    row b3 up
    set x $x0
    set x [expr {[poly_res rppd xrl1 2   15 1 $x $yF vdda a1p] + 1.6}]
    set x [expr {[poly_res rppd xrl2 2   15 1 $x $yF vdda a1n] + 1.6}]
    set x [expr {[poly_res rppd xrd3 0.5 34 2 $x $yF r3   ds ] + 1.6}]
    set x [expr {[poly_res rppd xrd4 0.5 34 2 $x $yF r4   ds ] + 1.6}]
    set xmax [expr {max($xmax, $x)}]

    set xr [expr {$xmax + 1.0}]

    # well of row E with its tie along the top, to the vdda trunk
    set yt [expr {$yE + 3.24 + 0.7}]
    rect nwell [expr {$x0 - 0.2}] $yE [expr {$xr - 0.2}] [expr {$yt + 0.3 + 0.62}]
    rect hvnsd [expr {$x0 + 0.42}] [expr {$yt - 0.3}] [expr {$xr - 0.82}] [expr {$yt + 0.3}]
    rect hvnsc [expr {$x0 + 0.52}] [expr {$yt - 0.15}] [expr {$xr - 0.92}] [expr {$yt + 0.15}]
    row b3 down
    term vdda [expr {$xr - 1.2}] $yt 1

    foreach name {b1 b2 b3} { ptap_strip $name $x0 [expr {$xr + 0.4}] }
    trunks [expr {$xr + 0.8}] $ports $links {{b1 thr} {b1 vss} {b2 vss} {b3 vss} {b1 vdda} {b2 vdda} {b3 vdda}} \
        {a1p a1n c1 c2 c3 c4 e e3 e4 bi bt d3 d4 s3 s4 vs f3 f4 r3 r4 ds}

    # supply spines: 4 um of Metal5 at the port edge over every supply trunk,
    # so that no tail's source sits behind a long narrow wire
    set top [expr {$yAo + 3.78}]
    foreach {net x1 x2} {vss 0.2 4.2 vdda 4.6 8.6} {
        rect metal5 $x1 0 $x2 $top
        dict for {name info} $bands {
            set yvs [shield_ys $name $net]
            if {[lsearch -exact [dict get $info nets] $net] >= 0} {
                set yt [trunk_y $name $net]
                set rows [expr {int(([trunk_half $name $net] * 2 - 0.3) / 0.6) + 1}]
                for {set r 0} {$r < $rows} {incr r} { lappend yvs [expr {$yt + ($r - ($rows - 1) / 2.0) * 0.6}] }
            }
            foreach yv $yvs {
                for {set xv [expr {$x1 + 0.45}]} {$xv < $x2 - 0.3} {set xv [expr {$xv + 0.6}]} {
                    pad via4 $xv $yv 0.3 0.3
                }
            }
        }
    }
    foreach net $ports {
        dict for {name info} $bands {
            if {[lsearch -exact [dict get $info nets] $net] >= 0} {
                port_label $net 0.2 [trunk_y $name $net] metal4
                break
            }
        }
    }
    save dfo_core_pair
    return [list $xr $bands $top]
}

# hv PMOS in a well of its own with a tie above it, on vdda
proc pmos_tied {name w l nf x y d g s {well vdda}} {
    set right [mos $name sg13_hv_pmos $w $l $nf $x $y $d $g $s]
    set yt [expr {$y + $w + 1.24 + 0.7}]
    rect nwell [expr {$x - 0.2}] $y [expr {$right + 1.62}] [expr {$yt + 0.92}]
    rect hvnsd [expr {$x + 0.42}] [expr {$yt - 0.3}] [expr {$right + 1.0}] [expr {$yt + 0.3}]
    rect hvnsc [expr {$x + 0.52}] [expr {$yt - 0.15}] [expr {$right + 0.9}] [expr {$yt + 0.15}]
    term $well [expr {$right + 0.6}] $yt 1
    return [expr {$right + 1.62}]
}

# trunks from their first to last drop, carried to the edges they leave by
proc trunks_fit {x1 x2 left right} {
    global bands reach trunk_width
    set half [expr {$trunk_width / 2}]
    dict for {name info} $bands {
        foreach net [dict get $info nets] {
            if {[string index $net 0] eq "="} {
                foreach yt [shield_ys $name [string range $net 1 end]] {
                    rect metal4 $x1 [expr {$yt - $trunk_width / 2}] $x2 [expr {$yt + $trunk_width / 2}]
                }
                continue
            }
            set xs {}
            if {[dict exists $reach "$name $net"]} { set xs [dict get $reach "$name $net"] }
            set lo [expr {[llength $xs] ? [tcl::mathfunc::min {*}$xs] - 0.3 : $x2}]
            set hi [expr {[llength $xs] ? [tcl::mathfunc::max {*}$xs] + 0.3 : $x1}]
            if {[lsearch -exact $left  $net] >= 0} { set lo $x1 }
            if {[lsearch -exact $right $net] >= 0} { set hi $x2 }
            if {$hi <= $lo} continue
            set half [trunk_half $name $net]
            rect metal4 $lo [expr {[trunk_y $name $net] - $half}] $hi [expr {[trunk_y $name $net] + $half}]
        }
    }
}

# ---------------------------------------------------------------- switches
# One T-switch, drawn once with its trunks: fan on the axis y = 0, three
# tracks above it for route 0 (in0, a vss shield, thr0), then its own, thr
# between vdda and vss.  Routes 2 to 4 are its mirror images about the
# fan-out node, so all four have equal wiring.
set tswitch_nets {fan free1 =vss free3 serb ser iso m in vdda thr vss vw pb}

proc draw_tswitch {} {
    global bands reach tswitch_nets
    set bands [dict create]
    set reach [dict create]
    load dfo_core_tswitch
    select top cell
    set top [band axis -1.2 $tswitch_nets]
    set y [expr {$top + 1.2}]
    row axis down
    set x 1.0
    foreach spec {
        {park  sg13_hv_nmos 2 0.45 1 in  iso  thr 0.6}
        {tgb_p sg13_hv_pmos 2 0.4  9 m   serb in }
        {tgb_n sg13_hv_nmos 2 0.45 3 m   ser  in }
        {shunt sg13_hv_nmos 2 0.45 1 m   iso  vss}
        {tga_n sg13_hv_nmos 2 0.45 3 fan ser  m  }
        {tga_p sg13_hv_pmos 2 0.4  9 fan serb m  }} {
        lassign $spec part type w l nf d g s sjog
        if {$type eq "sg13_hv_pmos"} {
            set x [expr {[pmos_tied $part $w $l $nf $x $y $d $g $s vw] + 2.0}]
        } else {
            set x [expr {[mos $part $type $w $l $nf $x $y $d $g $s [expr {$sjog eq "" ? 0 : $sjog}]] + 1.6}]
        }
    }
    set width [expr {$x + 1.0}]

    # tie between the band and the row: every NMOS within 20 um of one
    ptap_strip axis 1.0 [expr {$width - 1.0}] [expr {$top + 0.3}]
    trunks_fit 0 $width {in thr pb vdda vss} {fan vw pb vdda vss}
    save dfo_core_tswitch
    return [list $bands $reach]
}

# ---------------------------------------------------------------- core
# The four T-switches meet at the fan-out node, route 0 below it between
# them.  Pairs 1 and 2 stand left of their switches, 3 and 4 right, each
# mirrored so that its ports face its switch and its band of in and thr
# faces the fan-out trunk; pair 0 sits below pair 4.  Each threshold
# capacitor stands at its pair's outer edge.

# place a cell with its bounding box's lower-left at (x, y), mirrored as asked
proc place_cell {cell x y flipx flipy} {
    box 0 0 0 0
    set inst [getcell $cell child 0 0 parent 0 0]
    select cell $inst
    if {$flipx} { sideways }
    if {$flipy} { upsidedown }
    select cell $inst
    move to [snap $x] [snap $y]
    select clear
    return $inst
}

# a point of a placed cell in core coordinates; place is {x0 y0 flipx flipy box}
proc at_cell {place x y} {
    lassign $place x0 y0 flipx flipy cellbox
    lassign $cellbox bx1 by1 bx2 by2
    set cx [expr {$flipx ? $x0 + ($bx2 - $x) : $x0 + ($x - $bx1)}]
    set cy [expr {$flipy ? $y0 + ($by2 - $y) : $y0 + ($y - $by1)}]
    return [list $cx $cy]
}

proc at_pair {k x y} {
    global places
    return [at_cell [dict get $places p$k] $x $y]
}

# a vertical Metal3 line at x joining Metal4 stubs from the given trunk ends
proc gutter {x points} {
    set ys {}
    foreach point $points {
        lassign $point xe ye
        rect metal4 [expr {min($xe, $x) - 0.2}] [expr {$ye - 0.2}] [expr {max($xe, $x) + 0.2}] [expr {$ye + 0.2}]
        pad via3 $x $ye 0.3 0.3
        lappend ys $ye
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.2}]
}

proc core_label {net x y} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    port_label $net $x $y metal4
}

# threshold capacitor beside the pair's outer edge, on the npn band's thr
# and vss trunks: top plate on thr
proc threshold_cap {k} {
    global places pair_bands pair_right bands
    set bands $pair_bands
    set flipx [lindex [dict get $places p$k] 2]
    set side [expr {$flipx ? -1 : 1}]
    lassign [at_pair $k $pair_right [trunk_y b1 thr]] xe ythr
    lassign [at_pair $k $pair_right [trunk_y b1 vss]] xe yvss

    # thr: trunk to a Metal5 pad, TopVia1 up to the top plate's TopMetal1
    set xp [expr {$xe + $side * 0.8}]
    rect metal4 [expr {min($xe, $xp) - 0.2}] [expr {$ythr - 0.2}] [expr {max($xe, $xp) + 0.2}] [expr {$ythr + 0.2}]
    pad via4 $xp $ythr 0.3 0.3
    pad metal5 $xp $ythr 0.9 0.9
    pad via5 $xp $ythr 0.62 0.62
    pad metal6 $xp $ythr 1.7 1.7

    # plate 1.2 um past the pad, between the thr and vss trunks
    set xc [expr {$xp + $side * (0.45 + 1.2)}]
    set cx [expr {$flipx ? $xc - 21.2 : $xc}]
    set cy [expr {($yvss + $ythr) / 2 - 10.6}]
    set p [sg13g2::cap_cmim_defaults]
    dict set p w 20
    dict set p l 20
    box [snap $cx] [snap $cy] [snap $cx] [snap $cy]
    magic::gencell sg13g2::cap_cmim xct$k {*}$p
    rect metal6 [expr {min($xp, $cx + 10.6)}] [expr {$ythr - 0.85}] [expr {max($xp, $cx + 10.6)}] [expr {$ythr + 0.85}]

    # vss: trunk under the bottom plate, Via4 into it
    set xv [expr {$cx + 10.6}]
    rect metal4 [expr {min($xe, $xv) - 0.2}] [expr {$yvss - 0.2}] [expr {max($xe, $xv) + 2.0}] [expr {$yvss + 0.2}]
    foreach dx {0 0.6 1.2 1.8} { pad via4 [expr {$xv + $dx}] $yvss 0.3 0.3 }
}

proc draw_core {} {
    global places pair_bands pair_right bands reach tswitch_nets
    lassign [draw_pair] pair_right pair_bands pair_top
    load dfo_core_pair
    select top cell
    set pair_box [box values]
    lassign $pair_box bx1 by1 bx2 by2
    set ph [expr {$by2 - $by1}]
    set pw [expr {$bx2 - $bx1}]

    lassign [draw_tswitch] switch_bands switch_reach
    load dfo_core_tswitch
    select top cell
    set switch_box [box values]
    lassign $switch_box sx1 sy1 sx2 sy2
    set sw [expr {$sx2 - $sx1}]

    load dfo_core
    select top cell

    # switches: route k = 1 2 3 4 as drawn, below, mirrored, both
    set gap 24.0
    set half [expr {$gap / 2}]
    dict set places s1 [list [expr {-$half - $sw}] $sy1 0 0 $switch_box]
    dict set places s2 [list [expr {-$half - $sw}] [expr {-$sy2}] 0 1 $switch_box]
    dict set places s3 [list $half $sy1 1 0 $switch_box]
    dict set places s4 [list $half [expr {-$sy2}] 1 1 $switch_box]
    foreach k {1 2 3 4} {
        lassign [dict get $places s$k] x0 y0 flipx flipy
        place_cell dfo_core_tswitch $x0 $y0 $flipx $flipy
    }

    # pairs beside their switches, gutters between
    # threshold gutters apart from the inputs', past the supplies
    set left_nets  {in1 in2 pb vdda thr1 thr2 vss}
    set right_nets {in3 in4 in0 pb vdda thr3 thr4 vss thr0 vss}
    set xl [expr {-$half - $sw - (0.8 + [llength $left_nets] * 0.7 + 1.0) - $pw}]
    set xr [expr {$half + $sw + 0.8 + [llength $right_nets] * 0.7 + 1.0}]
    dict set places p1 [list $xl 1.0 1 0 $pair_box]
    dict set places p2 [list $xl [expr {-1.0 - $ph}] 1 1 $pair_box]
    dict set places p3 [list $xr 1.0 0 0 $pair_box]
    dict set places p4 [list $xr [expr {-1.0 - $ph}] 0 1 $pair_box]
    dict set places p0 [list $xr [expr {-1.0 - 2 * $ph - 3.0}] 0 0 $pair_box]
    foreach k {0 1 2 3 4} {
        lassign [dict get $places p$k] x0 y0 flipx flipy
        place_cell dfo_core_pair $x0 $y0 $flipx $flipy
    }

    # route 0 in the gap below the fan-out node, on tracks the switches leave
    # free: in0 and thr0 below the axis, its gates above
    set count [llength $tswitch_nets]
    set band_top [expr {-0.2 + $count * 0.8}]
    set lower {}
    for {set i [expr {$count - 1}]} {$i > 0} {incr i -1} {
        set net [lindex $tswitch_nets $i]
        if {$i == 1} {
            set net in0
        } elseif {$i == 3} {
            set net thr0
        } elseif {[lsearch -exact {vw pb vdda vss =vss} $net] < 0} {
            set net spare$i
        }
        lappend lower $net
    }
    set bands [dict create]
    set reach [dict create]
    band core [expr {-($count - 1) * 0.8 - 1.2}] [concat $lower {fan ser0 serb0 iso0}]
    set ::route0_band [dict get $bands core]
    row core up
    set y0 [expr {-($band_top + 1.2 + 4.86)}]
    set x [expr {-$half + 1.2}]
    set x [expr {[mos r0_tg_n sg13_hv_nmos 2 0.45 3 $x $y0 fan ser0 in0] + 1.6}]
    set x [expr {[pmos_tied r0_tg_p 2 0.4 9 $x $y0 fan serb0 in0 vw] + 2.0}]
    set x [expr {[mos r0_park sg13_hv_nmos 2 0.45 1 $x $y0 in0 iso0 thr0 1.5] + 1.6}]
    if {$x > $half - 3.5} { error "route 0 is wider than the gap between the switches" }
    ptap_strip core [expr {-$half + 1.0}] [expr {$half - 1.0}] [expr {-($band_top + 0.3)}]
    set right_edge [expr {$half + $sw}]
    foreach net {ser0 serb0 iso0} {
        set xs [dict get $reach "core $net"]
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[trunk_y core $net] - 0.2}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {[trunk_y core $net] + 0.2}]
    }
    foreach net {in0 thr0} {
        set xs [dict get $reach "core $net"]
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[trunk_y core $net] - 0.2}] \
                    $right_edge [expr {[trunk_y core $net] + 0.2}]
    }
    foreach y [shield_ys core vss] {
        rect metal4 [expr {-$half - 0.1}] [expr {$y - 0.2}] [expr {$half + 0.1}] [expr {$y + 0.2}]
    }
    set route0_reach $reach

    # fan, gate wells and supplies across the gap, both halves
    set bands $switch_bands
    foreach net {fan vw pb vdda vss} {
        foreach sign {1 -1} {
            set y [expr {$sign * [trunk_y axis $net]}]
            rect metal4 [expr {-$half - 0.1}] [expr {$y - 0.2}] [expr {$half + 0.1}] [expr {$y + 0.2}]
        }
    }

    # gate-well divider and its capacitor above the switches, joined to the
    # switches' tracks by Metal3 links in the gap (vw to both halves)
    set links [dict create vss [list [expr {$half - 3.0}] [trunk_y axis vss]] \
                           vdda [list [expr {$half - 4.0}] [trunk_y axis vdda]] \
                           vw  [list [expr {$half - 5.0}] [expr {-[trunk_y axis vw]}]]]
    set bands [dict create]
    set reach [dict create]
    set ydiv [expr {$band_top + 1.2 + 4.86 + 2.0}]
    set div_top [band div $ydiv {vss vdda vw}]
    set yr [expr {$div_top + 1.2}]
    row div down
    set x [expr {-$half - $sw + 2.0}]
    set x [expr {[poly_res rhigh xrw1 0.5 33 1 $x $yr vdda vw] + 1.6}]
    set x [expr {[poly_res rhigh xrw2 0.5 77 2 $x $yr vw   vss] + 2.0}]

    # capacitor: top plate through a TopVia1 pad at its left, bottom plate
    # through Via4 under it
    set xp [expr {$x + 0.45}]
    set yp [expr {$yr + 2.0}]
    pad metal5 $xp $yp 0.9 0.9
    pad via5   $xp $yp 0.62 0.62
    pad metal6 $xp $yp 1.7 1.7
    stack $xp $yp 3 5
    term vw $xp $yp 3
    set cx [expr {$xp + 0.45 + 1.2}]
    set p [sg13g2::cap_cmim_defaults]
    dict set p w 30
    dict set p l 30
    box [snap $cx] [snap $yr] [snap $cx] [snap $yr]
    magic::gencell sg13g2::cap_cmim xcw {*}$p
    rect metal6 $xp [expr {$yp - 0.85}] [expr {$cx + 15.6}] [expr {$yp + 0.85}]
    set xv [expr {$cx + 3.0}]
    set yv [expr {$yr + 1.0}]
    stack $xv $yv 3 5
    term vss $xv $yv 3
    dict for {net link} $links {
        lassign $link xl yl
        set yt [trunk_y div $net]
        rect metal4 [expr {[tcl::mathfunc::min {*}[dict get $reach "div $net"]] - 0.3}] [expr {$yt - 0.2}] \
                    [expr {$xl + 0.2}] [expr {$yt + 0.2}]
        rect metal3 [expr {$xl - 0.15}] [expr {$yl - 0.2}] [expr {$xl + 0.15}] [expr {$yt + 0.2}]
        pad via3 $xl $yt 0.3 0.3
        pad via3 $xl $yl 0.3 0.3
        if {$net eq "vw"} { pad via3 $xl [expr {-$yl}] 0.3 0.3 }
    }

    # gutters: the switches' trunk ends to the pairs' port trunks
    foreach {side nets x_first step} [list left $left_nets [expr {-$half - $sw - 0.8}] -0.7 \
                                          right $right_nets [expr {$half + $sw + 0.8}] 0.7] {
        set column 0
        foreach net $nets {
            set x [expr {$x_first + $column * $step}]
            set points {}
            regexp {^([a-z]+)(\d?)$} $net -> base k
            set routes [expr {$k ne "" ? $k : ($side eq "left" ? {1 2} : {3 4})}]
            foreach r $routes {
                if {$r == 0} {
                    set bands [dict create core [dict get $::route0_band]]
                    lappend points [list $right_edge [trunk_y core $base$r]]
                } else {
                    set bands $switch_bands
                    foreach y [concat [trunk_y axis $base] [shield_ys axis $base]] {
                        lappend points [at_cell [dict get $places s$r] 0 $y]
                    }
                }
            }
            set bands $pair_bands
            set pairs [expr {$k ne "" ? $k : ($side eq "left" ? {1 2} : {3 4 0})}]
            foreach r $pairs {
                set band [expr {$r == 0 && $k ne "" ? "b1" : "b3"}]
                lappend points [at_pair $r 0 [trunk_y $band $base]]
            }
            gutter $x $points
            incr column
        }
    }

    # supply spines joined down each column of pairs, vss across the top on
    # Metal5, vdda across the bottom on TopMetal1
    set spans [dict create]
    foreach {net x1 x2} {vss 0.2 4.2 vdda 4.6 8.6} {
        foreach {side pairs} {left {1 2} right {3 4 0}} {
            set xs {}
            set ys {}
            foreach k $pairs {
                foreach {x y} [concat [at_pair $k $x1 0] [at_pair $k $x2 $pair_top]] {
                    lappend xs $x
                    lappend ys $y
                }
            }
            set box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                          [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            rect metal5 {*}$box
            dict set spans $net $side $box
        }
    }
    lassign [dict get $spans vss left] lx1 ly1 lx2 ly2
    lassign [dict get $spans vss right] rx1 ry1 rx2 ry2
    set ytop [expr {min($ly2, $ry2)}]
    rect metal5 $lx1 [expr {$ytop - 4.0}] $rx2 $ytop
    port_label vss 0 [expr {$ytop - 2.0}] metal5
    lassign [dict get $spans vdda left] lx1 ly1 lx2 ly2
    lassign [dict get $spans vdda right] rx1 ry1 rx2 ry2
    set ybot [expr {max($ly1, [lindex [at_pair 4 0 $pair_top] 1])}]
    rect metal6 $lx1 $ybot $rx2 [expr {$ybot + 4.0}]
    foreach {x1 x2} [list $lx1 $lx2 $rx1 $rx2] {
        for {set xv [expr {$x1 + 0.8}]} {$xv < $x2 - 0.5} {set xv [expr {$xv + 1.2}]} {
            foreach dy {0.8 2.0 3.2} { pad via5 $xv [expr {$ybot + $dy}] 0.62 0.62 }
        }
    }
    port_label vdda [expr {($lx1 + $lx2) / 2}] [expr {$ybot + 2.0}] metal5

    # threshold capacitors
    foreach k {0 1 2 3 4} { threshold_cap $k }

    # port labels
    set bands $pair_bands
    foreach k {0 1 2 3 4} {
        foreach {net band} {a1p b3 a1n b3 nb b2} {
            lassign [at_pair $k 0 [trunk_y $band $net]] x y
            core_label $net$k $x $y
        }
    }
    lassign [at_pair 1 0 [trunk_y b3 pb]] x y
    core_label pb $x $y
    set bands $switch_bands
    foreach k {1 2 3 4} {
        foreach net {ser serb iso thr} {
            set xs [dict get $switch_reach "axis $net"]
            lassign [at_cell [dict get $places s$k] [lindex $xs 0] [trunk_y axis $net]] x y
            core_label $net$k $x $y
        }
    }
    core_label fan  0 0
    set bands [dict create core [dict get $::route0_band]]
    foreach net {ser0 serb0 iso0 thr0} {
        core_label $net [lindex [dict get $route0_reach "core $net"] 0] [trunk_y core $net]
    }
    save dfo_core
}

if {[catch draw_core problem]} {
    puts stderr "dfo_core.tcl: $::errorInfo"
    quit -noprompt
}
gds write dfo_core_magic.gds
quit -noprompt
