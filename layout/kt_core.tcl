# kt_core from the kit's device generators, run from the project root by make layout.
# Register B is the mirror image of register A, so VCA and VCB see the same wiring.

set out build/layout
file mkdir $out
cd $out

# register swap, A nets on the left
set swap {VCA VCB VHA VHB NBA NBB NDA NDB STA STB STAN STBN DA1 DB1 DA2 DB2 SA SB mat mbt}
foreach k {0 1 2 3 4 5} {lappend swap la$k lb$k ma$k mb$k}
foreach k {1 2 3 4 5} {lappend swap ka$k kb$k}
# register A's trim switches are tied off on lines that mirror B's trim code lines
foreach k {0 1 2 3 4 5} {
    lappend swap TA$k T$k TA${k}N T${k}N
    set tie(TA$k) [expr {$k == 5 ? "VDD" : "VSS"}]
    set tie(TA${k}N) [expr {$k == 5 ? "VSS" : "VDD"}]
}
foreach {a b} $swap {set partner($a) $b; set partner($b) $a; set side($a) L; set side($b) R}

set ports {VDD VSS VGN VCN VTS PREM PREMN STA STAN STB STBN T0 T1 T2 T3 T4 T5
    T0N T1N T2N T3N T4N T5N DA1 DA2 SA DB1 DB2 SB}

proc mirror net {
    if {[info exists ::partner($net)]} {return $::partner($net)}
    return $net
}

proc netside net {
    if {[info exists ::side($net)]} {return $::side($net)}
    return LR
}

# geometry in um on the 5 nm grid
proc um v {format %.3fum [expr {round($v * 200) / 200.0}]}

proc paintbox {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# every shape of the left half is kept and painted twice, once mirrored
set shapes {}
proc shape {layer x1 y1 x2 y2} {lappend ::shapes [list $layer $x1 $y1 $x2 $y2]}

# in the upper rows the terminal's own met1 goes on up to the channel, so only its pad is drawn
set up 0
proc via1 {x y} {
    shape metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    if {$::up} return
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    shape metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
}

# device cells: drawn once, terminals read back from the saved cell
proc device {name gen params} {
    load $name -silent
    box 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    save $name
    readcell $name
}

proc readcell name {
    set f [open $name.mag]
    set scale 0.01
    set layer ""
    set m1 {}
    set v3 {}
    set all {}
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale 1 2} $line]} {set scale 0.005}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set r [list [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
            if {$layer eq "metal1"} {lappend m1 $r}
            if {$layer eq "via3"} {lappend v3 $r}
            if {$layer ni {checkpaint}} {lappend all $r}
        }
    }
    close $f
    set ::bbox($name) [bounds $all]
    # a capacitor's bottom plate comes up to met4 along one edge
    if {[llength $v3]} {set ::strip($name) [bounds $v3]}

    # metal1 pieces merged into strips
    set groups {}
    foreach r $m1 {
        set keep {}
        foreach g $groups {
            if {[touch $g $r]} {set r [bounds [list $g $r]]} else {lappend keep $g}
        }
        lappend keep $r
        set groups $keep
    }
    set sd {}
    set gate {}
    foreach g $groups {
        lassign $g x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1} {lappend sd $g} else {lappend gate $g}
    }
    set ::sd($name) [lsort -real -index 0 $sd]
    set ::gate($name) [lsort -real -index 0 $gate]
}

proc bounds rects {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    list $x1 $y1 $x2 $y2
}

proc touch {a b} {
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    expr {$a1 <= $b3 && $b1 <= $a3 && $a2 <= $b4 && $b2 <= $a4}
}

# rotation by 90 (clockwise, as getcell): (x, y) -> (y, -x)
proc turn {r rot x y} {
    lassign $r a b c d
    if {$rot == 90} {
        return [list [expr {$x + $b}] [expr {$y - $c}] [expr {$x + $d}] [expr {$y - $a}]]
    }
    list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
}

# stubs: net, x, bottom y, row; rails are made per channel once both halves are known
set stubs {}
set insts {}
proc stub {net x y row} {lappend ::stubs [list $net $x $y $row]}

