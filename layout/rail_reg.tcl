set cell rail_reg
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain rail_reg*.mag] {file delete $old}
cellname rename (UNNAMED) $cell

# paint helpers

proc g {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# cut size, lower metal and surround, upper metal and surround
set viarule {
    1 {0.26 m1 0.06 m2 0.06}
    2 {0.28 m2 0.10 m3 0.06}
    3 {0.32 m3 0.10 m4 0.06}
    4 {1.18 m4 0.10 m5 0.20}
}

# cuts are painted last, so that no later metal lands on one
set cuts {}
proc via {n x y} {
    global viarule cuts
    lassign [dict get $viarule $n] size lower lsur upper usur
    set h [expr {$size / 2.0}]
    rect $lower [expr {$x - $h - $lsur}] [expr {$y - $h - $lsur}] [expr {$x + $h + $lsur}] [expr {$y + $h + $lsur}]
    rect $upper [expr {$x - $h - $usur}] [expr {$y - $h - $usur}] [expr {$x + $h + $usur}] [expr {$y + $h + $usur}]
    lappend cuts [list via$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

proc tap {type x y} {
    lassign [dict get {n {mvnsd mvnsc} p {mvpsd mvpsc}} $type] diff cont
    rect $diff [expr {$x - 0.145}] [expr {$y - 1.0}] [expr {$x + 0.145}] [expr {$y + 1.0}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.96}] [expr {$x + 0.085}] [expr {$y + 0.96}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.94}] [expr {$x + 0.115}] [expr {$y + 0.94}]
    rect $cont [expr {$x - 0.085}] [expr {$y - 0.88}] [expr {$x + 0.085}] [expr {$y + 0.88}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.88}] [expr {$x + 0.085}] [expr {$y + 0.88}]
}

# device cells

# the generator draws at the origin of the cell being edited, so each device
# size gets a cell of its own, placed by its origin
proc devcell {name generator params} {
    global cell
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
        load $cell
    }
    return $name
}

proc place {name x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $name child 0 0
}

proc mos {type w l} {
    set tag [string map {. p} "w${w}_l${l}"]
    devcell rail_reg_${type}fet_$tag sky130_fd_pr__${type}fet_g5v0d10v5 \
        [list w $w l $l nf 1 guard 0 topc 0 botc 1]
}

# gate contact centre below the channel edge, and the lift of the channel
# above the cell origin that the generator adds when there is no top contact
set gate_offset {p 0.32 n 0.275}
set lift {p 0.18 n 0.155}

# placement
# rows run from the top down as {name well items}, and an item is a tap or
# {name type w l source gate drain ?body?}
# in a row of well own, each device has an n-well of its own, tapped to its
# body on both sides

set rows {
    {amp VPP {
        tap
        {dummy p 10 2 VPP VPP VPP}
        {MINA p 10 2 tail VA ca}
        {MINC p 10 2 tail vc cc}
        {MINC p 10 2 tail vc cc}
        {MINA p 10 2 tail VA ca}
        {dummy p 10 2 VPP VPP VPP}
        tap
        {MTAIL p 16 2 VPP vbp tail}
        tap
    }}
    {cascode VPP {
        tap
        {dummy p 5 2 VPP VPP VPP}
        {MCA p 5 2 ca VB ao}
        {MCC p 5 2 cc VB rm}
        {MCC p 5 2 cc VB rm}
        {MCA p 5 2 ca VB ao}
        {dummy p 5 2 VPP VPP VPP}
        tap
        {MBLEED p 8 2 VPP vbp VL}
        {MBP p 0.75 4 VPP vbp bd}
        tap
    }}
    {nmos VSS {
        tap
        {dummy n 2 4 VSS VSS VSS}
        {MLDA n 2 4 VSS rm rm}
        {MLDB n 2 4 VSS rm ao}
        tap
        {MLDB n 2 4 VSS rm ao}
        {MLDA n 2 4 VSS rm rm}
        {dummy n 2 4 VSS VSS VSS}
        tap
        {MSINK n 20 1 ssrc sg VL}
        {MSER n 20 0.5 VSS en ssrc}
        tap
        {MCL1 n 10 0.5 k1 sg sg}
        {MCL2 n 10 0.5 k2 k1 k1}
        {MCL3 n 10 0.5 k3 k2 k2}
        {MCL4 n 10 0.5 VSS k3 k3}
        tap
        {MPD n 1 0.5 VSS hold sg}
        {MHD n 2 1 VSS bd hold}
        {MBD n 1 2 VSS bd bd}
        tap
    }}
    {stack_a own {
        {MDA1 p 0.42 20 VL cd1 cd1 VL}
        {MDA2 p 0.42 20 cd1 cd2 cd2 cd1}
        {MDA3 p 0.42 20 cd2 cmid cmid cd2}
        {MHU p 0.5 10 VDD VSS hold VDD}
    }}
    {stack_b own {
        {MDB1 p 0.42 20 cmid cd3 cd3 cmid}
        {MDB2 p 0.42 20 cd3 cd4 cd4 cd3}
        {MDB3 p 0.42 20 cd4 zm zm cd4}
    }}
}

