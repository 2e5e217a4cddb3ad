* hand-written extraction for the balance tests
.subckt cell p q vss
C0 p vss 1.000f
C1 q vss 1.099f
C2 p q 0.2f
.ends cell