# a device's extent with its gate via, which sits left of the first strip when upright
proc footprint {cell rot} {
    lassign [turn $::bbox($cell) $rot 0 0] bx1 by1 bx2 by2
    set gx 0
    if {$rot == 0} {
        set first [lindex $::sd($cell) 0]
        set gx [expr {([lindex $first 0] + [lindex $first 2]) / 2 - 0.5}]
        set bx1 [expr {min($bx1, $gx - 0.3)}]
    }
    list $bx1 $by1 $bx2 $by2 $gx
}

# place a device with its left edge at x and bottom at y; nets: strips left to right (before
# turning), then the gate; returns the right edge
proc put {cell rot x y nets row} {
    lassign [footprint $cell $rot] bx1 by1 bx2 by2 gx
    set cx [expr {$x - $bx1}]
    set cy [expr {$y - $by1}]
    lappend ::insts [list $cell $rot $cx $cy]

    set gnet [lindex $nets end]
    set snets [lrange $nets 0 end-1]
    set n [llength $::sd($cell)]
    set i 0
    foreach s $::sd($cell) {
        set net [lindex $snets [expr {$i % [llength $snets]}]]
        if {[llength $snets] == 2 && $n > 2} {set net [lindex $snets [expr {$i % 2}]]}
        lassign [turn $s $rot $cx $cy] x1 y1 x2 y2
        if {$rot == 0} {
            set vx [expr {($x1 + $x2) / 2}]
            set vy [expr {$y2 - 0.16}]
        } else {
            # turned: strip i = 0 on top, its via right of centre; the lower one left
            set off [expr {min(1.0, 0.22 + ($x2 - $x1 - 0.96) / 4)}]
            set vx [expr {($x1 + $x2) / 2 + ($i == 0 ? $off : -$off)}]
            set vy [expr {($y1 + $y2) / 2}]
        }
        via1 $vx $vy
        stub $net $vx $vy $row
        incr i
    }

    # gate strips joined, then one via
    set g [bounds [lmap r $::gate($cell) {turn $r $rot $cx $cy}]]
    lassign $g x1 y1 x2 y2
    if {$rot == 0} {
        set gx [expr {$cx + $gx}]
        set gy [expr {($y1 + $y2) / 2}]
        shape metal1 [expr {$gx - 0.16}] $y1 $x2 $y2
        shape metal1 [expr {$gx - 0.16}] [expr {$gy - 0.13}] [expr {$gx + 0.16}] [expr {$gy + 0.13}]
        if {!$::up} {
            shape via1 [expr {$gx - 0.13}] [expr {$gy - 0.13}] [expr {$gx + 0.13}] [expr {$gy + 0.13}]
            shape metal2 [expr {$gx - 0.14}] [expr {$gy - 0.16}] [expr {$gx + 0.14}] [expr {$gy + 0.16}]
        }
        set i [lsearch $::rows $row]
        if {[info exists ::down($row)] && $gnet in $::down($row)} {
            stub $gnet $gx $gy [lindex $::rows [expr {$i - 1}]]
        } else {
            stub $gnet $gx $gy $row
        }
    } else {
        set gx [expr {($x1 + $x2) / 2}]
        set gy [expr {$cy + $by2 + 0.45}]
        shape metal1 $x1 $y1 $x2 [expr {$gy + 0.16}]
        via1 $gx $gy
        stub $gnet $gx $gy $row
    }
    return [expr {$x + $bx2 - $bx1}]
}

# a substrate or well tap along a row, tied at its outer end
proc tap {kind net x1 x2 y row} {
    if {$kind eq "p"} {set diff psubdiff; set cont psubdiffcont} else {set diff nsubdiff; set cont nsubdiffcont}
    shape $diff $x1 $y [expr {$x2}] [expr {$y + 0.5}]
    shape $cont [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.335}]
    shape locali [expr {$x1 + 0.1}] [expr {$y + 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.415}]
    set vx [expr {$x1 + 0.35}]
    set vy [expr {$y + 0.25}]
    shape viali [expr {$vx - 0.085}] [expr {$vy - 0.085}] [expr {$vx + 0.085}] [expr {$vy + 0.085}]
    via1 $vx $vy
    stub $net $vx $vy $row
}

