* merge case: a two-finger pair device (one finger drawn swapped), a lone device, a shorted dummy,
* a finger of another width, a MIM unit, a resistor and a wire capacitance
.subckt cell A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=0.58 ps=4.58 w=10 l=1
X2 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X4 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=5 l=1
X5 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 A VSS VSS sky130_fd_pr__res_high_po_0p35 l=32
Cw0 A B 1.5e-16
.ends cell
