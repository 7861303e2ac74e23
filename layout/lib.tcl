# rolux layout library: kit generators, two rows and a track channel
#
# A cell is two rows of devices on either side of one channel of horizontal met3 tracks, one
# track a net. Row 0 lies above the channel, row 1 below it, drawn mirrored. Each device terminal
# reaches its net's track by one straight riser: met2 from row 0, met4 from row 1 (transistors
# there stack vias up to met4; MIM capacitors go in row 1 and bring both plates out on met4), so
# the two rows' risers never meet. Devices come from the kit's generators (magic::gencell); their
# sizes and nets are read from the cell's own SPICE file, so LVS compares like with like.
# Units: Magic internal units (5 nm), `snap internal`.

namespace eval rl {
    variable P
    array set P {
        rp 160 rw2 60 rw4 84
        tp 180 tw 80
        gap 100 margin 200 capside 300 capmargin 400
        v1 52 v1e 12
        v2 56 v2e 12
        v3 64 v3e 10
        mc 34 mce 12
    }
    variable devs {}
    variable ports {}
    variable risers {}
    variable masters
    array set masters {}
    variable rowx
    array set rowx {}
    variable chtop 0
    variable chbot 0
    variable chhalf 0
    variable band 0
    variable bandpitch 0
    variable bandtop
    array set bandtop {}
    variable top ""
    variable done {}
    # nets whose tracks keep apart from the others (a cell's clocks), set by the cell's script
    variable noisy {}
}

proc rl::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]
    paint $layer
}

# square contact of size s centred at (x, y); both metals extend e beyond it on every side
proc rl::via {ctype lo hi x y s e {ex ""}} {
    if {$ex eq ""} { set ex $e }
    set a [expr {$x - $s / 2}]
    set b [expr {$y - $s / 2}]
    rl::rect $ctype $a $b [expr {$a + $s}] [expr {$b + $s}]
    foreach l [list $lo $hi] {
        rl::rect $l [expr {$a - $ex}] [expr {$b - $e}] [expr {$a + $s + $ex}] [expr {$b + $s + $e}]
    }
}

proc rl::vstack {x y upto} {
    variable P
    rl::via via1 metal1 metal2 $x $y $P(v1) $P(v1e)
    if {$upto eq "metal4"} {
        rl::via via2 metal2 metal3 $x $y $P(v2) $P(v2e)
        rl::via via3 metal3 metal4 $x $y $P(v3) $P(v3e)
        # met3 landing of at least 0.24 um2
        rl::rect metal3 [expr {$x - 42}] [expr {$y - 65}] [expr {$x + 42}] [expr {$y + 65}]
    }
}

# ---- the cell's netlist: ports and kit devices; estimated wire loads (C lines) are skipped ----
proc rl::read_spice {file cell} {
    variable devs
    variable ports
    set f [open $file]
    set text [read $f]
    close $f
    set lines {}
    foreach ln [split $text "\n"] {
        set ln [string trim $ln]
        if {$ln eq "" || [string index $ln 0] eq "*"} continue
        set i [string first {$} $ln]
        if {$i >= 0} { set ln [string trim [string range $ln 0 [expr {$i - 1}]]] }
        if {[string index $ln 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $ln 1 end]"
        } else {
            lappend lines $ln
        }
    }
    set in 0
    set devs {}
    foreach ln $lines {
        set raw [regexp -all -inline {\S+} $ln]
        set tok [regexp -all -inline {\S+} [string tolower $ln]]
        if {[lindex $tok 0] eq ".subckt" && [lindex $tok 1] eq [string tolower $cell]} {
            set ports [lrange $raw 2 end]
            set in 1
            continue
        }
        if {!$in} continue
        if {[lindex $tok 0] eq ".ends"} break
        set first [string index [lindex $tok 0] 0]
        if {$first eq "c"} continue
        if {$first ne "x"} { error "layout: $cell: element [lindex $raw 0] is not a kit device" }
        set mi -1
        for {set k 1} {$k < [llength $tok]} {incr k} {
            if {[string match sky130_fd_pr__* [lindex $tok $k]]} { set mi $k; break }
        }
        if {$mi < 0} { error "layout: $cell: [lindex $raw 0] is not a kit device" }
        set d [dict create name [lindex $raw 0] model [lindex $tok $mi] nets [lrange $raw 1 [expr {$mi - 1}]] nf 1]
        foreach kv [lrange $tok [expr {$mi + 1}] end] {
            if {[regexp {^([a-z]+)=(.+)$} $kv -> k v]} { dict set d $k $v }
        }
        lappend devs $d
    }
    if {!$in} { error "layout: no subcircuit $cell in $file" }
    return $devs
}

proc rl::dev {name} {
    variable devs
    foreach d $devs { if {[string equal -nocase [dict get $d name] $name]} { return $d } }
    error "layout: no device $name"
}

