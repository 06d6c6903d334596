drc off
snap internal
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain bias_gen*.mag] { file delete $old }

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# stacked vias from met1 to met4, with met3 widened to its minimum area
proc stack {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via3 $x $y
}

proc tag {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# device cells, each drawn once by the kit's generator at its own origin
proc device {cell kind args} {
    global ring
    load $cell
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $args]
    sky130::sky130_fd_pr__${kind}_draw $parameters
    set bbox [property FIXED_BBOX]
    set ring($cell) [list [magic::i2u [lindex $bbox 2]] [magic::i2u [lindex $bbox 3]]]
    save $cell
}

# the generator puts the gate contacts 0.32 um (pfet) or 0.275 um (nfet) beyond the channel ends
proc mos {cell kind w l} {
    global size
    device $cell ${kind}_g5v0d10v5 w $w l $l viagb 100
    set size($cell) [list $w $l [expr {$kind eq "pfet" ? 0.32 : 0.275}]]
}

mos bias_gen_p8l2 pfet 8 2
mos bias_gen_p8l4 pfet 8 4
mos bias_gen_p4l2 pfet 4 2
mos bias_gen_p5l4 pfet 5 4
mos bias_gen_p1l05 pfet 1 0.5
mos bias_gen_p05l20 pfet 0.5 20
mos bias_gen_n1l05 nfet 1 0.5
mos bias_gen_n2l05 nfet 2 0.5
mos bias_gen_n10l05 nfet 10 0.5
mos bias_gen_n2l4 nfet 2 4
mos bias_gen_n2l2 nfet 2 2
mos bias_gen_n1l2 nfet 1 2
mos bias_gen_n4l1 nfet 4 1
mos bias_gen_n20l1 nfet 20 1

# one res_high_po row: a dummy at each end and 99 units between
# The kit has no W 1 um generator. The 0p69 one draws any width given to its draw procedure, and only its
# parameter check, which is not called here, would clamp it to 0.69 um.
set units 101
set pitch 1.48
device bias_gen_res res_high_po_0p69 w 1.0 l 45 nx $units viagl 100 viagr 100
device bias_gen_mim cap_mim_m3_1 w 20 l 20

load bias_gen
box values 0 0 0 0

