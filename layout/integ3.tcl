# integ3: node x3 of the ladder, drawn from the kit's Magic device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/integ3.tcl

# device sizes as in the schematics: total W, L and fingers (um); each finger gets W/nf
set sizes {
    a2.ML  14.94726  1.5      6
    a2.MC  29.89452  1.5      6
    a2.M5  14.94726  0.75     1
    a2.M3  14.94726  0.5      1
    a2.M4  14.94726  0.5      1
    a2.M1   5.978904 0.5      2
    a2.MT   6        2.00706  3
    a3.ML  17.58027  1.5      7
    a3.MC  35.16054  1.5      7
    a3.M5  17.58027  0.75     2
    a3.M3  17.58027  0.5      2
    a3.M4  17.58027  0.5      2
    a3.M1   7.032108 0.5      2
    a3.MT   8        2.27528  4
    cm.MQ  20        1.5      8
    cm.MA   8        1        1
    cm.MTA  4        2        1
    cm.MS  20        0.5      1
}
# res_high_po W and L (um); the cmfb resistors are drawn as two halves in series
set resistors {
    a2.Rs  2   88.3105
    a3.Rs  2   75.0842
    cm.RA  1  220
    cm.RB  1  220
}
# cap_mim_m3_1 side (um): the floating Cd halves and the grounded halves
set mim_side 39.38
set mimg_side 15.66

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
cellname rename (UNNAMED) integ3
load integ3
snap internal

# coordinates in um, snapped to the 5 nm grid
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}
proc via1 {x y} {
    rect m1 [expr {$x - .16}] [expr {$y - .16}] [expr {$x + .16}] [expr {$y + .16}]
    rect m2 [expr {$x - .16}] [expr {$y - .16}] [expr {$x + .16}] [expr {$y + .16}]
    rect via1 [expr {$x - .13}] [expr {$y - .13}] [expr {$x + .13}] [expr {$y + .13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - .19}] [expr {$y - .19}] [expr {$x + .19}] [expr {$y + .19}]
    rect m3 [expr {$x - .25}] [expr {$y - .25}] [expr {$x + .25}] [expr {$y + .25}]
    rect via2 [expr {$x - .14}] [expr {$y - .14}] [expr {$x + .14}] [expr {$y + .14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - .25}] [expr {$y - .25}] [expr {$x + .25}] [expr {$y + .25}]
    rect m4 [expr {$x - .25}] [expr {$y - .25}] [expr {$x + .25}] [expr {$y + .25}]
    rect via3 [expr {$x - .16}] [expr {$y - .16}] [expr {$x + .16}] [expr {$y + .16}]
}
proc hwire {layer y x1 x2 {half .19}} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {half .15}} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# one generator cell per size, placed with its origin at x y
proc place {name x y orient args} {
    set key [join $args]
    if {![info exists ::made($key)]} { set ::made($key) [magic::gencell_makecell {*}$args] }
    box values [expr {round($x * 200)}] [expr {round($y * 200)}] [expr {round($x * 200)}] [expr {round($y * 200)}]
    getcell $::made($key) $orient child 0 0
    identify $name
}

# substrate (p) or well (n) tap strip with its metal1 rail
proc rail {kind y x1 x2} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - .25}] $x2 [expr {$y + .25}]
    rect $cont [expr {$x1 + .1}] [expr {$y - .085}] [expr {$x2 - .1}] [expr {$y + .085}]
    rect li $x1 [expr {$y - .17}] $x2 [expr {$y + .17}]
    rect mcon [expr {$x1 + .1}] [expr {$y - .085}] [expr {$x2 - .1}] [expr {$y + .085}]
    rect m1 $x1 [expr {$y - .25}] $x2 [expr {$y + .25}]
}

# finger order of two matched devices: A B B A A B B A ...
proc interleave {a b n} {
    set order {}
    for {set i 0} {$i < 2 * $n} {incr i} {
        lappend order [expr {(($i + 1) / 2) % 2 ? $b : $a}]
    }
    return $order
}
proc size {dev} {
    set i [lsearch $::sizes $dev]
    return [lrange $::sizes [expr {$i + 1}] [expr {$i + 3}]]
}
proc finger {dev} {
    lassign [size $dev] w l nf
    return [list [expr {round(double($w) / $nf * 100) / 100.0}] [expr {double($l)}]]
}