proc rl::names {pattern} {
    variable devs
    set out {}
    foreach d $devs { if {[string match -nocase $pattern [dict get $d name]]} { lappend out [dict get $d name] } }
    return $out
}

# ---- masters: one generated cell per kind and size; geometry read back from its .mag ----
proc rl::parse_mag {path} {
    set f [open $path]
    set layer ""
    set g [dict create]
    while {[gets $f ln] >= 0} {
        if {[regexp {^<< (\S+) >>} $ln -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $ln -> a b c d]} {
            if {$layer in {checkpaint properties labels}} continue
            dict lappend g $layer [list $a $b $c $d]
        }
    }
    close $f
    return $g
}

proc rl::bbox_of {g} {
    set x1 1000000000; set y1 1000000000; set x2 -1000000000; set y2 -1000000000
    dict for {l rs} $g {
        foreach r $rs {
            lassign $r a b c d
            if {$a < $x1} { set x1 $a }
            if {$b < $y1} { set y1 $b }
            if {$c > $x2} { set x2 $c }
            if {$d > $y2} { set y2 $d }
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# bounding boxes of the connected groups of a list of rectangles (touching counts)
proc rl::groups {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] a b c d
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] e f g h
            if {$e <= $c && $a <= $g && $f <= $d && $b <= $h} {
                set ri $i; while {$up($ri) != $ri} { set ri $up($ri) }
                set rj $j; while {$up($rj) != $rj} { set rj $up($rj) }
                if {$ri != $rj} { set up($rj) $ri }
            }
        }
    }
    array set box {}
    for {set i 0} {$i < $n} {incr i} {
        set r $i; while {$up($r) != $r} { set r $up($r) }
        lassign [lindex $rects $i] a b c d
        if {![info exists box($r)]} { set box($r) [list $a $b $c $d]; continue }
        lassign $box($r) e f g h
        set box($r) [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
    }
    set out {}
    foreach k [array names box] { lappend out $box($k) }
    return $out
}

# fingers for a transistor of total width w: about 10 um a finger at most; one finger below
# L = 0.26 um, where the generator would interleave the gate contacts top and bottom
proc rl::fingers {w l nf} {
    if {$l < 0.26} { return 1 }
    set n $nf
    while {$w / $n > 10.0 + 1e-9} { incr n }
    while {abs(round($w / $n * 200.0) - $w / $n * 200.0) > 1e-6} { incr n }
    return $n
}

proc rl::master {model w l nf} {
    variable masters
    set key "$model/$w/$l/$nf"
    if {[info exists masters($key)]} { return $key }
    load rl_scratch -silent
    box values 0 0 0 0
    set gen $model
    if {[string match *res_high_po* $model]} { set gen [rl::resgen $w] }
    set p [sky130::${gen}_defaults]
    dict set p l $l
    if {[string match *cap_mim* $model]} {
        dict set p w $w
    } elseif {[string match *res_high_po* $model]} {
        dict set p w $w
    } else {
        dict set p w [format %.3f [expr {$w / $nf}]]
        dict set p nf $nf
        dict set p topc 1
        dict set p botc 0
    }
    set iname g[array size masters]
    magic::gencell sky130::$gen $iname {*}$p
    set cn [instance list celldef $iname]
    load $cn
    file mkdir build/layout/masters
    cellname filepath $cn [file normalize build/layout/masters]
    save
    set g [rl::parse_mag build/layout/masters/$cn.mag]
    set m [dict create cell $cn model $model bbox [rl::bbox_of $g]]
    if {[string match *res_high_po* $model]} {
        set heads [lsort -integer -index 1 [rl::groups [concat [dict get $g metal1] [dict get $g viali]]]]
        dict set m heads $heads
        set left ""
        set bot ""
        foreach r [dict get $g psubdiffcont] {
            if {$left eq "" || [lindex $r 0] < [lindex $left 0]} { set left $r }
            if {$bot eq "" || [lindex $r 1] < [lindex $bot 1]} { set bot $r }
        }
        dict set m tapleft $left
        dict set m low [expr {[lindex $bot 1] - 120}]
    } elseif {[string match *cap_mim* $model]} {
        dict set m top [lindex [dict get $g mimcapcontact] 0]
        dict set m bot [lindex [dict get $g via3] 0]
        set lo 1000000000
        foreach r [dict get $g metal4] { if {[lindex $r 1] < $lo} { set lo [lindex $r 1] } }
        dict set m low $lo
    } else {
        if {[string match *pfet* $model]} {
            set dl [expr {[string match *lvt $model] ? "pmoslvt" : "pmos"}]
            set tapl nsubdiffcont
        } else {
            set dl nmos
            set tapl psubdiffcont
        }
        set gate [lindex [dict get $g $dl] 0]
        set gy1 [lindex $gate 1]
        set gy2 [lindex $gate 3]
        set strips {}
        set pads {}
        set m1 [dict get $g metal1]
        if {[dict exists $g viali]} { lappend m1 {*}[dict get $g viali] }
        foreach r [rl::groups $m1] {
            lassign $r a b c d
            if {$b <= $gy1 + 20 && $d >= $gy2 - 20} {
                lappend strips $r
            } elseif {$b > $gy2} {
                lappend pads $r
            }
        }
        if {[llength $strips] != $nf + 1} { error "layout: $model $w/$l: [llength $strips] strips for $nf fingers" }
        dict set m strips [lsort -integer -index 0 $strips]
        dict set m pads [lsort -integer -index 0 $pads]
        dict set m gy [list $gy1 $gy2]
        set left ""
        set bot ""
        foreach r [dict get $g $tapl] {
            if {$left eq "" || [lindex $r 0] < [lindex $left 0]} { set left $r }
            if {$bot eq "" || [lindex $r 1] < [lindex $bot 1]} { set bot $r }
        }
        dict set m tapleft $left
        dict set m tapbot $bot
        dict set m low [expr {[lindex $bot 1] - 120}]
    }
    set masters($key) $m
    return $key
}

