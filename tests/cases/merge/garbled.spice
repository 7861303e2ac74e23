* merge case: a transistor parameter that is not name=value
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd 20.58 w=10 l=1
.ends cell
