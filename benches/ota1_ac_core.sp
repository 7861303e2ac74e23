ota1_ac (drawn core): extracted OTA1 loop gain in the integrating phase, loaded by the extracted int1_sc
.include $ROOT/benches/ota1_ac_loop.inc

* bias: the 5 uA that the bias cell sinks from IB1, as a bench source with 10 Mohm (only the drawn
* cells are in this configuration; the models configuration's ota1_ac has the real bias cell)
IB1S ib1 0 5u
RB1S ib1 0 10Meg

* next stage in P2: int2's Cs2 is off int1's outputs, which see only its open P1 switches and the
* wire to them: a bench estimate of 20 fF each (the models configuration's ota1_ac has int2_sc itself)
CN2P o1p 0 20f
CN2N o1n 0 20f
.end
