* merge case: a cell without .ends
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 w=10 l=1