# the generated master (geometry dict) of a netlist device
proc rl::master_of {d} {
    variable masters
    set model [dict get $d model]
    set w [expr {double([dict get $d w])}]
    set l [expr {double([dict get $d l])}]
    set nf [expr {[string match *fet* $model] ? [rl::fingers $w $l [dict get $d nf]] : 1}]
    return $masters([rl::master $model $w $l $nf])
}

# ---- a placed device: its local (master) coordinates to the cell's; row 1 is mirrored ----
proc rl::T {pl x y} {
    lassign $pl row ox oy mx1 my1 mx2 my2
    if {$row == 0} { return [list [expr {$ox + $x - $mx1}] [expr {$oy + $y - $my1}]] }
    return [list [expr {$ox + $x - $mx1}] [expr {$oy + $my2 - $y}]]
}

proc rl::lrect {pl layer x1 y1 x2 y2} {
    lassign [rl::T $pl $x1 $y1] a b
    lassign [rl::T $pl $x2 $y2] c d
    rl::rect $layer $a $b $c $d
}

proc rl::lvia {pl kind x y} {
    variable P
    lassign [rl::T $pl $x $y] a b
    switch $kind {
        v1 { rl::via via1 metal1 metal2 $a $b $P(v1) $P(v1e) }
        v1s { rl::via via1 metal1 metal2 $a $b $P(v1) $P(v1e) 0 }
        mc { rl::via mcon locali metal1 $a $b $P(mc) $P(mce) }
    }
}

# a riser starts at local (x, y) of a placed device; row 1 transistors stack up to met4 there
proc rl::riser {pl net x y {kind mos}} {
    variable risers
    lassign [rl::T $pl $x $y] a b
    set row [lindex $pl 0]
    if {$kind eq "mos"} {
        rl::vstack $a $b [expr {$row == 0 ? "metal2" : "metal4"}]
    }
    lappend risers [list $net $a $b [expr {$row == 0 ? "metal2" : "metal4"}] $::rl::band]
}

# ---- placing: the channel's height comes from the number of nets, known before placing ----
proc rl::begin {cell spice} {
    variable P
    variable top
    variable chtop
    variable chbot
    variable devs
    set top $cell
    rl::read_spice $spice $cell
    set nets {}
    foreach d $devs { foreach n [dict get $d nets] { if {[lsearch -exact $nets $n] < 0} { lappend nets $n } } }
    variable chhalf
    variable bandpitch
    variable masters
    set chhalf [expr {($P(tp) * ([llength $nets] + 1)) / 2}]
    load $cell -silent
    snap internal
    # every master first: the tallest sets the pitch of the bands (row pairs about a channel)
    set hmax 0
    foreach d $devs {
        set m [rl::master_of $d]
        lassign [dict get $m bbox] mx1 my1 mx2 my2
        set h [expr {$my2 - [dict get $m low]}]
        if {$h > $hmax} { set hmax $h }
    }
    set bandpitch [expr {2 * $chhalf + 2 * ($hmax + $P(capmargin)) + 800}]
    rl::band 0
    load $cell -silent
}

# start (or return to) band k: its channel lies bandpitch below band k - 1's
proc rl::band {k} {
    variable band
    variable chtop
    variable chbot
    variable chhalf
    variable bandpitch
    variable rowx
    variable bandtop
    set band $k
    set cy [expr {-$k * $bandpitch}]
    set chtop [expr {$cy + $chhalf}]
    set chbot [expr {$cy - $chhalf}]
    set bandtop($k) $chtop
    foreach r {0 1} { if {![info exists rowx($k,$r)]} { set rowx($k,$r) 0 } }
}

