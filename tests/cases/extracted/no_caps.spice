.subckt cell p q vss
R0 p q 1k
.ends