# a row of the left half, listed from the outside in, ending 'gap' um left of the axis
proc row {name y kind tapnet gap devices} {
    set ::up [expr {$name in $::upper}]
    set width 0
    foreach d $devices {
        lassign [footprint {*}[lrange $d 0 1]] bx1 by1 bx2 by2
        set width [expr {$width + $bx2 - $bx1 + 0.5}]
    }
    set x [expr {-$gap / 2 - $width + 0.5}]
    set x0 $x
    set dy [expr {$y + 0.9}]
    set top $dy
    foreach d $devices {
        lassign $d cell rot nets
        set x [expr {[put $cell $rot $x $dy $nets $name] + 0.5}]
        lassign [footprint $cell $rot] bx1 by1 bx2 by2
        set h [expr {$by2 - $by1}]
        set top [expr {max($top, $dy + $h + ($rot == 90 ? 0.65 : 0))}]
    }
    tap $kind $tapnet [expr {$x0 - 1.0}] [expr {-$gap / 2 - 0.3}] $y $name
    if {$top - $y > 12} {
        # tall devices get a second tap above them (latch-up distance)
        tap $kind $tapnet [expr {$x0 - 1.0}] [expr {-$gap / 2 - 0.3}] [expr {$top + 0.3}] $name
        set top [expr {$top + 0.8}]
    }
    set ::rowx0($name) [expr {$x0 - 1.0}]
    set ::rowtop($name) $top
    return $top
}

device nl sky130_fd_pr__nfet_01v8 {w 0.96 l 18 nf 1 guard 0 topc 0 botc 1}
device nm sky130_fd_pr__nfet_01v8 {w 4.5 l 18 nf 1 guard 0 topc 0 botc 1}
device nc sky130_fd_pr__nfet_01v8 {w 1 l 1 nf 1 guard 0 topc 0 botc 1}
device nw sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}
device ns sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}
device nv sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.35 nf 2 guard 0 topc 0 botc 1}
device pv sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 2 guard 0 topc 0 botc 1}
device pp sky130_fd_pr__pfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}
device pq sky130_fd_pr__pfet_01v8_lvt {w 5 l 2 nf 6 guard 0 topc 0 botc 1}
device cm sky130_fd_pr__cap_mim_m3_1 {w 39.8 l 39.8}
device ch sky130_fd_pr__cap_mim_m3_1 {w 39.8 l 39.8}

# row 1: trim ladder and master units on VGN, all L = 18 um, turned upright
set ladder {
    {la5 ma5} {ma5 VSS} {VSS ka1} {ka1 ma4} {ma4 la4} {ka1 ka2} {ka2 ma3} {ma3 la3} {ka2 ka3}
    {ka3 ma2} {ma2 la2} {ka3 ka4} {ka4 ma1} {ma1 la1} {ka4 ka5} {ka5 ma0} {ma0 la0} {ka5 mat}
    {mat VDD}
}
set devs {{nl 90 {VSS VSS VSS}}}
foreach u $ladder {lappend devs [list nl 90 [concat $u VGN]]}
lappend devs {nl 90 {VSS VSS VSS}} {nm 90 {VSS VSS VSS}}
# master units ABBA here, BAAB in the mirror
foreach r {A B B A} {lappend devs [list nm 90 [list NB$r VSS VGN]]}
set rowspec(r1) [list p VSS 0.5 $devs]

# row 2: trim switches, steering, cascodes, threshold sample
set devs {{nv 0 {VTS VHA PREM}}}
foreach k {5 4 3 2 1 0} {
    lappend devs [list nw 0 [list NBA la$k TA$k]] [list nw 0 [list la$k VDD TA${k}N]]
}
lappend devs {ns 0 {VCA NDA STA}} {ns 0 {NDA VDD STAN}} {nc 0 {VSS VSS VSS}}
foreach r {A B B A} {lappend devs [list nc 0 [list NB$r ND$r VCN]]}
set rowspec(r2) [list p VSS 0.5 $devs]

# row 3: precharge and threshold sample pfets in the supply well
set rowspec(r3) [list n VDD 0.5 {{pp 0 {VDD VCA PREMN}} {pv 0 {VTS VHA PREMN}}}]

# rows 4 and 5: input pair quarters, common centroid in the register's own well
set q1 {pq 0 {SA DA1 VCA}}
set q2 {pq 0 {SA DA2 VHA}}
set rowspec(r4) [list n SA 1.4 [list $q1 $q2 $q2 $q1]]
set rowspec(r5) [list n SA 1.4 [list $q2 $q1 $q1 $q2]]
set rows {r1 r2 r3 r4 r5}