# The cell as bands, each a list of two rows (above and below its own channel); a row is a list of
# items: a netlist device's name, or {dummy LIKE NET} (a device like LIKE with every terminal on NET).
# Each band's channel gets one track for each net its devices touch, and the bands are stacked as
# close as their tallest devices allow.
proc rl::plan {bands} {
    variable top
    variable risers
    variable done
    variable rowx
    # pass 1, in a scratch cell, finds each band's nets and spans; pass 2 draws with channels that
    # hold just the tracks the packing needs (x positions do not depend on the channels)
    set real $top
    set top ${real}_pass1
    load $top -silent
    set ntr {}
    foreach b $bands { lappend ntr 400 }
    rl::plan_pass $bands $ntr
    set spines [rl::spines]
    set ntr {}
    for {set k 0} {$k < [llength $bands]} {incr k} {
        lappend ntr [lindex [rl::tracks $k $spines] 1]
    }
    set risers {}
    set done {}
    array unset rowx
    set top $real
    load $top
    rl::plan_pass $bands $ntr
}

proc rl::plan_pass {bands ntr} {
    variable P
    variable masters
    variable band
    variable chtop
    variable chbot
    variable bandtop
    variable rowx
    set names {}
    foreach b $bands { foreach row $b { foreach it $row { if {[llength $it] == 1} { lappend names $it } } } }
    foreach d $::rl::devs {
        set n [dict get $d name]
        if {[lsearch -exact $names $n] < 0} { error "layout: the plan leaves out $n" }
    }
    set cy 0
    set prevlow ""
    for {set k 0} {$k < [llength $bands]} {incr k} {
        set b [lindex $bands $k]
        set h {0 0}
        for {set r 0} {$r < 2} {incr r} {
            foreach it [lindex $b $r] {
                set d [rl::dev [expr {[llength $it] == 3 ? [lindex $it 1] : $it}]]
                set m [rl::master_of $d]
                lassign [dict get $m bbox] mx1 my1 mx2 my2
                set margin [expr {[string match *cap_mim* [dict get $d model]] ? $P(capmargin) : $P(margin)}]
                set hh [expr {$my2 - [dict get $m low] + $margin}]
                if {$hh > [lindex $h $r]} { lset h $r $hh }
            }
        }
        set half [expr {($P(tp) * ([lindex $ntr $k] + 1)) / 2}]
        if {$prevlow ne ""} { set cy [expr {$prevlow - 800 - [lindex $h 0] - $half}] }
        set prevlow [expr {$cy - $half - [lindex $h 1]}]
        set band $k
        set chtop [expr {$cy + $half}]
        set chbot [expr {$cy - $half}]
        set bandtop($k) $chtop
        set rowx($k,0) 0
        set rowx($k,1) 0
        for {set r 0} {$r < 2} {incr r} {
            foreach it [lindex $b $r] {
                if {[llength $it] == 3} {
                    rl::dummy [lindex $it 1] $r [lindex $it 2]
                } else {
                    rl::place $it $r
                }
            }
        }
    }
}

# devices not named in a list yet, in the netlist's order
proc rl::others {names} {
    set out {}
    foreach d $::rl::devs {
        set n [dict get $d name]
        if {[lsearch -exact $names $n] < 0} { lappend out $n }
    }
    return $out
}

proc rl::place {name row} {
    variable done
    set d [rl::dev $name]
    lappend done [dict get $d name]
    rl::place_dev $d $row
}

# a dummy transistor (not in the netlist) with every terminal on one net: LVS drops it as shorted
proc rl::dummy {like row net} {
    set d [rl::dev $like]
    dict set d name dummy
    dict set d nets [list $net $net $net $net]
    rl::place_dev $d $row
}

# every device not placed yet, in the netlist's order: capacitors in row 1, each transistor in
# whichever row is shorter so far
proc rl::rest {} {
    variable devs
    variable done
    variable rowx
    foreach d $devs {
        set n [dict get $d name]
        if {[lsearch -exact $done $n] >= 0} continue
        if {[string match *cap_mim* [dict get $d model]]} {
            rl::place $n 1
        } else {
            variable band
            rl::place $n [expr {$rowx($band,0) <= $rowx($band,1) ? 0 : 1}]
        }
    }
}

# ABBA order of two equal lists: a1 b1 b2 a2 a3 b3 b4 a4 ...
proc rl::abba {a b} {
    if {[llength $a] != [llength $b] || [llength $a] == 0} { error "layout: unequal or empty halves: $a / $b" }
    set out {}
    foreach x $a y $b {
        if {[llength $out] % 4 == 0} { lappend out $x $y } else { lappend out $y $x }
    }
    return $out
}