# one gm_cell: its rows, as fingers {type w l source drain gate}; "-" marks a dummy
proc gm_rows {cell outp outn inp inn} {
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    foreach dev {ML MC M5 M3 M4 M1 MT} {
        lassign [finger $cell.$dev] w($dev) l($dev)
        set nf($dev) [lindex [size $cell.$dev] 2]
    }
    set p $cell.
    set dummy [list sky130_fd_pr__nfet_01v8 $w(MT) $l(MT) VSS VSS -]
    set tail [list $dummy]
    foreach side [interleave 1 2 $nf(MT)] {
        lappend tail [list sky130_fd_pr__nfet_01v8 $w(MT) $l(MT) VSS [expr {$side == 1 ? "${p}sp" : "${p}sn"}] vbn]
    }
    lappend tail $dummy
    set dummy [list $nlvt $w(M1) $l(M1) VSS VSS -]
    set input [list $dummy]
    foreach side [interleave 1 2 $nf(M1)] {
        if {$side == 1} {
            lappend input [list $nlvt $w(M1) $l(M1) ${p}sp ${p}dn $inp]
        } else {
            lappend input [list $nlvt $w(M1) $l(M1) ${p}sn ${p}dp $inn]
        }
    }
    lappend input $dummy
    set steer {}
    foreach {dev source drain gate} [list M4 ${p}dp VDD vtune M3 ${p}dp ${p}cp vcn M3 ${p}dn ${p}cn vcn M4 ${p}dn VDD vtune] {
        for {set i 0} {$i < $nf($dev)} {incr i} { lappend steer [list $nlvt $w($dev) $l($dev) $source $drain $gate] }
    }
    set casc {}
    foreach {source drain} [list ${p}cp $outp ${p}cn $outn] {
        for {set i 0} {$i < $nf(M5)} {incr i} { lappend casc [list $nlvt $w(M5) $l(M5) $source $drain vcc] }
    }
    set pcasc {}
    foreach side [interleave 1 2 $nf(MC)] {
        lappend pcasc [list $plvt $w(MC) $l(MC) [expr {$side == 1 ? "${p}lp" : "${p}ln"}] [expr {$side == 1 ? $outp : $outn}] vcp]
    }
    set load {}
    foreach side [interleave 1 2 $nf(ML)] {
        lappend load [list $plvt $w(ML) $l(ML) VDD [expr {$side == 1 ? "${p}lp" : "${p}ln"}] lg]
    }
    return [dict create \
        tail [list [list ${p}sp ${p}sn] $tail] \
        input [list [list ${p}sp ${p}sn ${p}dp ${p}dn] $input] \
        steer [list [list VDD ${p}dp ${p}cp ${p}cn ${p}dn] $steer] \
        casc [list [list ${p}cp ${p}cn $outp $outn] $casc] \
        pcasc [list [list ${p}lp $outp $outn ${p}ln] $pcasc] \
        load [list [list ${p}lp ${p}ln] $load]]
}

# the common-mode sense: pairs A and B mirrored about the middle
proc cmfb_rows {} {
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    foreach dev {MQ MA MTA MS} {
        lassign [finger cm.$dev] w($dev) l($dev)
        set nf($dev) [lindex [size cm.$dev] 2]
    }
    set dummy [list sky130_fd_pr__nfet_01v8 $w(MTA) $l(MTA) VSS VSS -]
    set tail [list $dummy]
    foreach drain {cm.sa1 cm.sa2 cm.sb2 cm.sb1} {
        for {set i 0} {$i < $nf(MTA)} {incr i} {
            lappend tail [list sky130_fd_pr__nfet_01v8 $w(MTA) $l(MTA) VSS $drain vbn]
        }
    }
    lappend tail $dummy
    set dummy [list $nlvt $w(MA) $l(MA) VSS VSS -]
    set input [list $dummy]
    foreach {source drain gate} {cm.sa1 VDD x3p cm.sa2 cm.q0 vcm cm.sb2 cm.q0 vcm cm.sb1 VDD x3n} {
        for {set i 0} {$i < $nf(MA)} {incr i} { lappend input [list $nlvt $w(MA) $l(MA) $source $drain $gate] }
    }
    lappend input $dummy
    set steer {}
    foreach {drain gate} {fb vcn VDD vtune} {
        for {set i 0} {$i < $nf(MS)} {incr i} { lappend steer [list $nlvt $w(MS) $l(MS) cm.q0 $drain $gate] }
    }
    set load {}
    for {set i 0} {$i < $nf(MQ)} {incr i} { lappend load [list $plvt $w(MQ) $l(MQ) VDD fb fb] }
    return [dict create \
        tail [list {} $tail] \
        input [list {cm.sa1 cm.sa2 cm.q0 VDD cm.sb2 cm.sb1} $input] \
        steer [list {cm.q0 fb VDD} $steer] \
        casc [list {} {}] \
        pcasc [list {} {}] \
        load [list {fb} $load]]
}

