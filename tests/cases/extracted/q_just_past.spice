* hand-written extraction for the balance tests
.subckt cell p q vss
C0 p vss 1.000f
C1 q vss 1.101e-15
.ends cell
