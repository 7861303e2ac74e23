# int1_sc: the first integrator's capacitors and switches, drawn from the kit's generators
# Run from the project's root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int1_sc.tcl
# Writes build/layout/int1_sc.gds. Sizes and nets come from ip/int1_sc.spice.
source layout/lib.tcl
set spice [expr {[info exists ::env(INT1_SPICE)] ? $::env(INT1_SPICE) : "ip/int1_sc.spice"}]
rl::begin int1_sc $spice

# switches above the channel: the choppers first, then the rest in the netlist's order (top plate,
# Cs, Cr, reset). A swap moves what lies on an OTA input to the other summing node, so a chop gate
# that coupled more into one input than the other would leave a charge every clock (an offset).
# Placed first, INP and INN take the channel's first tracks, far from the chop gates' tracks
# (clocks go below the quiet tracks); the input chopper goes INP's four switches, then INN's, each
# four in the order CHA, CHX, CHAB, CHXB, so the chop gates' risers cross both tracks alike.
set chop_in {XCI1N XCI4N XCI1P XCI4P XCI2N XCI3N XCI2P XCI3P}
foreach n $chop_in { rl::place $n 0 }
foreach n [rl::transistors] {
    if {![string match XCI* $n] && ![string match XCO* $n]} { rl::place $n 0 }
}
foreach n [rl::names XCO*] { rl::place $n 0 }

# 36 units of 1 pF below it: 4 x 9 in common centroid (each group's units in pairs symmetric about
# the array's centre), a ring of dummy units around them.
#   A +Cs (4)  B -Cs (4)  C +Cr (2)  D -Cr (2)  E Ci on INP (12)  F Ci on INN (12)
# Each gap between columns carries the left units' bottom plates and the right units' top plates,
# and the far row's two run side by side the whole height: every row's neighbour pairs are
# balanced between the halves (A|F against B|E and so on), so a switched bottom plate couples
# alike into both summing nodes. (An earlier order put +Cs's bottom plate beside INN alone: 13 fF,
# which moved x1 by 0.5 mV at each phase change; design failures, integrators.)
set rows {
    FFEEEEFFF
    EABCFBADE
    EDABFCBAE
    FFFEEEEFF
}
# the clocks, reset and the switched bottom plates on tracks of their own, apart from the summing
# nodes and the top plates
set rl::noisy {P1 P1B P1D P1DB P2 P2B P2D P2DB CHA CHAB CHX CHXB RST RSTB B BB SPB SNB RPB RNB}
rl::cap_array 0 $rows [dict create \
    A [rl::names XCSP*] B [rl::names XCSN*] C [rl::names XCRP*] D [rl::names XCRN*] \
    E [rl::names XCIP*] F [rl::names XCIN*]] VSSA

rl::channel
rl::finish
quit -noprompt
