# integ3: node x3 of the ladder, drawn from the kit's Magic device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/integ3.tcl

# device sizes as in the schematics: model, total W, L (um) and fingers of one device
set sizes {
    a2.ML  pfet_01v8_lvt 14.94726 1.5     6
    a2.MC  pfet_01v8_lvt 29.89452 1.5     6
    a2.M5  nfet_01v8_lvt 14.94726 0.75    1
    a2.M3  nfet_01v8_lvt 44.84178 1.5     4
    a2.M4  nfet_01v8_lvt 44.84178 1.5     4
    a2.M1  nfet_01v8_lvt 5.978904 0.5     2
    a2.MT  nfet_01v8     12       2.00706 3
    a2.MB  nfet_01v8     12       2.00706 3
    a3.ML  pfet_01v8_lvt 17.58027 1.5     7
    a3.MC  pfet_01v8_lvt 35.16054 1.5     7
    a3.M5  nfet_01v8_lvt 17.58027 0.75    2
    a3.M3  nfet_01v8_lvt 52.74081 1.5     5
    a3.M4  nfet_01v8_lvt 52.74081 1.5     5
    a3.M1  nfet_01v8_lvt 7.032108 0.5     2
    a3.MT  nfet_01v8     16       2.27528 4
    a3.MB  nfet_01v8     16       2.27528 4
    cm.MQ  pfet_01v8_lvt 14.8     1.5     8
    cm.MK  nfet_01v8_lvt 20       0.75    2
    cm.MA  nfet_01v8_lvt 8        1       1
    cm.MTA nfet_01v8     8        2       2
    cm.MTL nfet_01v8     8        2       2
    cm.MS  nfet_01v8_lvt 30       0.75    2
}
# res_high_po: W, L (um), the nets at its ends, and the halves in series it is drawn as
set resistors {
    a3.Rs 2 75.0842 sp  sn  1
    a2.Rs 2 88.3105 sp  sn  1
    cm.RA 1 220     sa1 sa2 2
    cm.RB 1 220     sb1 sb2 2
}
# cap_mim_m3_1 side (um): the floating Cd halves and x3's grounded halves
set mim_side 39.14
set mimg_side 17.88
# cap_mim_m3_1 lead capacitor across each cell's Rs, in two crossed halves: side (um) of a half, and the
# first half's top and bottom plate nets, which the second half swaps
set leads {
    a2.Cl 9.83240 sn sp
    a3.Cl 10.67598 sn sp
}

# Each cell's devices by row, from its schematic. A group lists its sides, which are matched to each
# other; a side is one device, or a series stack from the rail, as size, drain, gate, source. Groups
# that share a row are nested about the row's middle, the first outermost.
set cells {
    gm_cell {
        load  {{ML lp vlg VDD} {ML ln vlg VDD}}
        pcasc {{MC outp vcp lp} {MC outn vcp ln}}
        casc  {{M5 outp vcc cp} {M5 outn vcc cn}}
        steer {{M4 VDD vtune dp} {M4 VDD vtune dn}}
        steer {{M3 cp vcn dp} {M3 cn vcn dn}}
        input {{M1 dn inp sp} {M1 dp inn sn}}
        tail  {{MB tp vbn VSS MT sp vbn tp} {MB tn vbn VSS MT sn vbn tn}}
    }
    cmfb_dda {
        load  {{MQ vlg vlg VDD}}
        casc  {{MK vlg vcc qs}}
        steer {{MS qs vcn q0} {MS VDD vtune q0}}
        input {{MA q0 vcm sa2} {MA q0 vcm sb2}}
        input {{MA VDD inp sa1} {MA VDD inn sb1}}
        tail  {{MTL ta2 vbn VSS MTA sa2 vbn ta2} {MTL tb2 vbn VSS MTA sb2 vbn tb2}}
        tail  {{MTL ta1 vbn VSS MTA sa1 vbn ta1} {MTL tb1 vbn VSS MTA sb1 vbn tb1}}
    }
}
# the instances of spice/integ3.spice with the nets on their ports; other nets are global or their own
set instances {
    a2 gm_cell  {inp x2n inn x2p outp x3p outn x3n vlg lg}
    a3 gm_cell  {inp x4p inn x4n outp x3p outn x3n vlg lg}
    cm cmfb_dda {inp x3p inn x3n vlg fb}
}
set globals {VDD VSS vcm vbn vcn vcc vtune vcp}
set ports {VDD VSS vcm vbn vcn vcc vtune vcp fb lg x3p x3n x2p x2n x4p x4n}
# gate levels that run out to pins at the left edge
set bias {vbn vcn vtune vcc vcp lg}
# rows from the bottom
set rows {tail input steer casc pcasc load}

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
proc lmin {values} { tcl::mathfunc::min {*}$values }
proc lmax {values} { tcl::mathfunc::max {*}$values }
proc lseq {n} { set s {}; for {set i 0} {$i < $n} {incr i} { lappend s $i }; return $s }

