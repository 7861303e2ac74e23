rolux: cases from the second review of the plan
===============================================

Two cases found by reading the plan and the specification held for the plan as it was written.
Both were dealt with by changing the plan before any circuit was built; the changes are in the
project's signal-chain conventions ("rolux signal chain: conventions that every block keeps",
section "Changes to the plan"), and the project's review table ("rolux review table") names what
covers each.

Case 1: the sampler's charge through the string's tap offsets the zero-current code
-----------------------------------------------------------------------------------

The plan took VTIA from a tap of the feedback string. The swap sampler draws about 1 pC from VTIA
every half clock; with the tap up to about 4.8 kohm from the op-amp's output at the slow corner, the
dips that this charge makes are corrected by the loop only on average, so the level that the
sampler sees sits a few mV high. That is a systematic offset near -200 nA, about half of the trim
range, on top of the random offset that the trim must take, and a static offset bench would not
show it.

Now the taps select the op-amp's inverting input (Cf is returned there too), and the sampler sits
on the op-amp's output, so no sampler charge flows through the string. What remains is the
op-amp's own recovery from the sampler's load within each phase. The whole-circuit bench prints the
zero-current code's offset as an input current (``dc_step.offset_low_na``), which holds every
systematic offset of the channel, clocked ones included. Budgeting that residue and passing it to
the model waits for the model; it stands on the pending list.

Case 2: the corner row's ideal code was taken from VTIA itself
--------------------------------------------------------------

The plan measured Rt as the change of V(VTIA) over the 10 uA step. Any gain error of the TIA or
the sampler then moves the measured Rt and the converted code together, so the corner row would
report no error where the code is off by more than the 1 % limit.

Now Rt comes from the resistor alone: before the transient, the deck forces 10 uA through a copy
of the string cell (``rfstring``) at the same corner, reads R(Tk to B) for every code, picks the
factory code nearest 25 kohm and uses that R as the corner's Rt. The bench prints the V(VTIA)-based
figure beside it (``dc_step.rt_from_vtia_ohm``), so the gain error that the old method would have
hidden can be read.
