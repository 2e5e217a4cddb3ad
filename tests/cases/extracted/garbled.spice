.subckt cell p q vss
C0 p vss one
.ends