proc put {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# connections to the routing channel: device terminals reach down on met2, the resistor row and the
# capacitors reach up on met4
set stubs {}
set risers {}
proc stub {net x y} { global stubs; via1 $x $y; lappend stubs [list $net $x $y] }
proc riser {net x y} { global risers; lappend risers [list $net $x $y] }

# transistor row, one group of guard rings for each body net
# Rings stand 0.8 um apart, because abutted rings clash in their contacts and in HV N+ implant spacing.
set groups {
    VPP {
        MREF bias_gen_p8l2 vbp vbp VPP
        MCOPY bias_gen_p8l2 copy vbp VPP
        MCOPYC bias_gen_p8l4 vbn_ls VB copy
        MTAIL bias_gen_p4l2 tail vbp VPP
        DUMMY bias_gen_p5l4 VPP VPP VPP
        MINA bias_gen_p5l4 om VREF tail
        MINB bias_gen_p5l4 go vrs tail
        MINB bias_gen_p5l4 go vrs tail
        MINA bias_gen_p5l4 om VREF tail
        DUMMY bias_gen_p5l4 VPP VPP VPP
    }
    VREF {
        MENP bias_gen_p1l05 enb en VREF
    }
    VDD {
        MSUP bias_gen_p05l20 sdet VSS VDD
    }
    VSS {
        MENN bias_gen_n1l05 enb en VSS
        MOFF bias_gen_n1l05 go enb VSS
        DUMMY bias_gen_n2l4 VSS VSS VSS
        MLDA bias_gen_n2l4 om1 om1 VSS
        MLDB bias_gen_n2l4 ob om1 VSS
        MLDB bias_gen_n2l4 ob om1 VSS
        MLDA bias_gen_n2l4 om1 om1 VSS
        DUMMY bias_gen_n2l4 VSS VSS VSS
        DUMMY bias_gen_n2l2 VSS VSS VSS
        MLCA bias_gen_n2l2 om om om1
        MLCB bias_gen_n2l2 go om ob
        MLCB bias_gen_n2l2 go om ob
        MLCA bias_gen_n2l2 om om om1
        DUMMY bias_gen_n2l2 VSS VSS VSS
        M1 bias_gen_n20l1 x go vr
        M2 bias_gen_n20l1 VB g2 x
        M1R bias_gen_n20l1 xr go vrr
        M2R bias_gen_n20l1 xr3 g2 xr
        M3R bias_gen_n20l1 vbp g3 xr3
        MSR bias_gen_n10l05 rcut en VREFN
        MSD bias_gen_n2l05 dcut en VSS
        MLS bias_gen_n2l2 vbn_ls vbn_ls VSS
        MSDET bias_gen_n4l1 sdet vr VSS
        MSU bias_gen_n1l2 vbp sdet scut
        MSUS bias_gen_n1l05 scut en VSS
    }
}

set row_y 0.0
set cursor 2.0
foreach {body members} $groups {
    set left $cursor
    foreach {name cell drain gate source} $members {
        lassign $ring($cell) hx hy
        lassign $size($cell) w l gpc
        set xc [expr {$cursor + $hx}]
        set yc [expr {$row_y + $hy}]
        put $cell $xc $yc
        # source and drain vias sit 0.1 um outside their contact columns, which leaves room for the gate via
        # at L 0.5 um
        set yd [expr {$yc - $w / 2.0 + 0.16}]
        stub $source [expr {$xc - $l / 2.0 - 0.245}] $yd
        stub $drain [expr {$xc + $l / 2.0 + 0.245}] $yd
        stub $gate $xc [expr {$yc - $w / 2.0 - $gpc}]
        set cursor [expr {$xc + $hx + 0.8}]
    }
    rect m1 [expr {$left - 0.9}] [expr {$row_y - 0.115}] [expr {$cursor - 0.8}] [expr {$row_y + 0.115}]
    stub $body [expr {$left - 0.65}] $row_y
    set cursor [expr {$cursor + 3.2}]
}

# channel: one met3 track for each net
set nets {VPP VSS VDD VREF VREFN en enb vrs vr go om tail om1 ob x VB g2 g3 xr xr3 vrr rcut dcut vbp copy vbn_ls
    sdet scut VA}
set track_pitch 1.0
set track_top [expr {$row_y - 1.5}]
set index 0
foreach net $nets {
    set track($net) [expr {$track_top - $index * $track_pitch}]
    incr index
}
set channel_bottom [expr {$track_top - ($index - 1) * $track_pitch - 0.25}]

# resistor row below the channel; unit p sits at column(p)
lassign $ring(bias_gen_res) res_hx res_hy
set res_left 4.0
set res_xc [expr {$res_left + $res_hx}]
set res_yc [expr {$channel_bottom - 2.5 - $res_hy}]
put bias_gen_res $res_xc $res_yc
proc column {p} {
    global res_xc units pitch
    return [expr {$res_xc + ($p - ($units - 1) / 2.0) * $pitch}]
}
set pad(top) [expr {$res_yc + 23.5}]
set pad(bottom) [expr {$res_yc - 23.5}]
set outward(top) 1
set outward(bottom) -1
proc other {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }

# resistor strings: name, units in row order, side of the first node, link style across other units
set r1_units {2 5 8 11 13 16 19 22}
set ra_units {1 3 4 6 7 9 10 12 14 15 17 18 20 21 23}
proc span {first count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} { lappend list [expr {$first + $k}] }
    return $list
}
set strings [list \
    r1 $r1_units top met2 \
    ra $ra_units bottom met1 \
    rb [span 24 8] top met1 \
    rdt [span 32 15] bottom met1 \
    rdm [span 47 12] top met1 \
    rdb [span 59 33] top met1 \
    r1r [span 92 8] top met1]

foreach {prefix members start style} $strings {
    set side [other $start]
    for {set j 1} {$j < [llength $members]} {incr j} {
        set a [lindex $members [expr {$j - 1}]]
        set b [lindex $members $j]
        set xa [column $a]
        set xb [column $b]
        set y $pad($side)
        set net ${prefix}_$j
        if {$b - $a == 1} {
            rect m1 [expr {$xa + 0.45}] [expr {$y - 0.5}] [expr {$xb - 0.45}] [expr {$y + 0.5}]
            tag $net m1 [expr {($xa + $xb) / 2.0}] $y
        } elseif {$style eq "met2"} {
            via1 $xa $y
            via1 $xb $y
            rect m2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
            tag $net m2 [expr {($xa + $xb) / 2.0}] $y
        } else {
            # over the unit between: out past the pad ends on met1
            set o $outward($side)
            set y1 [expr {$y + $o * 1.05}]
            set y2 [expr {$y + $o * 1.20}]
            set y3 [expr {$y + $o * 1.50}]
            rect m1 [expr {$xa - 0.15}] [expr {min($y1, $y3)}] [expr {$xa + 0.15}] [expr {max($y1, $y3)}]
            rect m1 [expr {$xb - 0.15}] [expr {min($y1, $y3)}] [expr {$xb + 0.15}] [expr {max($y1, $y3)}]
            rect m1 [expr {$xa - 0.15}] [expr {min($y2, $y3)}] [expr {$xb + 0.15}] [expr {max($y2, $y3)}]
            tag $net m1 [expr {($xa + $xb) / 2.0}] [expr {($y2 + $y3) / 2.0}]
        }
        set side [other $side]
    }
}

