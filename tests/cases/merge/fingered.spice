* merge case: a transistor with nf, which the merged card would not carry
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1 nf=2
.ends cell
