* rfstring: tapped res_high_po feedback string of the transresistance stage.
* A -[1 step]- T0 -[step]- T1 ... T15 -[rest]- B (project signal-chain conventions, section
* "Transimpedance stage"). All segments are one repeated unit so that the steps match each other:
*   unit = res_high_po W = 5.73 um, L = 3.435 um: 267.4 ohm at tt, 27 C (head 58.8 + body 208.6).
*   one step = 1 unit = 1.0695 % of R(T0 -> B); rest (T15 -> B) = 78 units + 2 units in parallel
*   = 78.5 units, so R(T0 -> B) = 93.5 units = 25.0 kohm and R(A -> B) = 94.5 units.
* The widest standard width keeps the contact head (no temperature coefficient, +-12.5 % at the res
* corners) at 22 % of a unit; the body (+514 ppm/C, +13.8/-14.8 % at res high/low) is the rest.
* Corners (R(T0 -> B) with 10 uA forced into A and B held at 0.8 V, one operating point each):
*   tt 27 C 24995 ohm (-0.02 %); res high, 70 C 28861 (+15.4 %); res high, 0 C 28044 (+12.2 %);
*   res low, 0 C 21256 (-15.0 %). The temperature coefficient of a unit is about 0.78 x 514 ppm/C =
*   400 ppm/C (the head has none). The factory code picks the tap nearest 25.0 k: 13, 10 and 0.
* Body terminals sit on the substrate (global ground): the string has no supply port.
.subckt rfstring A T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B
XRA A T0 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ one step above T0: IIN end, keeps A off the input node
XRS0 T0 T1 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T0 -> T1: one unit
XRS1 T1 T2 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T1 -> T2: one unit
XRS2 T2 T3 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T2 -> T3: one unit
XRS3 T3 T4 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T3 -> T4: one unit
XRS4 T4 T5 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T4 -> T5: one unit
XRS5 T5 T6 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T5 -> T6: one unit
XRS6 T6 T7 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T6 -> T7: one unit
XRS7 T7 T8 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T7 -> T8: one unit
XRS8 T8 T9 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T8 -> T9: one unit
XRS9 T9 T10 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T9 -> T10: one unit
XRS10 T10 T11 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T10 -> T11: one unit
XRS11 T11 T12 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T11 -> T12: one unit
XRS12 T12 T13 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T12 -> T13: one unit
XRS13 T13 T14 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T13 -> T14: one unit
XRS14 T14 T15 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ step T14 -> T15: one unit
XRR0 T15 R1 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 1 of 78
XRR1 R1 R2 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 2 of 78
XRR2 R2 R3 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 3 of 78
XRR3 R3 R4 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 4 of 78
XRR4 R4 R5 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 5 of 78
XRR5 R5 R6 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 6 of 78
XRR6 R6 R7 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 7 of 78
XRR7 R7 R8 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 8 of 78
XRR8 R8 R9 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 9 of 78
XRR9 R9 R10 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 10 of 78
XRR10 R10 R11 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 11 of 78
XRR11 R11 R12 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 12 of 78
XRR12 R12 R13 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 13 of 78
XRR13 R13 R14 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 14 of 78
XRR14 R14 R15 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 15 of 78
XRR15 R15 R16 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 16 of 78
XRR16 R16 R17 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 17 of 78
XRR17 R17 R18 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 18 of 78
XRR18 R18 R19 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 19 of 78
XRR19 R19 R20 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 20 of 78
XRR20 R20 R21 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 21 of 78
XRR21 R21 R22 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 22 of 78
XRR22 R22 R23 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 23 of 78
XRR23 R23 R24 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 24 of 78
XRR24 R24 R25 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 25 of 78
XRR25 R25 R26 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 26 of 78
XRR26 R26 R27 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 27 of 78
XRR27 R27 R28 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 28 of 78
XRR28 R28 R29 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 29 of 78
XRR29 R29 R30 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 30 of 78
XRR30 R30 R31 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 31 of 78
XRR31 R31 R32 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 32 of 78
XRR32 R32 R33 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 33 of 78
XRR33 R33 R34 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 34 of 78
XRR34 R34 R35 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 35 of 78
XRR35 R35 R36 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 36 of 78
XRR36 R36 R37 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 37 of 78
XRR37 R37 R38 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 38 of 78
XRR38 R38 R39 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 39 of 78
XRR39 R39 R40 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 40 of 78
XRR40 R40 R41 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 41 of 78
XRR41 R41 R42 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 42 of 78
XRR42 R42 R43 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 43 of 78
XRR43 R43 R44 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 44 of 78
XRR44 R44 R45 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 45 of 78
XRR45 R45 R46 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 46 of 78
XRR46 R46 R47 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 47 of 78
XRR47 R47 R48 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 48 of 78
XRR48 R48 R49 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 49 of 78
XRR49 R49 R50 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 50 of 78
XRR50 R50 R51 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 51 of 78
XRR51 R51 R52 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 52 of 78
XRR52 R52 R53 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 53 of 78
XRR53 R53 R54 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 54 of 78
XRR54 R54 R55 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 55 of 78
XRR55 R55 R56 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 56 of 78
XRR56 R56 R57 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 57 of 78
XRR57 R57 R58 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 58 of 78
XRR58 R58 R59 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 59 of 78
XRR59 R59 R60 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 60 of 78
XRR60 R60 R61 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 61 of 78
XRR61 R61 R62 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 62 of 78
XRR62 R62 R63 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 63 of 78
XRR63 R63 R64 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 64 of 78
XRR64 R64 R65 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 65 of 78
XRR65 R65 R66 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 66 of 78
XRR66 R66 R67 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 67 of 78
XRR67 R67 R68 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 68 of 78
XRR68 R68 R69 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 69 of 78
XRR69 R69 R70 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 70 of 78
XRR70 R70 R71 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 71 of 78
XRR71 R71 R72 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 72 of 78
XRR72 R72 R73 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 73 of 78
XRR73 R73 R74 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 74 of 78
XRR74 R74 R75 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 75 of 78
XRR75 R75 R76 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 76 of 78
XRR76 R76 R77 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 77 of 78
XRR77 R77 RH 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: series unit 78 of 78
XRH1 RH B 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: half unit, two units in parallel (a)
XRH2 RH B 0 sky130_fd_pr__res_high_po W=5.73 L=3.435 $ rest: half unit, two units in parallel (b)
.ends rfstring
