* misbal_core
.subckt misbal_core A B
r1 A B 1k
.ends misbal_core
