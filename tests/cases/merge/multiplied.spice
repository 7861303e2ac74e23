* merge case: a transistor that already carries m (not a flat extraction)
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=2
.ends cell