# string junctions and ends
foreach {a b} {23 24 46 47 58 59} {
    rect m1 [expr {[column $a] + 0.45}] [expr {$pad(top) - 0.5}] [expr {[column $b] - 0.45}] [expr {$pad(top) + 0.5}]
}
proc tap {net p side} {
    global pad
    set x [column $p]
    stack $x $pad($side)
    riser $net $x $pad($side)
}
# R1 returns to VREFN on a track of its own, apart from VSS
tap vr 2 top
tap VREFN 22 top
tap VA 23 top
tap VB 31 top
tap g3 46 top
tap g2 58 top
tap dcut 91 bottom
tap vrr 92 top
tap rcut 99 top

# VPP feeds RA and RDT from below
set x1 [column 1]
set x32 [column 32]
stack $x1 $pad(bottom)
stack $x32 $pad(bottom)
rect m3 [expr {$x1 - 0.3}] [expr {$pad(bottom) - 0.3}] [expr {$x32 + 0.3}] [expr {$pad(bottom) + 0.3}]
riser VPP $x1 $pad(bottom)

# dummies shorted to the guard ring, which is VSS
set ring_left [expr {$res_xc - $res_hx}]
set ring_right [expr {$res_xc + $res_hx}]
foreach side {top bottom} {
    set y $pad($side)
    rect m1 [expr {$ring_left - 0.9}] [expr {$y - 0.5}] [expr {[column 0] + 0.2}] [expr {$y + 0.5}]
    rect m1 [expr {[column [expr {$units - 1}]] - 0.2}] [expr {$y - 0.5}] [expr {$ring_right + 0.115}] [expr {$y + 0.5}]
}
stack [expr {$ring_left - 0.5}] $pad(top)
riser VSS [expr {$ring_left - 0.5}] $pad(top)

# capacitors right of the resistor row: CSS (four units, VA over VPP) and CC (go over VSS)
set mim_yc [expr {$channel_bottom - 3.5 - 10.2}]
set mim_x [expr {$ring_right + 3.0 + 10.93}]
foreach {top bottom} {VA VPP VA VPP VA VPP go VSS} {
    put bias_gen_mim $mim_x $mim_yc
    riser $top [expr {$mim_x - 0.73}] [expr {$mim_yc + 9.5}]
    riser $bottom [expr {$mim_x + 10.67}] [expr {$mim_yc + 9.5}]
    set mim_x [expr {$mim_x + 2 * 10.93 + 3.0}]
}

# stubs and risers onto their tracks
foreach entry $stubs {
    lassign $entry net x y
    set yt $track($net)
    rect m2 [expr {$x - 0.13}] [expr {$yt - 0.185}] [expr {$x + 0.13}] $y
    via2 $x $yt
    lappend reach($net) $x
}
foreach entry $risers {
    lassign $entry net x y
    set yt $track($net)
    set half [expr {$x > $ring_right ? 0.24 : 0.25}]
    rect m4 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$yt + 0.25}]
    via3 $x $yt
    lappend reach($net) $x
}
foreach net $nets {
    set xs [lsort -real $reach($net)]
    set y $track($net)
    rect m3 [expr {[lindex $xs 0] - 0.6}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.4}] [expr {$y + 0.25}]
    tag $net m3 [expr {[lindex $xs 0] - 0.35}] $y
}

# ports in the schematic's order
set index 1
foreach net {VPP VSS VDD VREF VREFN en VA VB vbp vbn_ls vr vrs} {
    set x [expr {[lindex [lsort -real $reach($net)] 0] - 0.35}]
    set y $track($net)
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    port make $index
    incr index
}

save bias_gen
gds write bias_gen.gds
quit -noprompt