# divider: R5 and R4 interleaved as ABBA, RZ beside them, dummies at the ends

# the kit has no generator for W 1 um, but the 0p69 one draws any width passed
# to its draw procedure, and only its parameter check, not called here, clamps it
set unit_w 1.0
set unit_l 45
set unit_pitch [expr {$unit_w + 0.48}]
# guard ring centre beyond the outer units
set ring_gap [expr {$unit_w / 2.0 + 0.48 + 0.085}]

# top and bottom nets of unit k of a chain of n units in series
proc chain {prefix k n first last} {
    set in [expr {$k == 1 ? $first : "${prefix}_[expr {$k - 1}]"}]
    set out [expr {$k == $n ? $last : "${prefix}_$k"}]
    expr {$k % 2 ? [list $in $out] : [list $out $in]}
}

set units [list {VSS VSS}]
set a 0
set b 0
for {set p 0} {$p < 30} {incr p} {
    if {$p % 4 == 0 || $p % 4 == 3} {
        lappend units [chain r5 [incr a] 15 VPP vc]
    } else {
        lappend units [chain r4 [incr b] 15 vc VL]
    }
}
lappend units {VSS VSS}
for {set k 1} {$k <= 2} {incr k} { lappend units [chain rz $k 2 sg zm] }
lappend units {VSS VSS}

# x positions and terminals
# a terminal is {net x dy}, with dy from the row centre
# up terminals rise on met1 to a met2 track in the channel above the row, and
# down terminals (gates) drop to the channel below

load $cell
set trunk_x0 1.0
set trunk_pitch 1.0
set row_x0 24.0
set gap 1.0
set well_gap 4.0

proc row_tap {type net} {
    upvar x x devices devices up up
    set x [expr {$x + 0.145}]
    lappend devices [list tap $type $x]
    lappend up [list $net $x 1.0]
    set x [expr {$x + 0.145}]
}

set placed {}
foreach row $rows {
    lassign $row name well items
    set x $row_x0
    set up {}
    set down {}
    set devices {}
    set wells {}
    set top 1.0
    set bottom 1.0
    foreach item $items {
        if {$item eq "tap"} {
            row_tap [expr {$well eq "VSS" ? "p" : "n"}] $well
            set x [expr {$x + $gap}]
            continue
        }
        lassign $item dev type w l s gt d body
        set sd [expr {($l + 0.29) / 2.0}]
        set goff [expr {[dict get $gate_offset $type] - [dict get $lift $type]}]
        set sdtop [expr {$w / 2.0 + [dict get $lift $type]}]
        if {$well eq "own"} {
            set left [expr {$x - 1.0}]
            row_tap n $body
            set x [expr {$x + $gap}]
        }
        set xc [expr {$x + $l / 2.0 + 0.29}]
        lappend devices [list mos [mos $type $w $l] $xc $type $w $l [expr {$gt eq $d}]]
        lappend up [list $s [expr {$xc - $sd}] $sdtop] [list $d [expr {$xc + $sd}] $sdtop]
        if {$gt ne $d} {
            lappend down [list $gt $xc [expr {-($w / 2.0 + $goff)}]]
        }
        set top [expr {max($top, $sdtop)}]
        set bottom [expr {max($bottom, $w / 2.0 + $goff + 0.115)}]
        set x [expr {$xc + $l / 2.0 + 0.29 + $gap}]
        if {$well eq "own"} {
            row_tap n $body
            lappend wells [list $left [expr {$x + 1.0}]]
            set x [expr {$x + $well_gap + $gap}]
        }
    }
    lappend placed [dict create name $name well $well devices $devices up $up down $down \
        top $top bottom $bottom wells $wells right $x]
}