# one generator cell per size, placed with its origin at x y; returns the placed cell's box (um)
proc place {name x y orient args} {
    set key [join $args]
    if {![info exists ::made($key)]} { set ::made($key) [magic::gencell_makecell {*}$args] }
    box values [expr {round($x * 200)}] [expr {round($y * 200)}] [expr {round($x * 200)}] [expr {round($y * 200)}]
    getcell $::made($key) $orient child 0 0
    identify $name
    return [lmap v [box values] {expr {$v / 200.0}}]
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

# a net of an instance: its port's net, a global net, or its own
proc net {inst name} {
    if {[dict exists $::portmap($inst) $name]} { return [dict get $::portmap($inst) $name] }
    if {$name in $::globals} { return $name }
    return $inst.$name
}
proc size {key} {
    set i [lsearch -exact $::sizes $key]
    if {$i < 0} { error "no size for $key" }
    return [lrange $::sizes [expr {$i + 1}] [expr {$i + 4}]]
}

# Finger order of a group of k sides with m fingers each, as a left part, a core and a right part of
# side indices (-1 a dummy). An even count is a palindrome, so every side's centroid is the middle.
# Two sides of an odd count cannot balance in 2m places, so their core B A A - B B A puts a dummy in
# the middle and the rest is a palindrome about it.
proc pattern {k m} {
    if {$m % 2 == 0} {
        set half {}
        for {set i 0} {$i < $m * $k / 2} {incr i} { lappend half [expr {$i % $k}] }
        return [list $half {} [lreverse $half]]
    }
    if {$k == 1} {
        set half [lrepeat [expr {$m / 2}] 0]
        return [list $half {0} $half]
    }
    if {$k != 2} { error "no common centroid for $k sides of $m fingers" }
    set half {}
    for {set i 0} {$i < $m - 3} {incr i} { lappend half [expr {$i % 2}] }
    return [list $half {1 0 0 -1 1 1 0} [lreverse $half]]
}

# The fingers of one instance in one row, as {model w l source drain gate}, gate "-" for a dummy.
# A matched device of one finger is drawn as two halves, because one finger a side has no common centroid.
proc row_fingers {inst row} {
    set left {}
    set right {}
    set core {}
    foreach {r group} [dict get $::cells $::cellof($inst)] {
        if {$r ne $row} continue
        set k [llength $group]
        set units {}
        set m {}
        foreach side $group {
            set unit {}
            foreach {key drain gate source} $side {
                lassign [size $inst.$key] model w l nf
                if {$m eq ""} { set m $nf } elseif {$m != $nf} { error "$inst.$key: one finger count a group" }
                set parts [expr {$k > 1 && $nf == 1 ? 2 : $nf}]
                set fw [expr {round(double($w) / $parts * 100) / 100.0}]
                lappend unit [list $model $fw [expr {double($l)}] [net $inst $source] [net $inst $drain] [net $inst $gate]]
            }
            lappend units $unit
        }
        if {$k > 1 && $m == 1} { set m 2 }
        if {$k == 2 && $::turned($inst)} { set units [lreverse $units] }
        lassign [pattern $k $m] l c r
        if {[llength $c]} {
            if {![llength $core]} {
                set core_units $units
            } elseif {$k == 2 && [llength $core_units] == 2} {
                # a second odd pair: both pairs' cores merge into one about a single dummy, in which each
                # of the four sides' three places add up to zero
                set core_units [concat $core_units $units]
                set c {1 2 0 3 0 3 -1 1 2 2 3 1 0}
            } else {
                error "$inst $row: no common centroid for these odd groups"
            }
            set core [lmap s $c {expr {$s < 0 ? [list dummy [lindex $core_units 0]] : [list live [lindex $core_units $s]]}}]
        }
        lappend left [lmap s $l {list live [lindex $units $s]}]
        set right [concat [list [lmap s $r {list live [lindex $units $s]}]] $right]
    }
    set fingers {}
    foreach unit [concat {*}$left $core {*}$right] {
        lassign $unit what devices
        foreach dev $devices { lappend fingers [expr {$what eq "dummy" ? [lreplace $dev 5 5 -] : $dev}] }
    }
    if {[llength $fingers] == 0} { return {} }
    # end dummies, each the size of the finger beside it
    return [concat [list [lreplace [lindex $fingers 0] 5 5 -]] $fingers [list [lreplace [lindex $fingers end] 5 5 -]]]
}

# the net on the other side of each net, from the groups of two sides
proc mirrors {inst} {
    set pairs {}
    foreach {row group} [dict get $::cells $::cellof($inst)] {
        if {[llength $group] != 2} continue
        foreach {ka da ga sa} [lindex $group 0] {kb db gb sb} [lindex $group 1] {
            foreach a [list $da $ga $sa] b [list $db $gb $sb] {
                if {$a eq $b || $a in $::globals || $b in $::globals} continue
                foreach {x y} [list [net $inst $a] [net $inst $b] [net $inst $b] [net $inst $a]] {
                    if {[dict exists $pairs $x] && [dict get $pairs $x] ne $y} { error "$inst: $x mirrors two nets" }
                    dict set pairs $x $y
                }
            }
        }
    }
    return $pairs
}

# nets split into those of the first side, those of neither, and their mirrors in reverse order
proc arrange {inst nets} {
    set left {}
    set middle {}
    foreach n $nets {
        if {![dict exists $::mirror($inst) $n]} { lappend middle $n; continue }
        if {$n in $left || [dict get $::mirror($inst) $n] in $left} continue
        lappend left $n
    }
    return [list $left $middle [lreverse [lmap n $left {dict get $::mirror($inst) $n}]]]
}

# first x at or beyond x0, stepping by step, at least gap from every x in taken
proc free_x {x0 step gap taken} {
    set x $x0
    while {[llength [lmap t $taken {expr {abs($t - $x) < $gap ? 1 : [continue]}}]]} { set x [expr {$x + $step}] }
    return $x
}

# Every other instance of a cell is drawn with its sides exchanged, so that the first side's place
# at the rail side of the tracks and at the ends of each row falls to each side equally often.
foreach {inst cell map} $instances {
    set cellof($inst) $cell
    set portmap($inst) $map
    set turned($inst) [expr {[incr count($cell)] % 2 == 0}]
}
foreach {inst cell map} $instances {
    set mirror($inst) [mirrors $inst]
    foreach row $rows { set fingers($row,$inst) [row_fingers $inst $row] }
}

# per row: kind, widest finger, tracks and gate levels
foreach row $rows {
    set kind($row) ""
    set wmax($row) 0
    foreach {inst cell map} $instances {
        foreach f $fingers($row,$inst) {
            set k [string index [lindex $f 0] 0]
            if {$kind($row) eq ""} { set kind($row) $k } elseif {$kind($row) ne $k} { error "$row holds n and p devices" }
            set wmax($row) [expr {max($wmax($row), [lindex $f 1])}]
        }
    }
    set rail($row) [expr {$kind($row) eq "n" ? "VSS" : "VDD"}]
    set side($row) [expr {$kind($row) eq "n" ? 1 : -1}]
    set nbias 0
    foreach b $bias {
        foreach {inst cell map} $instances {
            if {[lsearch -index 5 $fingers($row,$inst) $b] >= 0 && ![info exists level($row,$b)]} {
                set level($row,$b) [incr nbias]
            }
        }
    }
    set nlev($row) [expr {max(1, $nbias)}]
    set need($row) 0
    foreach {inst cell map} $instances {
        set nets {}
        set gnets {}
        set wmin 1e9
        foreach f $fingers($row,$inst) {
            lassign $f model w l source drain gate
            if {$gate eq "-"} continue
            set wmin [expr {min($wmin, $w)}]
            foreach n [list $drain $source] {
                if {$n ne $rail($row) && $n ni $nets} { lappend nets $n }
            }
            if {$gate ni $bias && $gate ni $gnets} { lappend gnets $gate }
        }
        # tracks from the rail side, each side's nets mirrored about the shared ones; a bus net's gate
        # level lies between guard lines on the row's rail, so that both sides have the same neighbours
        set tracks($row,$inst) [concat {*}[arrange $inst $nets]]
        lassign [arrange $inst $gnets] gl gm gr
        if {[llength [lmap n $gnets {expr {$n in {x3p x3n} ? 1 : [continue]}}]]} {
            set glist [concat $gm =lo.$inst $gl =mid.$inst $gr =hi.$inst]
        } else {
            set glist [concat $gm $gl $gr]
        }
        set i $nbias
        foreach g $glist {
            if {[info exists level($row,$g)]} { error "$row: gate net $g in two instances" }
            set level($row,$g) [incr i]
        }
        set nlev($row) [expr {max($nlev($row), $i)}]
        # tracks across the narrowest diffusion if they fit, else from its gate side on past its rail side
        set n [llength $tracks($row,$inst)]
        if {$n == 0} continue
        if {($n - 1) * 0.6 + 0.52 <= $wmin} {
            set toff($row,$inst) [lmap i [lseq $n] {expr {($i - ($n - 1) / 2.0) * 0.6}}]
        } else {
            set toff($row,$inst) [lmap i [lseq $n] {expr {$wmin / 2 - 0.26 - ($n - 1 - $i) * 0.6}}]
        }
        set need($row) [expr {max($need($row), -[lindex $toff($row,$inst) 0] + 0.16 + 0.45)}]
    }
}

# resistor band: each resistor or half on a line of its own, the halves of one nested about the rest
set band {}
set seconds {}
set stagger 0
foreach {res w l a b halves} $resistors {
    set inst [lindex [split $res .] 0]
    set xl [expr {3.0 + 3.0 * $stagger}]
    incr stagger
    if {$halves == 1} {
        lappend band [list $res $w $l $xl [net $inst $a] [net $inst $b] -0.6]
    } else {
        set mid $res.mid
        lappend band [list $res $w [expr {double($l) / $halves}] $xl [net $inst $a] $mid -0.6]
        set seconds [concat [list [list $res $w [expr {double($l) / $halves}] $xl [net $inst $b] $mid 1.2]] $seconds]
    }
}
set band [concat $band $seconds]
set jogs {}
foreach entry $band { lappend jogs [lindex $entry 4] }
foreach entry $band { if {![string match *.mid [lindex $entry 5]]} { lappend jogs [lindex $entry 5] } }
set yr 0
set wprev 0
foreach entry $band {
    set w [lindex $entry 1]
    set yr [expr {$yr == 0 ? $w / 2.0 + 1.0 : $yr + $wprev / 2.0 + $w / 2.0 + 2.0}]
    lappend band_y $yr
    set wprev $w
}
set band_top [expr {$yr + $wprev / 2.0 + 1.0}]

# jog lines, then the nmos rows between substrate rails, then the pmos rows under their well rails
set jog0 [expr {$band_top + 1.0}]
set rail_y [list [expr {$jog0 + [llength $jogs] + 0.5}]]
set y [lindex $rail_y end]
foreach row $rows {
    if {$kind($row) ne "n"} continue
    set railof($row) $y
    set yc($row) [expr {$y + max(0.75 + $wmax($row) / 2, 0.25 + $need($row))}]
    set top [expr {$yc($row) + $wmax($row) / 2 + 0.44 + 0.6 * ($nlev($row) - 1) + 0.16}]
    set y [expr {$top + 0.75}]
    lappend rail_y $y
}
set nwell_y0 [expr {$y + 1.5}]
set y [expr {$nwell_y0 + 0.05}]
set vdd_rails {}
foreach row $rows {
    if {$kind($row) ne "p"} continue
    set yc($row) [expr {$y + 0.71 + 0.6 * ($nlev($row) - 1) + 0.44 + $wmax($row) / 2}]
    set y [expr {$yc($row) + max(0.75 + $wmax($row) / 2, 0.25 + $need($row))}]
    set railof($row) $y
    lappend vdd_rails $y
    set y [expr {$y + 0.25}]
}
set vdd_y [lindex $vdd_rails end]
set nwell_y1 [expr {$vdd_y + 0.6}]
foreach row $rows {
    foreach {net lv} [array get level $row,*] {
        set lvly($net) [expr {$yc($row) + $side($row) * ($wmax($row) / 2 + 0.44 + 0.6 * ($lv - 1))}]
    }
    foreach {inst cell map} $instances {
        if {![info exists toff($row,$inst)]} continue
        foreach n $tracks($row,$inst) off $toff($row,$inst) {
            set trk($row,$inst,$n) [expr {$yc($row) + $side($row) * $off}]
        }
    }
}
set port_y [expr {[lindex $rail_y 0] - 0.9}]

# the x3p and x3n buses on metal4 between VSS shields, then the capacitor row
set shield_y [expr {$vdd_y + 1.6}]
set bus_y(x3p) [expr {$shield_y + 2.5}]
set bus_y(x3n) [expr {$shield_y + 7.5}]
set shields [list $shield_y [expr {$shield_y + 5.0}] [expr {$shield_y + 10.0}]]
set cap_y0 [expr {[lindex $shields end] + 3.0}]

# vertical metal3 channels of each instance: the first side's nets in a bank at its left and their
# mirrors at its right, the buses outermost, so that each side's wiring is the other's mirror image
set pitch 0.8
set x 14.0
foreach {inst cell map} $instances {
    set reach {}
    foreach row [lreverse $rows] {
        if {[info exists tracks($row,$inst)]} {
            foreach n $tracks($row,$inst) { dict lappend reach $n t $row }
        }
        set seen {}
        foreach f $fingers($row,$inst) {
            set g [lindex $f 5]
            if {$g eq "-" || $g in $bias || $g in $seen} continue
            lappend seen $g
            dict lappend reach $g g $row
        }
    }
    set channels {}
    dict for {n what} $reach {
        set ext {}
        if {$n in {x3p x3n}} { lappend ext bus {} } elseif {$n eq "VDD"} { lappend ext rail {} } elseif {$n in $ports} { lappend ext port {} }
        if {$n in $jogs} { lappend ext jog {} }
        if {[llength $what] / 2 + [llength $ext] / 2 >= 2} { dict set channels $n [concat $what $ext] }
    }
    lassign [arrange $inst [dict keys $channels]] left middle right
    set left [concat [lmap n $left {expr {$n in {x3p x3n} ? $n : [continue]}}] [lmap n $left {expr {$n in {x3p x3n} ? [continue] : $n}}]]
    set lbank [concat $left $middle]
    set rbank [concat [lmap n $left {dict get $mirror($inst) $n}] $middle]
    set width 0
    foreach row $rows {
        set segw($row,$inst) 0
        foreach f $fingers($row,$inst) { set segw($row,$inst) [expr {$segw($row,$inst) + [lindex $f 2] + 0.58 + 1.0}] }
        set width [expr {max($width, $segw($row,$inst))}]
    }
    set nb [llength $lbank]
    set gx($inst) $x
    set fx0($inst) [expr {$x + 1.0 + ($nb - 1) * $pitch}]
    set fw($inst) $width
    set xend [expr {$fx0($inst) + $width + ($nb - 1) * $pitch}]
    set i 0
    foreach n $lbank { lappend chan($inst) $n [expr {$x + 0.6 + $i * $pitch}] [dict get $channels $n]; incr i }
    set i 0
    foreach n $rbank { lappend chan($inst) $n [expr {$xend - 0.6 - $i * $pitch}] [dict get $channels $n]; incr i }
    set x [expr {$xend + 3.0}]
}
set x_groups [expr {$x - 3.0}]

# fingers, each row centred on its instance and its right half the mirror image of its left
set n 0
set low_x {}
foreach row $rows {
    set s $side($row)
    set top [expr {$kind($row) eq "n"}]
    set y0 $yc($row)
    foreach {inst cell map} $instances {
        set xr [expr {$fx0($inst) + ($fw($inst) - $segw($row,$inst)) / 2}]
        set last [expr {[llength $fingers($row,$inst)] - 1}]
        set fi -1
        foreach f $fingers($row,$inst) {
            lassign $f model w l source drain gate
            set end [expr {[incr fi] == 0 ? "left" : ($fi == $last ? "right" : "")}]
            set xc [expr {$xr + $l / 2 + 0.29}]
            set xr [expr {$xc + $l / 2 + 0.29 + 1.0}]
            # a gate contact on one end only moves the diffusion off the cell's origin
            set shift [expr {$top ? -0.155 : 0.18}]
            place m[incr n] $xc [expr {$y0 - $shift}] 0 sky130::sky130_fd_pr__$model w $w l $l nf 1 guard 0 \
                topc $top botc [expr {!$top}]
            set edge [expr {$y0 + $s * $w / 2}]
            set base [expr {$y0 - $s * $w / 2}]
            set cl [expr {$xc - $l / 2 - 0.145}]
            set cr [expr {$xc + $l / 2 + 0.145}]
            # mirror image about the row's middle
            if {$fi > $last / 2} { lassign [list $source $drain] drain source }
            foreach t [list $source $drain] cx [list $cl $cr] {
                if {$gate eq "-" || $t eq $rail($row)} {
                    vwire m1 $cx $base $railof($row) .115
                    continue
                }
                set ty $trk($row,$inst,$t)
                if {$s * ($ty - $base) < 0.45} {
                    # a track beyond the rail side of this diffusion: the contact runs out to it
                    vwire m1 $cx [expr {$base + $s * 0.45}] $ty .115
                }
                via1 $cx $ty
                lappend tspan($row,$inst,$t) $cx
            }
            if {$gate eq "-"} {
                # dummy: gate, source and drain shorted on metal1 and held at the row's rail
                set ya [expr {$edge - $s * 0.3}]
                set yb [expr {$edge + $s * 0.39}]
                rect m1 [expr {$cl - .115}] [expr {min($ya, $yb)}] [expr {$cr + .115}] [expr {max($ya, $yb)}]
                if {[info exists lvly($row,=hi.$inst)] && $end ne ""} {
                    vwire m1 $xc [expr {$edge + $s * 0.2}] [expr {$lvly($row,=hi.$inst) + $s * 0.16}] [expr {max(0.16, $l / 2 - 0.02)}]
                    foreach g [list =lo.$inst =mid.$inst =hi.$inst] { via1 $xc $lvly($row,$g); lappend gspan($row,$g) $xc }
                }
            } else {
                set ly $lvly($row,$gate)
                vwire m1 $xc [expr {$edge + $s * 0.2}] [expr {$ly + $s * 0.16}] [expr {max(0.16, $l / 2 - 0.02)}]
                via1 $xc $ly
                lappend gspan($row,$gate) $xc
            }
        }
    }
}

# channels: t a row's track, g a gate level, port a pin below the rows, jog the resistor's metal4
# line, rail the VDD rail, bus the x3p or x3n bus
foreach {inst cell map} $instances {
    foreach {net xv what} $chan($inst) {
        set ys {}
        foreach {how arg} $what {
            switch -- $how {
                t { set yv $trk($arg,$inst,$net); via2 $xv $yv; lappend tspan($arg,$inst,$net) $xv; lappend ys $yv }
                g { set yv $lvly($arg,$net); via2 $xv $yv; lappend gspan($arg,$net) $xv; lappend ys $yv }
                port { lappend ys $port_y; lappend pins($net) [list m3 $xv $port_y]; lappend low_x $xv }
                jog {
                    set yv [expr {$jog0 + [lsearch $jogs $net]}]
                    via3 $xv $yv
                    lappend jspan($net) $xv
                    lappend ys $yv
                    lappend low_x $xv
                }
                rail { via2 $xv $vdd_y; via1 $xv $vdd_y; lappend ys $vdd_y }
                bus { set yv $bus_y($net); via3 $xv $yv; lappend drops($net) $xv; lappend ys $yv }
            }
        }
        vwire m3 $xv [lmin $ys] [lmax $ys]
    }
}

# Lead capacitor halves over their own cell's tail and input rows, either side of its middle, where no
# metal3 or metal4 runs. The second half is the mirror image of the first with its plates' nets swapped,
# so that sp and sn each carry one top and one bottom plate with the same surroundings. The generator
# contacts the top plate on a metal4 strip at one edge and the bottom plate at the other. The top plates
# face outwards, the first towards its net's own bank, and each plate gets a tab out past its half to
# its net's tail track.
set y_lead [expr {($railof(tail) + $railof(steer)) / 2}]
# between the halves' bottom plates, room for both inner vias 1.2 um apart
set lead_gap 4.4
set n_lead 0
foreach {key a top bottom} $leads {
    set inst [lindex [split $key .] 0]
    set xm [expr {$fx0($inst) + $fw($inst) / 2}]
    set h [expr {$a / 2.0}]
    set tnet [net $inst $top]
    set bnet [net $inst $bottom]
    set i [lsearch -exact $chan($inst) $tnet]
    if {$i < 0} { error "$key: no channel for $tnet" }
    set d [expr {[lindex $chan($inst) [expr {$i + 1}]] > $xm ? 1 : -1}]
    foreach t [list $tnet $bnet] b [list $bnet $tnet] dir [list $d [expr {-$d}]] {
        set xc [expr {$xm + $dir * ($lead_gap / 2 + $h + 0.93)}]
        place l[incr n_lead] $xc $y_lead [expr {$dir > 0 ? "h" : 0}] sky130::sky130_fd_pr__cap_mim_m3_1 \
            w $a l $a wmax $a lmax $a ccov +10
        # the vias sit 1.6 um past the bottom plate, clear of other metal3's spacing to a MIM
        foreach net [list $t $b] out [list $dir [expr {-$dir}]] inner [list $h [expr {$h + 0.5}]] {
            set xp [expr {$xc + $out * ($h + 0.93 + 1.6)}]
            set yp $trk(tail,$inst,$net)
            hwire m4 $yp [expr {$xc + $out * $inner}] $xp 0.25
            via3 $xp $yp
            via2 $xp $yp
            lappend tspan(tail,$inst,$net) $xp
        }
    }
}

# metal2 tracks and gate levels
foreach key [array names tspan] {
    hwire m2 $trk($key) [expr {[lmin $tspan($key)] - .16}] [expr {[lmax $tspan($key)] + .16}]
}
foreach key [array names gspan] {
    lassign [split $key ,] row net
    set x1 [lmin $gspan($key)]
    set x2 [lmax $gspan($key)]
    if {$net in $bias} {
        # across the whole width, so that every channel crosses the same bias lines
        set x1 1.0
        set x2 $x_groups
        lappend pins($net) [list m2 1.2 $lvly($key)]
    }
    hwire m2 $lvly($key) [expr {$x1 - .16}] [expr {$x2 + .16}]
}
# a bias net with gates in several rows: its levels joined at the left edge
foreach net $bias {
    set ys [lmap key [array names lvly *,$net] {set lvly($key)}]
    if {[llength $ys] < 2} continue
    set xj [expr {2.0 + 0.8 * [lsearch $bias $net]}]
    foreach y $ys { via2 $xj $y }
    vwire m3 $xj [lmin $ys] [lmax $ys]
}

# capacitor row: the grounded halves outside, the floating halves anti-parallel inside, the right pair
# mirrored so that each side's plates and drops are the other's mirror image. The top plate is contacted
# on a 10 % strip at its outer edge (ccov +10). Magic counts metal4 over the bottom plate as wiring
# although the top plate shields it, and a fully covered plate added 5 % to Cd.
set caps [list x3p VSS $mimg_side 0 x3p x3n $mim_side 0 x3n x3p $mim_side h x3n VSS $mimg_side h]
set wcaps -2.0
foreach {top bottom a orient} $caps { set wcaps [expr {$wcaps + $a + 1.86 + 2.0}] }
set x_mid [expr {(14.0 + $x_groups) / 2}]
set x_sl [expr {min(12.5, $x_mid - $wcaps / 2 - 1.5)}]
set x_sr [expr {max($x_groups, $x_mid + $wcaps / 2) + 1.5}]
set x_rails [expr {$x_sr + 0.6}]

# drops from the top plates (t) and bottom plates (b), nudged inwards in mirrored pairs until the x3p
# drops, which pass between the buses, clear every x3n drop from the rows
set xc [expr {$x_mid - $wcaps / 2}]
set i 0
foreach {top bottom a orient} $caps {
    set h [expr {$a / 2.0}]
    set xc [expr {$xc + $h + 0.93}]
    set dir [expr {$orient eq "h" ? -1 : 1}]
    set cap($i) [list $xc $h $dir $top $bottom]
    set xc [expr {$xc + $h + 0.93 + 2.0}]
    incr i
}
proc drop_x {i what d} {
    lassign $::cap($i) xc h dir
    set base [expr {$what eq "t" ? $xc - $dir * ($h - 2) : $xc + $dir * ($h - 2)}]
    return [expr {$base + ($what eq "t" ? $dir : -$dir) * $d}]
}
foreach {i j what} {0 3 t 1 2 t 2 1 b 3 0 b} {
    lassign $cap($i) xc h dir top bottom
    set net [expr {$what eq "t" ? $top : $bottom}]
    set d 0
    if {$net eq "x3p"} {
        while {[llength [lmap t $drops(x3n) {expr {abs($t - [drop_x $i $what $d]) < 1.5 ? 1 : [continue]}}]]} {
            set d [expr {$d + 0.5}]
        }
    }
    set nudge($i,$what) $d
    set nudge($j,$what) $d
}
set n_cap 0
for {set i 0} {$i < 4} {incr i} {
    lassign $cap($i) xc h dir top bottom
    set a [expr {2 * $h}]
    set ycap [expr {$cap_y0 + $h + 0.2}]
    place c[incr n_cap] $xc $ycap [expr {$dir < 0 ? "h" : 0}] sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $a l $a wmax $a lmax $a ccov +10
    set xs [drop_x $i t 0]
    set xt [drop_x $i t $nudge($i,t)]
    rect m4 [expr {$xs - 1}] [expr {$cap_y0 - 0.9}] [expr {$xs + 1}] [expr {$ycap - $h + 1.0}]
    rect m4 [expr {min($xs, $xt) - 1}] [expr {$cap_y0 - 1.85}] [expr {max($xs, $xt) + 1}] [expr {$cap_y0 - 0.9}]
    via3 $xt [expr {$cap_y0 - 1.6}]
    vwire m3 $xt [expr {$cap_y0 - 1.6}] $bus_y($top) 0.5
    via3 $xt $bus_y($top)
    lappend drops($top) $xt
    set xb [drop_x $i b $nudge($i,b)]
    set yb [expr {$bottom eq "VSS" ? [lindex $shields end] : $bus_y($bottom)}]
    vwire m3 $xb $yb [expr {$cap_y0 + 0.5}] 0.5
    via3 $xb $yb
    if {$bottom ne "VSS"} { lappend drops($bottom) $xb }
}

# buses over the same span, each between two VSS shields, which the straps at both ends tie to the rails
set x1 [expr {min([lmin $drops(x3p)], [lmin $drops(x3n)]) - 1.0}]
set x2 [expr {max([lmax $drops(x3p)], [lmax $drops(x3n)]) + 1.0}]
foreach net {x3p x3n} {
    hwire m4 $bus_y($net) $x1 $x2 0.25
    lappend pins($net) [list m4 [expr {$x1 + 0.3}] $bus_y($net)]
}
foreach y $shields { hwire m4 $y [expr {$x_sl - 0.4}] [expr {$x_sr + 0.4}] 0.25 }
foreach xs [list $x_sl $x_sr] {
    vwire m3 $xs [lindex $rail_y end] [lindex $shields end] 0.25
    via1 $xs [lindex $rail_y end]
    via2 $xs [lindex $rail_y end]
    foreach y $shields { via3 $xs $y }
}

# substrate rails joined by a spine at the left, well rails likewise, the well over the pmos rows
foreach y $rail_y { rail p $y 0.4 $x_rails }
rect m1 0.4 [expr {[lindex $band_y 0] - 0.3}] 1.0 [lindex $rail_y end]
lappend pins(VSS) [list m1 0.7 [lindex $rail_y 0]]
rect nwell 0.0 $nwell_y0 [expr {$x_rails + 0.4}] $nwell_y1
foreach y $vdd_rails { rail n $y 0.4 $x_rails }
rect m1 0.4 [lindex $vdd_rails 0] 1.0 $vdd_y
lappend pins(VDD) [list m1 0.7 $vdd_y]

# resistors across the band, each guard ring tied on metal1 to the VSS spine
foreach entry $band yr $band_y {
    lassign $entry res w l xl left right off
    set cell_box [place r[incr n] [expr {$xl + $l / 2 + 1.0}] $yr 90 sky130::sky130_fd_pr__res_high_po_0p35 \
        w $w l $l wmax $w nx 1 guard 1 viagt 100 viagb 100]
    hwire m1 $yr 0.7 [expr {[lindex $cell_box 0] + 0.3}] .115
    set xr [expr {$xl + $l + 2.0}]
    foreach net [list $left $right] xp [list $xl $xr] o [list $off 0.6] {
        set xs [expr {$xp + $o}]
        if {![string match *.mid $net]} { set xs [free_x $xs [expr {$o < 0 ? -0.5 : 0.5}] 1.0 $low_x] }
        via1 $xp $yr
        hwire m2 $yr $xp $xs .16
        via2 $xs $yr
        lappend riser($net) [list $xs $yr]
    }
}
foreach net [array names riser] {
    if {[string match *.mid $net]} {
        # the two halves meet at their right ends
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
    hwire m4 [expr {$jog0 + [lsearch $jogs $net]}] [lmin $jspan($net)] [lmax $jspan($net)] .25
}

# pins in the schematic's order
set index 0
foreach name $ports {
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
