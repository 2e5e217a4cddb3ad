** hand-written netlist in the form xschem writes, for the size reader tests
.subckt latch clk inp inn outp outn p q vdd vss
XMin_p p inp tail vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
XMin_q q inn tail vss sg13_lv_nmos w=8e-6 l=500n ng=4 m=1
XMpre_p p clk vdd vdd sg13_lv_pmos
+ w=0.5u l=0.13u ng=1 m=1
.ends