# the divider's ring is tapped to VSS from its left side
set ring_half [expr {($unit_l - 0.16) / 2.0 + 2.725}]
set pad [expr {($unit_l - 0.16) / 2.0 + 2.0}]
set nunits [llength $units]
set span [expr {($nunits - 1) / 2.0 * $unit_pitch + $ring_gap}]
set div_xc [expr {$row_x0 + 1.5 + $span}]
set up [list [list VSS [expr {$div_xc - $span}] [expr {$ring_half - 2.0}]]]
set down {}
for {set u 0} {$u < $nunits} {incr u} {
    set xu [expr {$div_xc + ($u - ($nunits - 1) / 2.0) * $unit_pitch}]
    lappend up [list [lindex $units $u 0] $xu $pad]
    lappend down [list [lindex $units $u 1] $xu [expr {-$pad}]]
}
lappend placed [dict create name divider well VSS devices [list [list divider $div_xc]] up $up down $down \
    top [expr {$ring_half + 0.2}] bottom [expr {$ring_half + 0.2}] wells {} right [expr {$div_xc + $span + 2.0}]]

# channels and trunks
# each channel has one track for each of its nets, and a net in more than one
# channel, or on a MIM plate, also gets a met3 trunk at the left

set track_pitch 0.7
set track_first 0.9

proc nets_of {terms} {
    set nets {}
    foreach t [lsort -real -index 1 $terms] {
        if {[lindex $t 0] ni $nets} {lappend nets [lindex $t 0]}
    }
    return $nets
}

set channels {}
foreach row $placed {
    foreach side {up down} {
        foreach net [nets_of [dict get $row $side]] {
            dict lappend channels $net "[dict get $row name]_$side"
        }
    }
}

set mim_nets {VPP VL cmid zm}
set trunk_x {}
dict for {net chans} $channels {
    if {[llength $chans] > 1 || $net in $mim_nets} {
        dict set trunk_x $net [expr {$trunk_x0 + [dict size $trunk_x] * $trunk_pitch}]
    }
}

# rows, from the top down

