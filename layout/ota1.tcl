# ota1: the first integrator's OTA, drawn from the kit's generators
# Run from the project's root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota1.tcl
# Writes build/layout/ota1.gds. Sizes and nets come from ip/ota1.spice. Bands of two rows about their
# own channel; matched halves interdigitated (ABBA) with a dummy at each end of a group; each sink
# and load leg beside its own degeneration resistor.
source layout/lib.tcl
set spice [expr {[info exists ::env(OTA1_SPICE)] ? $::env(OTA1_SPICE) : "ip/ota1.spice"}]
rl::begin ota1 $spice

# halves a and b in ABBA order between two dummies like the first of a
proc group {a b net} {
    set like [lindex [lindex $a 0] 0]
    return [concat [list [list dummy $like $net]] [rl::abba $a $b] [list [list dummy $like $net]]]
}
# legs: transistor k followed by its resistor k
proc legs {mos res} {
    set out {}
    foreach m $mos r $res { lappend out "$m $r" }
    return $out
}
proc flat {items} {
    set out {}
    foreach it $items { if {[llength $it] == 2} { lappend out {*}$it } else { lappend out $it } }
    return $out
}

# halves a and b in ABBA order over two rows (split at a quad, so each row holds as many of each),
# a dummy at each row's outer end
proc group2 {a b net} {
    set like [lindex [lindex $a 0] 0]
    set seq [rl::abba $a $b]
    set cut [expr {4 * (([llength $seq] / 2 + 3) / 4)}]
    set r1 [concat [list [list dummy $like $net]] [flat [lrange $seq 0 [expr {$cut - 1}]]]]
    set r2 [concat [flat [lrange $seq $cut end]] [list [list dummy $like $net]]]
    return [list $r1 $r2]
}

set pair  [group [rl::names {XMIP[0-9]*}] [rl::names {XMIN[0-9]*}] VDDA]
set tail  [rl::names {XMST[0-9]*}]
lassign [group2 [legs [rl::names {XMSN[0-9]*}] [rl::names {XRSN[0-9]*}]] \
                [legs [rl::names {XMSP[0-9]*}] [rl::names {XRSP[0-9]*}]] VSSA] sink1 sink2
lassign [group2 [legs [rl::names {XMLN[0-9]*}] [rl::names {XRLN[0-9]*}]] \
                [legs [rl::names {XMLP[0-9]*}] [rl::names {XRLP[0-9]*}]] VDDA] load1 load2
set casc  [concat [rl::abba [rl::names XMCPN] [rl::names XMCPP]] [rl::abba [rl::names XMCNN] [rl::names XMCNP]]]
set named {}
foreach it [concat $pair $tail $sink1 $sink2 $load1 $load2 $casc] { if {[llength $it] == 1} { lappend named $it } }
# bias, CMFB and the rest: transistors split over the last band, capacitors (row 1 only) and
# resistors beside the cascodes' band
set restt {}
set restc {}
foreach n [rl::others $named] {
    if {[string match *fet* [dict get [rl::dev $n] model]]} { lappend restt $n } else { lappend restc $n }
}
set h [expr {[llength $restt] / 2}]

# the CMFB's clocks on tracks of their own: beside VBNC and VBPC they kicked the cascodes' bias
# by some 30 fF each (design failures, integrators)
set rl::noisy {P1 P1B P2 P2B}
rl::plan [list \
    [list [concat $pair $tail] $sink1] \
    [list $sink2 $load1] \
    [list [concat $load2 $casc] $restc] \
    [list [lrange $restt 0 [expr {$h - 1}]] [lrange $restt $h end]] ]

rl::channel
rl::finish
quit -noprompt
