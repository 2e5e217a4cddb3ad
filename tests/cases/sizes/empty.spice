** no devices
.subckt empty a b
.ends