proc rl::place_dev {d row} {
    variable P
    variable masters
    variable rowx
    variable chtop
    variable chbot
    variable top
    set model [dict get $d model]
    set w [expr {double([dict get $d w])}]
    set l [expr {double([dict get $d l])}]
    set cap [string match *cap_mim* $model]
    if {$cap && $row != 1} { error "layout: capacitor [dict get $d name] must be in row 1" }
    set res [string match *res_high_po* $model]
    set nf [expr {($cap || $res) ? 1 : [rl::fingers $w $l [dict get $d nf]]}]
    set m $masters([rl::master $model $w $l $nf])
    lassign [dict get $m bbox] mx1 my1 mx2 my2
    set low [dict get $m low]
    set side [expr {$cap ? $P(capside) : 2 * $P(rp)}]
    if {[string match *res_high_po* $model]} { set side [expr {2 * $P(rp)}] }
    set margin [expr {$cap ? $P(capmargin) : $P(margin)}]
    variable band
    set ox [expr {$rowx($band,$row) + $side}]
    if {$row == 0} {
        set oy [expr {$chtop + $margin - ($low - $my1)}]
    } else {
        set oy [expr {$chbot - $margin - ($my2 - $low)}]
    }
    set pl [list $row $ox $oy $mx1 $my1 $mx2 $my2]
    load $top
    box values $ox $oy $ox $oy
    if {$row == 0} { getcell [dict get $m cell] } else { getcell [dict get $m cell] v }
    set bv [box values]
    set dx [expr {$ox - [lindex $bv 0]}]
    set dy [expr {$oy - [lindex $bv 1]}]
    if {$dx != 0} { move e $dx }
    if {$dy != 0} { move n $dy }
    if {$cap} {
        rl::cap_wires $pl $m [dict get $d nets]
    } elseif {$res} {
        rl::res_wires $pl $m [dict get $d nets]
    } else {
        rl::mos_wires $pl $m [dict get $d nets]
    }
    set rowx($band,$row) [expr {$ox + ($mx2 - $mx1) + $side + $P(gap)}]
}

proc rl::skip {row dx} {
    variable rowx
    variable band
    set rowx($band,$row) [expr {$rowx($band,$row) + $dx}]
}

# transistor: even strips (source) joined in met1 below the tap ring, odd strips (drain) by a met2
# bar, gate pads by a met1 bar on top, the tap ring contacted on its left side.
# Risers: body and gate left of the device, drain and source right of it.
proc rl::mos_wires {pl m nets} {
    variable P
    lassign $nets nd ng ns nb
    lassign [dict get $m bbox] mx1 my1 mx2 my2
    lassign [dict get $m gy] gy1 gy2
    set strips [dict get $m strips]
    set pads [dict get $m pads]
    set gx [expr {$mx1 - $P(rp) / 2}]
    set bx [expr {$mx1 - 3 * $P(rp) / 2}]
    set dx [expr {$mx2 + $P(rp) / 2}]
    set sx [expr {$mx2 + 3 * $P(rp) / 2}]
    set h [expr {$P(rw2) / 2}]
    set yc [expr {($gy1 + $gy2) / 2}]
    # gate
    set p0 [lindex $pads 0]
    set py1 [lindex $p0 1]
    set py2 [lindex $p0 3]
    set pyc [expr {($py1 + $py2) / 2}]
    rl::lrect $pl metal1 [expr {$gx - 40}] $py1 [lindex [lindex $pads end] 2] $py2
    rl::lvia $pl v1 $gx $pyc
    rl::riser $pl $ng $gx $pyc
    # drain
    set yd [expr {($gy2 - $gy1) >= 400 ? $yc + ($gy2 - $gy1) / 4 : $yc}]
    set first ""
    for {set k 1} {$k < [llength $strips]} {incr k 2} {
        set r [lindex $strips $k]
        set xc [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
        if {$first eq ""} { set first $xc }
        rl::lvia $pl v1s $xc $yd
    }
    rl::lrect $pl metal2 [expr {$first - 40}] [expr {$yd - $h}] [expr {$dx + $h}] [expr {$yd + $h}]
    rl::riser $pl $nd $dx $yd
    # source
    set ys [expr {[lindex [dict get $m tapbot] 1] - 60}]
    set first ""
    for {set k 0} {$k < [llength $strips]} {incr k 2} {
        set r [lindex $strips $k]
        if {$first eq ""} { set first [lindex $r 0] }
        rl::lrect $pl metal1 [lindex $r 0] [expr {$ys - $h}] [lindex $r 2] [lindex $r 1]
    }
    rl::lrect $pl metal1 $first [expr {$ys - $h}] [expr {$sx + 40}] [expr {$ys + $h}]
    rl::riser $pl $ns $sx $ys
    # body
    set tl [dict get $m tapleft]
    set tx [expr {([lindex $tl 0] + [lindex $tl 2]) / 2}]
    # below the gate riser's via on narrow devices
    set ty [expr {min($yc, $pyc - 110)}]
    rl::lvia $pl mc $tx $ty
    rl::lrect $pl metal1 [expr {$bx - 40}] [expr {$ty - 35}] $tx [expr {$ty + 35}]
    rl::riser $pl $nb $bx $ty
}

# the kit's res_high_po generator for a width
proc rl::resgen {w} {
    foreach {ww g} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {abs($w - $ww) < 1e-6} { return sky130_fd_pr__res_high_po_$g }
    }
    error "layout: no res_high_po generator for w = $w"
}