# tracks in a fixed order from the row up (A's nets; B's share the track), with shields between
# the nodes that must not see each other: NET/k is a rail of NET across the core. In row 2 the
# other nets pack below the stack, and the ladder lines (la*) above it.
set stack(r2) {VTS VSS/1 PREM VSS/2 VCA VSS/3 VHA VSS/4}
set stack(r3) {VDD PREMN VSS/1 VTS VSS/2 VHA VSS/3 VCA}
set stack(r4) {DA1 DA2 SA VSS/1 VHA VSS/2}
set stack(r5) {DA1 DA2 SA VSS/1 VCA}
set first(r2) {STA STAN}
# the pair's gates reach the nearest rail of their own without crossing the other's: row 4's VCA
# quarters go down to the top of row 3's channel, row 5's VHA quarters down to row 4's
set down(r4) {VCA VCB}
set down(r5) {VHA VHB}
proc realnet net {lindex [split $net /] 0}

# rails: one track a net in the channel above each row, shared where the spans allow; met3 above
# the lower rows, met2 above the upper ones, which lie under the capacitors
set upper {r3 r4 r5}
proc pitchof row {expr {$row in $::upper ? 0.6 : 0.7}}
proc railof {row k} {expr {$::rowtop($row) + 0.6 + $k * [pitchof $row] + 0.2}}
proc span {list} {
    set lo 1e9; set hi -1e9
    foreach x $list {set lo [expr {min($lo,$x)}]; set hi [expr {max($hi,$x)}]}
    # a rail of one stub is drawn 0.7 um long for the met3 minimum area
    set grow [expr {max(0.2, (0.7 - ($hi - $lo)) / 2)}]
    list [expr {$lo - $grow}] [expr {$hi + $grow}]
}

proc fits {used lo hi} {
    foreach u $used {
        lassign $u a b
        if {$lo < $b + 0.4 && $a < $hi + 0.4} {return 0}
    }
    return 1
}

proc allocate {spans row} {
    # spans: dict net -> {lo hi}; a pair takes one track where its spans allow, so that A and B
    # lie alike (STB packed beside NBB once gave 0.5 ns of skew)
    set tracks {}
    set crossing {}
    foreach net [lsort [dict keys $spans]] {
        set p [mirror $net]
        if {[netside $net] ne "L" || ![dict exists $spans $p]} continue
        lassign [dict get $spans $p] plo phi
        if {![fits [list [dict get $spans $net]] $plo $phi]} {lappend crossing $net $p}
    }
    # crossing pairs take tracks of their own, nested (NDA NBA NBB NDB) between two VSS rails,
    # so that each register's nodes have the mirror image of the other's neighbours (with VDD
    # beside NDB, NBB had 6 fF more to VDD than NBA)
    set alist {}
    set blist {}
    foreach {a b} $crossing {lappend alist $a; lappend blist $b}
    if {[llength $crossing] && [dict exists $spans VSS]} {
        set alist [linsert $alist end VSS]
        dict set spans VSS/0 [dict get $spans VSS]
        lappend blist VSS/0
    }
    # the steering gates first, under the VSS rail: their stubs then run beside no other
    # register's node, and NDA and NDB see them alike
    set at {}
    if {[info exists ::first($row)]} {set tracks [pack $spans $::first($row) $tracks at 0]}
    set nfirst [llength $tracks]
    foreach net [concat [lreverse $alist] $blist] {
        dict set at $net [llength $tracks]
        lappend tracks [list {-1e9 1e9}]
    }
    set order {}
    foreach net {VDD VSS VGN VCN VTS PREM PREMN} {if {[dict exists $spans $net]} {lappend order $net}}
    foreach net [lsort [dict keys $spans]] {if {[netside $net] eq "LR"} {lappend order $net}}
    foreach net [lsort [dict keys $spans]] {
        if {[netside $net] eq "L" && $net ni $crossing} {lappend order $net [mirror $net]}
    }
    set stacked {}
    if {[info exists ::stack($row)]} {
        foreach net $::stack($row) {lappend stacked $net [mirror $net]}
    }
    set early {}
    set late {}
    foreach net $order {
        if {$net in $stacked} continue
        if {[llength $stacked] && [string match l?? $net]} {lappend late $net} else {lappend early $net}
    }
    set tracks [pack $spans $early $tracks at $nfirst]
    foreach net [expr {[info exists ::stack($row)] ? $::stack($row) : {}}] {
        if {![dict exists $spans $net]} continue
        dict set at $net [llength $tracks]
        set p [mirror $net]
        if {$p ne $net && [dict exists $spans $p]} {dict set at $p [llength $tracks]}
        lappend tracks [list {-1e9 1e9}]
    }
    set tracks [pack $spans $late $tracks at [llength $tracks]]
    list [llength $tracks] $at $spans
}