# rows from the bottom: device kind and gate levels; the bias levels run out to the left edge
set rows {
    tail  n {vbn 1}
    input n {x2n 1 x2p 2 x4p 1 x4n 2 vcm 1 x3p 2 x3n 3}
    steer n {vcn 1 vtune 2}
    casc  n {vcc 1}
    pcasc p {vcp 1}
    load  p {lg 1 fb 2}
}
set bias {vbn vcn vtune vcc vcp lg}
set groups [list a2 [gm_rows a2 x3p x3n x2n x2p] a3 [gm_rows a3 x3p x3n x4p x4n] cm [cmfb_rows]]

# vertical metal3 nets of each group: net, then what it reaches (t: a row's track, g: a gate level,
# d: a drain taken straight up, jog: the resistor's metal4 jog, port: a pin below the rows,
# rail: the VDD rail, busp and busn: the x3p and x3n buses)
set verticals {
    a2 {x2n {g input port} x2p {g input port} a2.sp {t tail t input jog} a2.sn {t tail t input jog}
        a2.dp {t input t steer} a2.dn {t input t steer} a2.cp {t steer t casc} a2.cn {t steer t casc}
        VDD {t steer rail} x3p {t casc t pcasc busp} x3n {t casc t pcasc busn}
        a2.lp {t pcasc t load} a2.ln {t pcasc t load}}
    a3 {x4p {g input port} x4n {g input port} a3.sp {t tail t input jog} a3.sn {t tail t input jog}
        a3.dp {t input t steer} a3.dn {t input t steer} a3.cp {t steer t casc} a3.cn {t steer t casc}
        VDD {t steer rail} x3p {t casc t pcasc busp} x3n {t casc t pcasc busn}
        a3.lp {t pcasc t load} a3.ln {t pcasc t load}}
    cm {cm.sa1 {d tail t input jog} cm.sa2 {d tail t input jog} cm.sb2 {d tail t input jog}
        cm.sb1 {d tail t input jog} vcm {g input port} x3p {g input busp} x3n {g input busn}
        cm.q0 {t input t steer} VDD {t input t steer rail} fb {t steer t load g load port}}
}

# row heights from the widest finger in each row
foreach {row kind levels} $rows {
    set wmax($row) 0
    foreach {group data} $groups {
        foreach dev [lindex [dict get $data $row] 1] {
            set wmax($row) [expr {max($wmax($row), [lindex $dev 1])}]
        }
    }
    set nlev($row) [expr {max(1, [tcl::mathfunc::max {*}[dict values $levels]])}]
}

# resistor band, then the jog lines, then the nmos rows between substrate rails
set band_top 20.0
set jog0 [expr {$band_top + 1.0}]
set jogs {a3.sp a2.sp cm.sa1 cm.sb1 cm.sb2 cm.sa2 a3.sn a2.sn}
set rail_y [list [expr {$jog0 + [llength $jogs] + 0.5}]]
set y [lindex $rail_y end]
foreach row {tail input steer casc} {
    set yc($row) [expr {$y + 0.75 + $wmax($row) / 2}]
    set top [expr {$yc($row) + $wmax($row) / 2 + 0.44 + 0.6 * ($nlev($row) - 1) + 0.16}]
    set y [expr {$top + 0.75}]
    set below($row) [lindex $rail_y end]
    lappend rail_y $y
}
set nwell_y0 [expr {$y + 1.5}]
set y $nwell_y0
foreach row {pcasc load} {
    set yc($row) [expr {$y + 0.6 + 0.6 * ($nlev($row) - 1) + 0.6 + $wmax($row) / 2}]
    set y [expr {$yc($row) + $wmax($row) / 2}]
}
set vdd_y [expr {$y + 0.75}]
set nwell_y1 [expr {$vdd_y + 0.6}]
foreach {row kind levels} $rows {
    dict for {net level} $levels {
        set sign [expr {$kind eq "n" ? 1 : -1}]
        set lvl($row,$net) [expr {$yc($row) + $sign * ($wmax($row) / 2 + 0.44 + 0.6 * ($level - 1))}]
    }
}

