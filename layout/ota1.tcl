# ota1: the first integrator's OTA, drawn from the kit's generators
# Run from the project's root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota1.tcl
# Writes build/layout/ota1.gds. Sizes and nets come from ip/ota1.spice.
source layout/lib.tcl
set spice [expr {[info exists ::env(OTA1_SPICE)] ? $::env(OTA1_SPICE) : "ip/ota1.spice"}]
rl::begin ota1 $spice

# row 0: the input pair interdigitated (ABBA) between dummies, then the tail and the PMOS loads
set inp [rl::names XMIP*]
set inn [rl::names XMIN*]
rl::dummy [lindex $inp 0] 0 VDDA
foreach n [rl::abba $inp $inn] { rl::place $n 0 }
rl::dummy [lindex $inp 0] 0 VDDA
foreach n [rl::names XMT*] { rl::place $n 0 }
foreach n [rl::abba [rl::names XMSPN*] [rl::names XMSPP*]] { rl::place $n 0 }
foreach n [rl::abba [rl::names XMCPN*] [rl::names XMCPP*]] { rl::place $n 0 }

# row 1: the NMOS sinks interdigitated between dummies, their cascodes, then the rest
set sn [rl::names {XMSN[0-9]*}]
set sp [rl::names {XMSP[0-9]*}]
rl::dummy [lindex $sn 0] 1 VSSA
foreach n [rl::abba $sn $sp] { rl::place $n 1 }
rl::dummy [lindex $sn 0] 1 VSSA
foreach n [rl::abba [rl::names XMCNN*] [rl::names XMCNP*]] { rl::place $n 1 }
rl::rest

rl::channel
rl::finish
quit -noprompt