# first fit of nets onto tracks from track 'floor' up; 'atvar' names the caller's net -> track dict
proc pack {spans order tracks atvar floor} {
    upvar $atvar at
    foreach net $order {
        if {[dict exists $at $net] || ![dict exists $spans $net]} continue
        set want [list $net]
        set p [mirror $net]
        if {$p ne $net && [dict exists $spans $p]} {
            lassign [dict get $spans $net] lo hi
            lassign [dict get $spans $p] plo phi
            # a pair whose spans cross the axis takes two tracks
            if {[fits [list [list $lo $hi]] $plo $phi]} {lappend want $p}
        }
        set k $floor
        while 1 {
            if {$k >= [llength $tracks]} {lappend tracks {}}
            set used [lindex $tracks $k]
            set ok 1
            set trial $used
            foreach n $want {
                lassign [dict get $spans $n] lo hi
                if {![fits $trial $lo $hi]} {set ok 0; break}
                lappend trial [list $lo $hi]
            }
            if {$ok} {
                lset tracks $k $trial
                foreach n $want {dict set at $n $k}
                break
            }
            incr k
        }
    }
    return $tracks
}

# both halves of the stubs
proc allstubs {} {
    set all {}
    foreach s $::stubs {
        lassign $s net x y row
        lappend all [list $net $x $y $row] [list [mirror $net] [expr {-$x}] $y $row]
    }
    return $all
}

# first pass at y = 0: rows, to find their heights, extents and which nets cross channels
proc build {ybase} {
    set ::shapes {}
    set ::stubs {}
    set ::insts {}
    foreach r $::rows {
        lassign $::rowspec($r) kind tapnet gap devs
        row $r [dict get $ybase $r] $kind $tapnet $gap $devs
    }
}

set ybase {}
foreach r $rows {dict set ybase $r 0}
build $ybase

set xmin 0
foreach r $rows {set xmin [expr {min($xmin, $rowx0($r))}]}
foreach s [allstubs] {
    lassign $s net x y row
    dict lappend chan($row) $net $x
    set seen($net,$row) 1
}
set global {}
foreach key [array names seen] {
    set net [lindex [split $key ,] 0]
    if {[llength [array names seen $net,*]] > 1} {
        if {$net ni $global} {lappend global $net}
    }
}
foreach net {VSS VCA VCB VHA VHB} {if {$net ni $global} {lappend global $net}}

# capacitors over the upper rows: the register's beside the axis, the hold outside it
lassign $bbox(cm) mx1 my1 mx2 my2
lassign $bbox(ch) hx1 hy1 hx2 hy2
set mcx [expr {-1.0 - $mx2}]
set hcx [expr {$mcx + $mx1 - 2.0 - $hx2}]

# spines: left for A and shared nets, mirrored on the right, outside the rows and the hold's
# plate (a mim keeps 1.34 um from other met3)
# VSS between SA and VHA and on both sides of VCA, VCA outside VHA (so that only row 3's VCA
# rail crosses VHA's spine, against three VHA rails across VCA's); VTS beyond the ladder lines.
# VSS/k is a shield spine of VSS: no VDD beside a comparator input (supply ripple)
set x [expr {min($xmin - 1.2, $hcx + $hx1 - 1.8)}]
set spineorder {}
foreach net {DA1 DA2 NBA SA VSS VHA VSS/1 VCA VSS/2} {
    if {[realnet $net] in $global} {lappend spineorder $net}
}
foreach net [lsort $global] {if {$net ni $spineorder && $net ne "VTS"} {lappend spineorder $net}}
lappend spineorder VTS
foreach net $spineorder {
    if {[netside $net] in {L LR}} {
        set spine($net,L) $x
        set spine([mirror $net],R) [expr {-$x}]
        set x [expr {$x - 0.7}]
    }
}

proc spinesof net {
    set xs {}
    foreach n [concat $net [lmap k {1 2} {string cat $net / $k}]] {
        foreach s {L R} {if {[info exists ::spine($n,$s)]} {lappend xs $::spine($n,$s)}}
    }
    return $xs
}

