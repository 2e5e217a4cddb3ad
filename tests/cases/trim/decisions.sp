* flip point of the schematic at ff_hot judged on the first, second and third decision, at the middle code
.lib cornerMOSlv.lib mos_ff
.include ../../../build/netlist/trng.spice
.temp 125
.param vdd=1.32 dtest=0
xdut clk inp inn trim_c0 trim_c1 trim_c2 trim_c3 trim_cb0 trim_cb1 trim_cb2 trim_cb3 trim_f0 trim_f1 trim_f2 trim_f3 trim_f4 trim_f5 out outb vdd 0 trng
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 5n 20p 20p 4.98n 10n)
Vinp inp 0 {vdd+dtest/2}
Vinn inn 0 {vdd-dtest/2}
Cout out 0 10f
Coutb outb 0 10f
.param trim_coarse=8 trim_fine=0
Vtrim_c0 trim_c0 0 {vdd*(floor(trim_coarse/1)-2*floor(trim_coarse/2))}
Vtrim_cb0 trim_cb0 0 {vdd*(1-(floor(trim_coarse/1)-2*floor(trim_coarse/2)))}
Vtrim_c1 trim_c1 0 {vdd*(floor(trim_coarse/2)-2*floor(trim_coarse/4))}
Vtrim_cb1 trim_cb1 0 {vdd*(1-(floor(trim_coarse/2)-2*floor(trim_coarse/4)))}
Vtrim_c2 trim_c2 0 {vdd*(floor(trim_coarse/4)-2*floor(trim_coarse/8))}
Vtrim_cb2 trim_cb2 0 {vdd*(1-(floor(trim_coarse/4)-2*floor(trim_coarse/8)))}
Vtrim_c3 trim_c3 0 {vdd*(floor(trim_coarse/8)-2*floor(trim_coarse/16))}
Vtrim_cb3 trim_cb3 0 {vdd*(1-(floor(trim_coarse/8)-2*floor(trim_coarse/16)))}
Vtrim_f0 trim_f0 0 {vdd*(floor((trim_fine+64*(trim_fine<0))/1)-2*floor((trim_fine+64*(trim_fine<0))/2))}
Vtrim_f1 trim_f1 0 {vdd*(floor((trim_fine+64*(trim_fine<0))/2)-2*floor((trim_fine+64*(trim_fine<0))/4))}
Vtrim_f2 trim_f2 0 {vdd*(floor((trim_fine+64*(trim_fine<0))/4)-2*floor((trim_fine+64*(trim_fine<0))/8))}
Vtrim_f3 trim_f3 0 {vdd*(floor((trim_fine+64*(trim_fine<0))/8)-2*floor((trim_fine+64*(trim_fine<0))/16))}
Vtrim_f4 trim_f4 0 {vdd*(floor((trim_fine+64*(trim_fine<0))/16)-2*floor((trim_fine+64*(trim_fine<0))/32))}
Vtrim_f5 trim_f5 0 {vdd*(floor((trim_fine+64*(trim_fine<0))/32)-2*floor((trim_fine+64*(trim_fine<0))/64))}
.option reltol=1e-4
.control
set num_threads=1
* the input is held from the start, so each decision sees it
foreach at 9.9n 19.9n 29.9n
  let lo = -0.03
  let hi = 0.03
  let step = 0
  while step < 14
    let mid = (lo + hi) / 2
    alterparam dtest = $&mid
    reset
    tran 5p $at 0 10p
    meas tran decision find v(out) at=$at
    set decision = $&decision
    setplot const
    if $decision > 0.66
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let flip = (lo + hi) / 2 * 1000
  echo decision $at flip $&flip
end
.endc
.end