# groups side by side, each row's fingers 1 um apart
set chan_pitch 1.0
set x 14.0
foreach {group data} $groups {
    set gx($group) $x
    set nchan [expr {[llength [dict get $verticals $group]] / 2}]
    set width [expr {$nchan * $chan_pitch + 0.6}]
    foreach {row kind levels} $rows {
        set start($group,$row) [expr {$x + ($group eq "cm" && $row eq "tail" ? 8.0 : 0.0)}]
        set xr $start($group,$row)
        foreach dev [lindex [dict get $data $row] 1] {
            set xr [expr {$xr + [lindex $dev 2] + 0.58 + 1.0}]
        }
        set width [expr {max($width, $xr - $x)}]
    }
    set x [expr {$x + $width + 3.0}]
}
set x_right $x

# fingers: source on the left column, drain on the right
set n 0
foreach {group data} $groups {
    foreach {row kind levels} $rows {
        lassign [dict get $data $row] tracks devices
        set i 0
        foreach net $tracks {
            set trk($row,$group,$net) [expr {$yc($row) + ($i - ([llength $tracks] - 1) / 2.0) * 0.6}]
            incr i
        }
        set xr $start($group,$row)
        foreach dev $devices {
            lassign $dev type w l source drain gate
            set xc [expr {$xr + $l / 2 + 0.29}]
            set xr [expr {$xc + $l / 2 + 0.29 + 1.0}]
            set y0 $yc($row)
            set top [expr {$kind eq "n"}]
            # a gate contact on one end only moves the diffusion off the cell's origin
            set shift [expr {$top ? -0.155 : 0.18}]
            place m[incr n] $xc [expr {$y0 - $shift}] 0 sky130::$type w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]
            set side [expr {$top ? 1 : -1}]
            set edge [expr {$y0 + $side * $w / 2}]
            foreach net [list $source $drain] cx [list [expr {$xc - $l / 2 - 0.145}] [expr {$xc + $l / 2 + 0.145}]] {
                if {($net eq "VSS" && $kind eq "n") || ($net eq "VDD" && $kind eq "p")} {
                    # straight to the rail below (substrate) or above (well)
                    set ry [expr {$kind eq "n" ? $below($row) : $vdd_y}]
                    vwire m1 $cx [expr {$y0 - $side * $w / 2}] $ry .115
                } elseif {[info exists trk($row,$group,$net)]} {
                    via1 $cx $trk($row,$group,$net)
                    lappend tspan($row,$group,$net) $cx
                } else {
                    via1 $cx [expr {$y0 - 0.45}]
                    vwire m2 $cx [expr {$y0 - 0.45}] [expr {$y0 + 0.45}] .16
                    via2 $cx [expr {$y0 + 0.45}]
                    set direct($group,$net) [list $cx [expr {$y0 + 0.45}]]
                }
            }
            if {$gate eq "-"} {
                # dummy: gate, source and drain shorted on metal1 and held at VSS
                set cl [expr {$xc - $l / 2 - 0.145}]
                set cr [expr {$xc + $l / 2 + 0.145}]
                rect m1 [expr {$cl - .115}] [expr {$edge - .3}] [expr {$cr + .115}] [expr {$edge + .39}]
            } else {
                set ly $lvl($row,$gate)
                vwire m1 $xc [expr {$edge + $side * 0.2}] [expr {$ly + $side * 0.16}] [expr {max(0.16, $l / 2 - 0.02)}]
                via1 $xc $ly
                lappend gspan($row,$gate) $xc
            }
        }
    }
}