# res_high_po: far head to a riser on the left (met2 bar), near head to one on the right, the tap
# ring (the body) on its left side to the far-left riser
proc rl::res_wires {pl m nets} {
    variable P
    lassign $nets na nb nbody
    lassign [dict get $m bbox] mx1 my1 mx2 my2
    lassign [dict get $m heads] hlo hhi
    set h [expr {$P(rw2) / 2}]
    set ax [expr {$mx1 - $P(rp) / 2}]
    set gx [expr {$mx1 - 3 * $P(rp) / 2}]
    set bx [expr {$mx2 + $P(rp) / 2}]
    set xa [expr {([lindex $hhi 0] + [lindex $hhi 2]) / 2}]
    set ya [expr {([lindex $hhi 1] + [lindex $hhi 3]) / 2}]
    rl::lvia $pl v1s $xa $ya
    rl::lrect $pl metal2 [expr {$ax - $h}] [expr {$ya - $h}] $xa [expr {$ya + $h}]
    rl::riser $pl $na $ax $ya
    set yb [expr {([lindex $hlo 1] + [lindex $hlo 3]) / 2}]
    rl::lvia $pl v1s $xa $yb
    rl::lrect $pl metal2 $xa [expr {$yb - $h}] [expr {$bx + $h}] [expr {$yb + $h}]
    rl::riser $pl $nb $bx $yb
    set tl [dict get $m tapleft]
    set tx [expr {([lindex $tl 0] + [lindex $tl 2]) / 2}]
    set ty [expr {($yb + [lindex $hlo 3]) / 2 + 200}]
    rl::lvia $pl mc $tx $ty
    rl::lrect $pl metal1 [expr {$gx - 40}] [expr {$ty - 35}] $tx [expr {$ty + 35}]
    rl::riser $pl $nbody $gx $ty
}

# MIM capacitor (row 1): top plate (first net) from its met4, bottom plate (second net) from the
# generator's met4 strip over the bottom plate's via3 column
proc rl::cap_wires {pl m nets} {
    lassign $nets ntop nbot
    set t [dict get $m top]
    set b [dict get $m bot]
    rl::riser $pl $ntop [expr {([lindex $t 0] + [lindex $t 2]) / 2}] [expr {[lindex $t 1] + 100}] cap
    rl::riser $pl $nbot [expr {([lindex $b 0] + [lindex $b 2]) / 2}] [expr {[lindex $b 1] + 100}] cap
}

# ---- tracks: nets that share no span of the channel share a track (left-edge packing); a riser
# crosses other tracks on another layer, so packing has no vertical constraint ----
proc rl::shared_nets {} {
    variable risers
    array set inb {}
    set bands {}
    foreach r $risers {
        set inb([lindex $r 0],[lindex $r 4]) 1
        if {[lsearch -exact $bands [lindex $r 4]] < 0} { lappend bands [lindex $r 4] }
    }
    set shared {}
    foreach r [lsort -integer -index 1 $risers] {
        set n [lindex $r 0]
        if {[lsearch -exact $shared $n] >= 0} continue
        set c 0
        foreach b $bands { if {[info exists inb($n,$b)]} { incr c } }
        if {$c > 1} { lappend shared $n }
    }
    return $shared
}

proc rl::spines {} {
    variable P
    variable risers
    set xmax -1000000000
    foreach r $risers { if {[lindex $r 1] > $xmax} { set xmax [lindex $r 1] } }
    set out {}
    set k 0
    foreach n [rl::shared_nets] {
        incr k
        lappend out $n [expr {$xmax + 400 + $k * $P(rp)}]
    }
    return $out
}

# {net track ...} for band b (tracks from 1, nearest the channel's top), and the count
proc rl::tracks {b spines} {
    variable risers
    set span {}
    foreach r $risers {
        lassign $r n x y layer rb
        if {$rb != $b} continue
        if {[dict exists $span $n]} {
            lassign [dict get $span $n] a c
            dict set span $n [list [expr {min($a, $x)}] [expr {max($c, $x)}]]
        } else {
            dict set span $n [list $x $x]
        }
    }
    dict for {n sp} $span {
        if {[dict exists $spines $n]} {
            lassign $sp a c
            dict set span $n [list $a [expr {max($c, [dict get $spines $n])}]]
        }
    }
    set order {}
    dict for {n sp} $span { lappend order [list $n [lindex $sp 0] [lindex $sp 1]] }
    set order [lsort -integer -index 1 $order]
    # the quiet nets first; the noisy ones (clocks) after them, past one empty track, so that no
    # clock runs beside a bias or signal track
    variable noisy
    set out {}
    set base 0
    foreach pass {quiet noisy} {
        set ends {}
        foreach it $order {
            lassign $it n a c
            if {($pass eq "noisy") != ([lsearch -exact -nocase $noisy $n] >= 0)} continue
            set t 0
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] + 400 < $a} { set t [expr {$k + 1}]; break }
            }
            if {$t == 0} { lappend ends $c; set t [llength $ends] } else { lset ends [expr {$t - 1}] $c }
            lappend out $n [expr {$base + $t}]
        }
        if {$pass eq "quiet"} {
            set base [expr {[llength $ends] + 1}]
            set total [llength $ends]
        } elseif {[llength $ends] > 0} {
            set total [expr {$base + [llength $ends]}]
        }
    }
    return [list $out $total]
}

