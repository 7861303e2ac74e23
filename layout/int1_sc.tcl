# int1_sc: the first integrator's capacitors and switches, drawn from the kit's generators
# Run from the project's root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int1_sc.tcl
# Writes build/layout/int1_sc.gds. Sizes and nets come from ip/int1_sc.spice.
source layout/lib.tcl
set spice [expr {[info exists ::env(INT1_SPICE)] ? $::env(INT1_SPICE) : "ip/int1_sc.spice"}]
rl::begin int1_sc $spice

# switches above the channel, in the netlist's order (top plate, Cs, Cr, reset)
foreach n [rl::transistors] { rl::place $n 0 }

# 36 units of 1 pF below it: 4 x 9 in common centroid (each group's units in pairs symmetric about
# the array's centre), a ring of dummy units around them.
#   A +Cs (4)  B -Cs (4)  C +Cr (2)  D -Cr (2)  E Ci on INP (12)  F Ci on INN (12)
set rows {
    EFEFAFEFE
    FEBCADBEF
    FEBDACBEF
    EFEFAFEFE
}
rl::cap_array 0 $rows [dict create \
    A [rl::names XCSP*] B [rl::names XCSN*] C [rl::names XCRP*] D [rl::names XCRN*] \
    E [rl::names XCIP*] F [rl::names XCIN*]] VSSA

rl::channel
rl::finish
quit -noprompt