set y 0.0
set tracks {}
set well_boxes {}
set vpp_well {}
foreach row $placed {
    set nup [llength [nets_of [dict get $row up]]]
    set ndown [llength [nets_of [dict get $row down]]]
    set yc [expr {$y - $track_first - ($nup - 1) * $track_pitch - 0.9 - [dict get $row top]}]
    set ytop [expr {$yc + [dict get $row top]}]
    set ybot [expr {$yc - [dict get $row bottom]}]

    foreach d [dict get $row devices] {
        switch [lindex $d 0] {
            tap {tap [lindex $d 1] [lindex $d 2] $yc}
            mos {
                lassign $d - name xc type w l diode
                place $name $xc $yc
                if {$diode} {
                    # strap from the bottom gate contact to the drain
                    set goff [expr {[dict get $gate_offset $type] - [dict get $lift $type]}]
                    rect m1 $xc [expr {$yc - $w / 2.0 - $goff - 0.115}] \
                        [expr {$xc + ($l + 0.29) / 2.0 + 0.115}] [expr {$yc - $w / 2.0 + [dict get $lift $type] + 0.1}]
                }
            }
            divider {
                place [devcell rail_reg_res_array sky130_fd_pr__res_high_po_0p69 \
                    [list w $unit_w l $unit_l nx $nunits guard 1 viagl 100]] [lindex $d 1] $yc
            }
        }
    }
    foreach w [dict get $row wells] {
        lappend well_boxes [list [lindex $w 0] [expr {$yc - 2.0}] [lindex $w 1] [expr {$yc + 2.0}]]
    }
    if {[dict get $row well] eq "VPP"} {
        lappend vpp_well [list [expr {$ytop + 1.0}] [expr {$ybot - 0.5}] [dict get $row right]]
    }

    foreach side {up down} sign {1 -1} edge [list $ytop $ybot] {
        set k 0
        foreach net [nets_of [dict get $row $side]] {
            set yt [expr {$edge + $sign * ($track_first + $k * $track_pitch)}]
            set xs {}
            foreach t [dict get $row $side] {
                lassign $t tnet xt dy
                if {$tnet ne $net} continue
                rect m1 [expr {$xt - 0.13}] [expr {$yc + $dy - $sign * 0.1}] [expr {$xt + 0.13}] $yt
                via 1 $xt $yt
                lappend xs $xt
            }
            if {[dict exists $trunk_x $net]} {
                lappend xs [dict get $trunk_x $net]
                via 2 [dict get $trunk_x $net] $yt
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            rect m2 [expr {$x1 - 0.25}] [expr {$yt - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$yt + 0.15}]
            dict lappend tracks $net [list $x1 $yt]
            incr k
        }
    }
    set y [expr {$ybot - $track_first - ($ndown - 1) * $track_pitch - 1.5}]
    if {[dict get $row well] ne "VPP"} {set y [expr {$y - 1.5}]}
}

# wells

set tops [lmap w $vpp_well {lindex $w 0}]
set bottoms [lmap w $vpp_well {lindex $w 1}]
set rights [lmap w $vpp_well {lindex $w 2}]
rect nwell [expr {$row_x0 - 1.0}] [tcl::mathfunc::max {*}$tops] [tcl::mathfunc::max {*}$rights] [tcl::mathfunc::min {*}$bottoms]
foreach w $well_boxes {rect nwell {*}$w}

# MIM array: columns of units, CO on the left, CMA and CMB on the right

set mim_x0 [expr {[tcl::mathfunc::max {*}[lmap r $placed {dict get $r right}]] + 8.0}]
set mim_pitch 33.06
set mim_half 15.93
set mim_yc -64.6
set columns {{CO 4} {CO 4} {CO 3} {CMA 3} {CMB 3}}
set c 0
foreach col $columns {
    lassign $col dev ny
    set xc [expr {$mim_x0 + $mim_half + $c * $mim_pitch}]
    place [devcell rail_reg_mim_$ny sky130_fd_pr__cap_mim_m3_1 [list w 30 l 30 nx 1 ny $ny]] $xc $mim_yc
    lappend mim_cols [list $dev $xc]
    incr c
}

# bottom plates of CO and CMA joined on met3
foreach col [lrange $mim_cols 0 2] {
    set xr [expr {[lindex $col 1] + $mim_half}]
    rect m3 [expr {$xr - 0.5}] [expr {$mim_yc - 45.0}] [expr {$xr + $mim_pitch - 2 * $mim_half + 0.5}] [expr {$mim_yc + 45.0}]
}

# met5 straps from the plates to the trunks
set strap [dict create VPP [expr {$mim_yc + 40.0}] cmid [expr {$mim_yc + 10.0}] \
    VL [expr {$mim_yc - 20.0}] zm [expr {$mim_yc - 40.0}]]
foreach col $mim_cols {
    lassign $col dev xc
    set net [expr {$dev eq "CO" ? "VPP" : "cmid"}]
    via 4 [expr {$xc - 5.0}] [dict get $strap $net]
    dict set strap_end $net [expr {$xc - 5.0}]
}
set x0 [expr {[lindex $mim_cols 0 1] - $mim_half}]
set ys [dict get $strap VL]
rect m3 [expr {$x0 - 4.0}] [expr {$ys - 1.0}] [expr {$x0 + 0.5}] [expr {$ys + 1.0}]
rect m4 [expr {$x0 - 3.4}] [expr {$ys - 0.8}] [expr {$x0 - 0.6}] [expr {$ys + 0.8}]
via 3 [expr {$x0 - 1.0}] $ys
via 4 [expr {$x0 - 2.6}] $ys
dict set strap_end VL [expr {$x0 - 2.6}]
# the generator's bottom plate contact runs up the right edge of each column
set x4 [expr {[lindex $mim_cols end 1] + 15.43}]
set ys [dict get $strap zm]
rect m4 $x4 [expr {$ys - 0.8}] [expr {$x4 + 3.0}] [expr {$ys + 0.8}]
via 4 [expr {$x4 + 2.0}] $ys
dict set strap_end zm [expr {$x4 + 2.0}]

foreach net $mim_nets {
    set xt [dict get $trunk_x $net]
    set ys [dict get $strap $net]
    rect m4 [expr {$xt - 0.3}] [expr {$ys - 0.8}] [expr {$xt + 1.6}] [expr {$ys + 0.8}]
    via 3 $xt $ys
    via 4 [expr {$xt + 0.9}] $ys
    rect m5 [expr {$xt + 0.1}] [expr {$ys - 0.8}] [expr {[dict get $strap_end $net] + 0.8}] [expr {$ys + 0.8}]
    dict lappend tracks $net [list $xt $ys]
}

# trunks

dict for {net xt} $trunk_x {
    set ys [lmap t [dict get $tracks $net] {lindex $t 1}]
    rect m3 [expr {$xt - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$xt + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

foreach c $cuts {rect {*}$c}

# labels: ports in the schematic's order, then every internal net, each on
# its trunk just above the top via or else on its first track beside a via

set ports {VPP VSS VDD en VA VB vbp VL ao sg}
dict for {net where} $tracks {
    if {[dict exists $trunk_x $net]} {
        set ys [lmap t $where {lindex $t 1}]
        set at [list [dict get $trunk_x $net] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] m3]
    } else {
        lassign [lindex $where 0] xt yt
        set at [list [expr {$xt + 0.2}] $yt m2]
    }
    dict set label_at $net $at
}
set index 0
foreach net [concat $ports [lsort [dict keys $label_at]]] {
    if {$index >= [llength $ports] && $net in $ports} continue
    lassign [dict get $label_at $net] x y layer
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $net c $layer
    if {[incr index] <= [llength $ports]} {port make $index}
}

select top cell
writeall force
gds write $cell.gds
quit -noprompt