# vertical metal3: a channel per net at the left of its group (direct drains keep their own x)
set port_y [expr {[lindex $rail_y 0] - 0.9}]
set busp_y [expr {$vdd_y + 2.0}]
set busn_y [expr {$busp_y + 2.0}]
foreach {group nets} $verticals {
    set i 0
    foreach {net reach} $nets {
        set xv [expr {$gx($group) + 0.6 + $i * $chan_pitch}]
        incr i
        set ys {}
        foreach {kind what} [concat $reach {{} {}}] {
            switch -- $kind {
                t { set yv $trk($what,$group,$net); via2 $xv $yv; lappend tspan($what,$group,$net) $xv; lappend ys $yv }
                g { set yv $lvl($what,$net); via2 $xv $yv; lappend gspan($what,$net) $xv; lappend ys $yv }
                d { lassign $direct($group,$net) xv yv; lappend ys $yv }
                jog {
                    set yv [expr {$jog0 + [lsearch $jogs $net]}]
                    via3 $xv $yv
                    lappend jspan($net) $xv
                    lappend ys $yv
                }
                port { lappend ys $port_y; lappend pins($net) [list m3 $xv $port_y] }
                rail { via2 $xv $vdd_y; via1 $xv $vdd_y; lappend ys $vdd_y }
                busp { lappend ys $busp_y; lappend bspan(x3p) $xv }
                busn {
                    set yv [expr {$busp_y - 1.2}]
                    via3 $xv $yv
                    vwire m4 $xv $yv $busn_y .25
                    lappend ys $yv
                    lappend bspan(x3n) $xv
                }
            }
        }
        vwire m3 $xv [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
}

# metal2 tracks and gate levels
foreach key [array names tspan] {
    lassign [split $key ,] row group net
    hwire m2 $trk($key) [expr {[tcl::mathfunc::min {*}$tspan($key)] - .16}] [expr {[tcl::mathfunc::max {*}$tspan($key)] + .16}]
}
foreach key [array names gspan] {
    lassign [split $key ,] row net
    set x1 [tcl::mathfunc::min {*}$gspan($key)]
    if {$net in $bias} {
        set x1 1.0
        lappend pins($net) [list m2 1.2 $lvl($key)]
    }
    hwire m2 $lvl($key) [expr {$x1 - .16}] [expr {[tcl::mathfunc::max {*}$gspan($key)] + .16}]
}

# substrate rails joined by a spine at the left, the VDD rail on top of the nwell
foreach y $rail_y { rail p $y 0.4 $x_right }
rect m1 0.4 [lindex $rail_y 0] 1.0 [lindex $rail_y end]
lappend pins(VSS) [list m1 0.7 [lindex $rail_y 0]]
rect nwell 0.0 $nwell_y0 [expr {$x_right + 0.4}] $nwell_y1
rail n $vdd_y 0.4 $x_right
lappend pins(VDD) [list m1 0.7 $vdd_y]

# resistors across the band: name, W, L, left contact x, centre y, left net, right net, riser offsets
set band {
    a3.Rs 3.0  2.0 a3.sp a3.sn -0.6 0.6
    a2.Rs 5.5  6.0 a2.sp a2.sn -0.6 0.6
    cm.RA 8.0  9.5 cm.sa1 cm.ma -0.6 0.6
    cm.RB 11.0 12.5 cm.sb1 cm.mb -0.6 0.6
    cm.RB 11.0 15.5 cm.sb2 cm.mb 1.2 0.6
    cm.RA 8.0 18.5 cm.sa2 cm.ma 1.2 0.6
}
set x_band 0
foreach {res xl yr left right off_l off_r} $band {
    set i [lsearch $resistors $res]
    lassign [lrange $resistors [expr {$i + 1}] [expr {$i + 2}]] w l
    if {$res in {cm.RA cm.RB}} { set l [expr {$l / 2}] }
    place r[incr n] [expr {$xl + $l / 2 + 1.0}] $yr 90 sky130::sky130_fd_pr__res_high_po_0p35 \
        w $w l $l wmax $w nx 1 guard 1
    set xr [expr {$xl + $l + 2.0}]
    set x_band [expr {max($x_band, $xr + 2.0)}]
    foreach net [list $left $right] xp [list $xl $xr] off [list $off_l $off_r] {
        set xs [expr {$xp + $off}]
        via1 $xp $yr
        hwire m2 $yr $xp $xs .16
        via2 $xs $yr
        lappend riser($net) [list $xs $yr]
    }
}
foreach net [array names riser] {
    if {[llength $riser($net)] == 2} {
        # the two halves of RA or RB meet at their right ends
        lassign $riser($net) a b
        vwire m3 [lindex $a 0] [lindex $a 1] [lindex $b 1]
        continue
    }
    lassign [lindex $riser($net) 0] xs yr
    set yj [expr {$jog0 + [lsearch $jogs $net]}]
    vwire m3 $xs $yr $yj
    via3 $xs $yj
    lappend jspan($net) $xs
}
foreach net $jogs {
    hwire m4 [expr {$jog0 + [lsearch $jogs $net]}] [tcl::mathfunc::min {*}$jspan($net)] [tcl::mathfunc::max {*}$jspan($net)] .25
}

# Cd: the floating halves anti-parallel in the middle, the grounded halves at the ends.
# The top plate is contacted on a 10 % strip at its left edge (ccov +10). Magic counts metal4 over the
# bottom plate as wiring although the top plate shields it, and a fully covered plate added 5 % to Cd.
set cap_y0 [expr {$busn_y + 3.0}]
set xc 1.5
foreach {top bottom side} [list x3p VSS $mimg_side x3p x3n $mim_side x3n x3p $mim_side x3n VSS $mimg_side] {
    set h [expr {$side / 2}]
    set xc [expr {$xc + $h + 0.93}]
    set ycap [expr {$cap_y0 + $h + 0.2}]
    place c[incr n] $xc $ycap 0 sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side wmax $side lmax $side ccov +10
    set left [expr {$xc - $h}]
    set low [expr {$ycap - $h + 1.0}]
    if {$top eq "x3p"} {
        rect m4 [expr {$left + 1}] [expr {$cap_y0 - 1.85}] [expr {$left + 3}] $low
        via3 [expr {$left + 2}] [expr {$cap_y0 - 1.6}]
        vwire m3 [expr {$left + 2}] [expr {$cap_y0 - 1.6}] [expr {$busp_y - 0.5}] 1.0
        lappend bspan(x3p) [expr {$left + 2}]
    } else {
        rect m4 [expr {$left + 1}] [expr {$busn_y - 0.5}] [expr {$left + 3}] $low
        lappend bspan(x3n) [expr {$left + 2}]
    }
    switch -- $bottom {
        x3n {
            rect m4 [expr {$xc + $h + 0.43}] [expr {$busn_y - 0.5}] [expr {$xc + $h + 0.91}] [expr {$ycap - $h}]
            lappend bspan(x3n) [expr {$xc + $h + 0.67}]
        }
        x3p {
            rect m3 [expr {$xc + $h - 3}] [expr {$busp_y - 0.5}] [expr {$xc + $h - 1}] [expr {$cap_y0 + 0.5}]
            lappend bspan(x3p) [expr {$xc + $h - 2}]
        }
        VSS {
            set xv [expr {$bottom eq "VSS" && $top eq "x3p" ? $xc - $h - 0.43 : $xc + $h + 0.43}]
            rect m3 [expr {$xv - 0.5}] [lindex $rail_y end] [expr {$xv + 0.5}] [expr {$cap_y0 + 0.5}]
            via2 $xv [lindex $rail_y end]
            via1 $xv [lindex $rail_y end]
            set x_vss [expr {max($x_right, $xv + 1.0)}]
        }
    }
    set xc [expr {$xc + $h + 0.93 + 2.0}]
}
if {$x_vss > $x_right} { rail p [lindex $rail_y end] [expr {$x_right - 1.0}] $x_vss }
hwire m3 $busp_y [expr {[tcl::mathfunc::min {*}$bspan(x3p)] - 0.5}] [expr {[tcl::mathfunc::max {*}$bspan(x3p)] + 0.5}] 0.5
hwire m4 $busn_y [expr {[tcl::mathfunc::min {*}$bspan(x3n)] - 0.5}] [expr {[tcl::mathfunc::max {*}$bspan(x3n)] + 0.5}] 0.5
lappend pins(x3p) [list m3 [tcl::mathfunc::min {*}$bspan(x3p)] $busp_y]
lappend pins(x3n) [list m4 [tcl::mathfunc::min {*}$bspan(x3n)] $busn_y]

# pins in the schematic's order
set index 0
foreach name {VDD VSS vcm vbn vcn vcc vtune vcp fb lg x3p x3n x2p x2n x4p x4n} {
    lassign [lindex $pins($name) 0] layer px py
    rect $layer [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
    label $name c $layer
    port make [incr index]
}

select top cell
drc check
drc catchup
puts "integ3 magic drc: [drc listall count total] errors"
writeall force
gds write integ3.gds
puts "integ3 written to [pwd]/integ3.gds"
quit -noprompt