# channel heights, then the rows again at their places
set y 0
foreach r $rows {
    set spans {}
    dict for {net xs} $chan($r) {
        if {$net in $global} {set xs [concat $xs [spinesof $net]]}
        dict set spans $net [span $xs]
    }
    if {[info exists stack($r)]} {
        foreach net $stack($r) {
            if {$net ne [realnet $net]} {dict set spans $net [span [spinesof [realnet $net]]]}
        }
    }
    lassign [allocate $spans $r] ntrack at spans
    set track($r) $at
    set ntracks($r) $ntrack
    set spanof($r) $spans
    dict set ybase $r $y
    set y [expr {$y + $rowtop($r) + 0.6 + $ntrack * [pitchof $r] + 0.4}]
}
build $ybase

# shapes of both halves
proc paintall {} {
    foreach s $::shapes {
        lassign $s layer x1 y1 x2 y2
        paintbox $layer $x1 $y1 $x2 $y2
        paintbox $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
    }
}

load kt_core -silent
box 0 0 0 0
foreach i $insts {
    lassign $i cell rot cx cy
    getcell $cell {*}[expr {$rot == 90 ? "90" : ""}] child 0 0 parent [um $cx] [um $cy]
    getcell $cell {*}[expr {$rot == 90 ? "270" : ""}] child 0 0 parent [um [expr {-$cx}]] [um $cy]
}
paintall

# wells: the supply well across the axis, each pair's well on its own in each row, with row 4's
# channel left out of it (SA's well to substrate delays the comparator)
set b3 [dict get $ybase r3]
paintbox nwell [expr {$rowx0(r3) - 0.2}] [expr {$b3 - 0.2}] [expr {-$rowx0(r3) + 0.2}] [expr {$rowtop(r3) + 0.2}]
foreach r {r4 r5} {
    foreach sign {-1 1} {
        paintbox nwell [expr {-$sign * ($rowx0($r) - 0.2)}] [expr {[dict get $ybase $r] - 0.2}] \
            [expr {$sign * 0.7}] [expr {$rowtop($r) + 0.2}]
    }
}

# rails, stubs and vias; spines are met2 beside the lower channels and met3 beside the upper ones
set ytrans [expr {[dict get $ybase r3] - 0.15}]
foreach s [allstubs] {
    lassign $s net x y row
    set ty [railof $row [dict get $track($row) $net]]
    if {$row in $upper} {
        paintbox metal1 [expr {$x - 0.115}] [expr {min($y, $ty) - 0.16}] [expr {$x + 0.115}] [expr {max($y, $ty) + 0.16}]
        paintbox metal1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] [expr {$ty + 0.16}]
        paintbox via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
    } else {
        paintbox metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$ty + 0.185}]
        paintbox via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
    }
}
foreach r $rows {
    dict for {net k} $track($r) {
        lassign [dict get $spanof($r) $net] lo hi
        set ty [railof $r $k]
        if {$r in $upper} {
            paintbox metal2 $lo [expr {$ty - 0.18}] $hi [expr {$ty + 0.18}]
            set part hi
        } else {
            paintbox metal3 $lo [expr {$ty - 0.2}] $hi [expr {$ty + 0.2}]
            set part lo
        }
        set sxs {}
        set rnet [realnet $net]
        if {$rnet in $global} {set sxs [spinesof $rnet]}
        foreach sx $sxs {
            paintbox via2 [expr {$sx - 0.14}] [expr {$ty - 0.14}] [expr {$sx + 0.14}] [expr {$ty + 0.14}]
            lappend spine$part\($rnet,$sx) $ty
        }
    }
}

# A's tie lines: their gate stubs land on the VSS or VDD rail that they cross on the way up
foreach s $stubs {
    lassign $s net x y row
    if {![info exists tie($net)]} continue
    set ty [railof $row [dict get $track($row) $tie($net)]]
    paintbox via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
}

# capacitors over the upper rows, 1.34 um clear of the last met3 rail below
set ycap [expr {[dict get $ybase r3] + 1.0}]
set mcy [expr {$ycap - $my1}]
set hcy [expr {$ycap - $hy1}]
getcell cm child 0 0 parent [um $mcx] [um $mcy]
getcell ch child 0 0 parent [um $hcx] [um $hcy]
getcell cm h child 0 0 parent [um [expr {-$mcx}]] [um $mcy]
getcell ch h child 0 0 parent [um [expr {-$hcx}]] [um $hcy]