# ---- the channels: in each band, tracks in order of each net's leftmost riser; risers run to their
# track; a net in more than one band gets a vertical met2 spine right of everything, which its
# track in each band reaches ----
proc rl::channel {} {
    variable P
    variable risers
    variable ports
    variable bandtop
    variable top
    load $top
    set bands {}
    foreach r $risers { if {[lsearch -exact $bands [lindex $r 4]] < 0} { lappend bands [lindex $r 4] } }
    set spines [rl::spines]
    array set spy {}
    set labelled {}
    foreach b [lsort -integer $bands] {
        set chtop $bandtop($b)
        lassign [rl::tracks $b $spines] tr ntr
        dict for {n t} $tr {
            set yt [expr {$chtop - $t * $P(tp)}]
            set xs {}
            foreach r $risers { if {[lindex $r 0] eq $n && [lindex $r 4] == $b} { lappend xs [lindex $r 1] } }
            if {[dict exists $spines $n]} { lappend xs [dict get $spines $n] }
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 100}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + 100}]
            rl::rect metal3 $xa [expr {$yt - $P(tw) / 2}] $xb [expr {$yt + $P(tw) / 2}]
            foreach r $risers {
                lassign $r rn x y layer rb
                if {$rn ne $n || $rb != $b} continue
                set hw [expr {($layer eq "metal2" ? $P(rw2) : $P(rw4)) / 2}]
                set ye [expr {$y > $yt ? $yt - 40 : $yt + 40}]
                rl::rect $layer [expr {$x - $hw}] $ye [expr {$x + $hw}] $y
                if {$layer eq "metal2"} {
                    rl::via via2 metal2 metal3 $x $yt $P(v2) $P(v2e)
                } else {
                    rl::via via3 metal3 metal4 $x $yt $P(v3) $P(v3e)
                }
            }
            if {[dict exists $spines $n]} {
                rl::via via2 metal2 metal3 [dict get $spines $n] $yt $P(v2) $P(v2e)
                lappend spy($n) $yt
            }
            set pi [lsearch -exact -nocase $ports $n]
            if {$pi >= 0 && [lsearch -exact $labelled $n] < 0} {
                lappend labelled $n
                box values $xa [expr {$yt - $P(tw) / 2}] [expr {$xa + 200}] [expr {$yt + $P(tw) / 2}]
                label [lindex $ports $pi] c metal3
                port make [expr {$pi + 1}]
            }
        }
    }
    dict for {n x} $spines {
        set ys $spy($n)
        set hw [expr {$P(rw2) / 2}]
        rl::rect metal2 [expr {$x - $hw}] [expr {[tcl::mathfunc::min {*}$ys] - 40}] [expr {$x + $hw}] [expr {[tcl::mathfunc::max {*}$ys] + 40}]
    }
    foreach p $ports {
        if {[lsearch -exact -nocase $labelled $p] < 0} { error "layout: $top: port $p reaches no device" }
    }
}

proc rl::finish {} {
    variable top
    load $top
    select top cell
    file mkdir build/layout
    gds write build/layout/$top.gds
}

