* merge case: a card the merger does not know (a behavioural source)
.subckt cell A B G VSS
B1 A B V=1
.ends cell