# bottom plates down on met4 to the VSS rail of the lower channel
set vy [railof r2 [dict get $track(r2) VSS]]
foreach {cell cx cy} [list cm $mcx $mcy ch $hcx $hcy] {
    lassign $strip($cell) sx1 sy1 sx2 sy2
    set sxc [expr {$cx + ($sx1 + $sx2) / 2}]
    foreach sign {1 -1} {
        set x [expr {$sign * $sxc}]
        paintbox metal4 [expr {$x - 0.24}] [expr {$vy - 0.2}] [expr {$x + 0.24}] [expr {$cy + $sy1 + 1}]
        paintbox via3 [expr {$x - 0.16}] [expr {$vy - 0.16}] [expr {$x + 0.16}] [expr {$vy + 0.16}]
    }
}

proc landing {x y net} {
    paintbox via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    # on the spine's own width, as its neighbours run past
    paintbox metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    lappend ::spinehi($net,$x) $y
}

# top plates to their spines on met4
set ys [expr {$ycap + $my2 - $my1 + 1.5}]
set hy $hcy
foreach sign {1 -1} a {VCA VCB} h {VHA VHB} half {L R} {
    set sx $spine($a,$half)
    paintbox metal4 [expr {$sign * ($mcx - 1)}] [expr {$mcy + 10}] [expr {$sign * ($mcx + 1)}] [expr {$ys + 0.5}]
    paintbox metal4 $sx [expr {$ys - 0.5}] [expr {$sign * ($mcx + 1)}] [expr {$ys + 0.5}]
    paintbox metal4 [expr {$sx - 0.2 * $sign}] [expr {$ys - 0.5}] [expr {$sx + 0.2 * $sign}] [expr {$ys + 0.5}]
    landing $sx $ys $a
    set sx $spine($h,$half)
    paintbox metal4 [expr {$sx - 0.2 * $sign}] [expr {$hy - 0.5}] [expr {$sign * ($hcx - 5)}] [expr {$hy + 0.5}]
    landing $sx $hy $h
}

# spines, joined where a net has rails both below and above
foreach key [lsort -unique [concat [array names spinelo] [array names spinehi]]] {
    lassign [split $key ,] net sx
    set los [expr {[info exists spinelo($key)] ? $spinelo($key) : {}}]
    set his [expr {[info exists spinehi($key)] ? $spinehi($key) : {}}]
    if {[llength $los]} {
        set top [expr {[llength $his] ? $ytrans : [tcl::mathfunc::max {*}$los]}]
        paintbox metal2 [expr {$sx - 0.14}] [expr {[tcl::mathfunc::min {*}$los] - 0.2}] [expr {$sx + 0.14}] [expr {$top + 0.2}]
        set spinetop($net,$sx) [list metal2 $top]
    }
    if {[llength $his]} {
        set bottom [expr {[llength $los] ? $ytrans : [tcl::mathfunc::min {*}$his]}]
        set top [expr {max([tcl::mathfunc::max {*}$his], $bottom + 0.3)}]
        paintbox metal3 [expr {$sx - 0.2}] [expr {$bottom - 0.2}] [expr {$sx + 0.2}] [expr {$top + 0.2}]
        if {[llength $los]} {
            paintbox via2 [expr {$sx - 0.14}] [expr {$ytrans - 0.14}] [expr {$sx + 0.14}] [expr {$ytrans + 0.14}]
        }
        set spinetop($net,$sx) [list metal3 $top]
    }
}

# ports on their spines, B's on the right; a port of one channel on its rail
foreach net $ports {
    if {$net in $global} {
        set sx [expr {[info exists spine($net,L)] ? $spine($net,L) : $spine($net,R)}]
        lassign $spinetop($net,$sx) layer y
    } else {
        foreach r $rows {
            if {[dict exists $track($r) $net]} {
                lassign [dict get $spanof($r) $net] lo hi
                set sx [expr {($lo + $hi) / 2}]
                set y [railof $r [dict get $track($r) $net]]
                set layer [expr {$r in $upper ? "metal2" : "metal3"}]
            }
        }
    }
    box [um [expr {$sx - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$sx + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

select top cell
puts "kt_core: [box values] internal units"
save kt_core
gds write kt_core
quit -noprompt
