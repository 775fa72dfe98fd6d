md_phase transistor-level bench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/spice/md_phase.spice

* logic supply
vvddd vddd_pin 0 {vddd}
vpin vddd_pin vddd 0

* 3.2 MHz clock, reset for the first 200 ns, run high, each through 100 Ohm
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 155.25n 312.5n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 200n 0 201n {vddd})
rrst rst_src rst_n 100
vrun run_src 0 {vddd}
rrun run_src run 100

xdut vddd 0 clk rst_n run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 tick md_phase

.control
save v(vddd) i(vpin) v(tick) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
tran 1n 12u 0 10n
meas tran supply avg v(vddd) from=0 to=12u
meas tran ipin avg i(vpin) from=1u to=11u
let threshold = supply/2

* threshold crossings of every output
let ph_changes = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let high = v(ph$bit) gt threshold
  let last = length(high) - 1
  let ph_changes = ph_changes + last*mean(abs(high[1,last] - high[0,last-1]))
end
let high = v(tick) gt threshold
let last = length(high) - 1
let tick_changes = last*mean(abs(high[1,last] - high[0,last-1]))

* A period of 32 clocks is 10 us. ph8 rises on the first step and again a period
* later, and ph15 is high for half a period.
meas tran ph8_first when v(ph8)=threshold rise=1
meas tran ph8_second when v(ph8)=threshold rise=2
meas tran ph15_rise when v(ph15)=threshold rise=1
meas tran ph15_fall when v(ph15)=threshold fall=1
let ph8_period_us = (ph8_second - ph8_first)*1e6
let ph15_high_us = (ph15_fall - ph15_rise)*1e6

* 38 rising clock edges after reset, one step each
let steps = 38
let sequence_ok = (ph_changes eq steps) & (tick_changes eq steps) & (abs(ph8_period_us - 10) lt 0.01) & (abs(ph15_high_us - 5) lt 0.01)
let idd_ua = ipin*1e6
print ph_changes tick_changes ph8_period_us ph15_high_us sequence_ok idd_ua
.endc
.end