# ---- MIM capacitor array below the channel, in common centroid with a ring of dummy units ----
# rows: list of strings, the first nearest the channel; each letter names a group in `groups`
# (letter -> list of the netlist's capacitor instances, taken in order). The array gets a dummy
# row on each side and a dummy column at each end. Each active unit sends its top plate (met4)
# into the gap on its left and its bottom plate (the generator's met4 strip on its right) into the
# gap on its right: a jog in the space on the unit's channel side, then a straight riser in the
# gap, in a slot that lies farther from the unit's edge the farther its row is from the channel,
# so that no jog crosses a riser. Dummies have both plates on VSSA (shorted, so LVS drops them).
proc rl::cap_array {x0 rows groups dummynet} {
    variable P
    variable chbot
    variable masters
    variable top
    set R [llength $rows]
    set C [string length [lindex $rows 0]]
    set first [lindex [dict get $groups [string index [lindex $rows 0] 0]] 0]
    set d [rl::dev $first]
    set key [rl::master [dict get $d model] [expr {double([dict get $d w])}] [expr {double([dict get $d l])}] 1]
    set m $masters($key)
    lassign [dict get $m bbox] mx1 my1 mx2 my2
    set t [dict get $m top]
    set b [dict get $m bot]
    set cw [expr {$mx2 - $mx1}]
    set ch [expr {$my2 - $my1}]
    set edge 140
    set gapw [expr {2 * $edge + (2 * $R - 1) * $P(rp)}]
    set colp [expr {$cw + $gapw}]
    set space 440
    set rowp [expr {$ch + $space}]
    set ytop [expr {$chbot - $P(capmargin)}]
    # used groups
    array set next {}
    load $top
    for {set i 0} {$i < $R + 2} {incr i} {
        for {set j 0} {$j < $C + 2} {incr j} {
            set ox [expr {$x0 + $j * $colp}]
            set oy [expr {$ytop - $i * $rowp - $ch}]
            set pl [list 1 $ox $oy $mx1 $my1 $mx2 $my2]
            box values $ox $oy $ox $oy
            getcell [dict get $m cell] v
            set bv [box values]
            set ddx [expr {$ox - [lindex $bv 0]}]
            set ddy [expr {$oy - [lindex $bv 1]}]
            if {$ddx != 0} { move e $ddx }
            if {$ddy != 0} { move n $ddy }
            set xt [expr {[lindex $t 0] + 200}]
            set yt [expr {[lindex $t 1] + 100}]
            set xb [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
            set yb [expr {[lindex $b 1] + 100}]
            # the jog level: the middle of the space on the unit's channel side (local y below my1)
            set yj [expr {$my1 - $space / 2}]
            set dummy [expr {$i == 0 || $i == $R + 1 || $j == 0 || $j == $C + 1}]
            if {$dummy} {
                # short the plates: top plate to the strip at mid-height
                set ym [expr {($my1 + $my2) / 2}]
                rl::lrect $pl metal4 [expr {[lindex $t 2] - 100}] [expr {$ym - 60}] [lindex $b 2] [expr {$ym + 60}]
                if {$i == 0} {
                    rl::riser $pl $dummynet $xt $yt cap
                    rl::riser $pl $dummynet $xb $yb cap
                } else {
                    # to the dummy nearer the channel in an end column, or to the left one in the far row
                    if {$j == 0 || $j == $C + 1} {
                        rl::lrect $pl metal4 [lindex $b 0] [expr {[lindex $b 3] - $rowp}] [lindex $b 2] $yb
                    }
                    if {$i == $R + 1 && $j > 0} {
                        set ym2 [expr {$ym + 200}]
                        rl::lrect $pl metal4 [expr {[lindex $b 0] - $colp}] [expr {$ym2 - 60}] [expr {[lindex $t 0] + 150}] [expr {$ym2 + 60}]
                    }
                }
                continue
            }
            set letter [string index [lindex $rows [expr {$i - 1}]] [expr {$j - 1}]]
            if {![info exists next($letter)]} { set next($letter) 0 }
            set name [lindex [dict get $groups $letter] $next($letter)]
            if {$name eq ""} { error "layout: group $letter has too few units" }
            lappend ::rl::done $name
            incr next($letter)
            set nets [dict get [rl::dev $name] nets]
            lassign $nets ntop nbot
            # slots: top plate into the left gap, counted from the right edge of that gap;
            # bottom plate into the right gap, counted from its left edge
            set k [expr {$i - 1}]
            set xs_top [expr {$mx1 - $edge - $k * $P(rp)}]
            set xs_bot [expr {$mx2 + $edge + $k * $P(rp)}]
            set hw [expr {$P(rw4) / 2}]
            foreach {xs x0l y0l net} [list $xs_top $xt $yt $ntop $xs_bot $xb $yb $nbot] {
                rl::lrect $pl metal4 [expr {$x0l - $hw}] [expr {$yj - $hw}] [expr {$x0l + $hw}] $y0l
                rl::lrect $pl metal4 [expr {min($x0l, $xs) - $hw}] [expr {$yj - $hw}] [expr {max($x0l, $xs) + $hw}] [expr {$yj + $hw}]
                # up the gap to the array's channel-side edge (local y of row 0's far side)
                set yend [expr {$my1 - $i * $rowp}]
                rl::lrect $pl metal4 [expr {$xs - $hw}] $yend [expr {$xs + $hw}] [expr {$yj + $hw}]
                rl::riser $pl $net $xs $yend cap
            }
        }
    }
    foreach letter [dict keys $groups] {
        if {![info exists next($letter)] || $next($letter) != [llength [dict get $groups $letter]]} {
            error "layout: group $letter: [llength [dict get $groups $letter]] units, array holds [expr {[info exists next($letter)] ? $next($letter) : 0}]"
        }
    }
    return [expr {$x0 + ($C + 2) * $colp}]
}

proc rl::transistors {} {
    variable devs
    set out {}
    foreach d $devs { if {![string match *cap_mim* [dict get $d model]]} { lappend out [dict get $d name] } }
    return $out
}
