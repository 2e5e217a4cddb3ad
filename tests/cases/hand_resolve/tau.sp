* resolve time of the schematic at tt for inputs of 1, 10 and 100 mV
.lib cornerMOSlv.lib mos_tt
.include ../../../build/netlist/trng.spice
.param vdd=1.2 dpre=-0.04 dtest=0.001
xdut clk inp inn out outb vdd 0 trng
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 5n 20p 20p 4.98n 10n)
Vinp inp 0 pwl(0 {vdd+dpre/2} 12.5n {vdd+dpre/2} 12.52n {vdd+dtest/2})
Vinn inn 0 pwl(0 {vdd-dpre/2} 12.5n {vdd-dpre/2} 12.52n {vdd-dtest/2})
Cout out 0 10f
Coutb outb 0 10f
.option reltol=1e-4
.control
set num_threads=1
foreach dv 1e-3 1e-2 1e-1
  alterparam dtest = $dv
  reset
  tran 2p 20n 0 2p
  meas tran tclk when v(clk)=0.6 rise=2
  meas tran tout when v(out)=1.08 rise=1 from=15n
  let d = tout - tclk
  echo resolve $dv $&d
end
.endc
.end
