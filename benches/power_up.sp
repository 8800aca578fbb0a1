comet_sar power-up with VREF ahead of VDD
.param vdd=1.2 vref=1.0 period=416.667n vcm_in=0.5 vin_diff=0.3
.include spice/array_routes.spice
.include spice/comet_sar.spice
.include build/synth/sar_ctrl.spice

* VREF settles first, VDD ramps 2 us later, inputs follow VDD
* no series resistance on the supplies, as in the convert bench
vvref vref 0 pwl(0 0 1u {vref})
vvdd vdd 0 pwl(0 0 3u 0 5u {vdd})
vvddd vddd 0 pwl(0 0 3u 0 5u {vdd})
vbench bench 0 pwl(0 0 3u 0 5u {vdd})
vsrcp srcp 0 pwl(0 0 6u 0 7u {vcm_in+vin_diff/2})
vsrcn srcn 0 pwl(0 0 6u 0 7u {vcm_in-vin_diff/2})
rinp srcp vinp 1k
rinn srcn vinn 1k

* clock runs from the start; reset is released at 8.2 us, while the clock is high
vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
xclk clk clk_src bench 0 sg13g2_buf_2
vrst rst_src 0 pwl(0 0 {19.7*period} 0 {19.7*period+1n} {vdd})
xrst rst_n rst_src bench 0 sg13g2_buf_1

* time points every 100 ps for 7 ns after each rising clock edge
* The comparator latch regenerates within a few hundred ps. Longer steps let the
* integration damp that mode, so small inputs stay undecided or come out inverted.
vgrid grid 0 pwl(0 0
+ {period/2+0.5n} 0 {period/2+0.6n} 1 {period/2+0.7n} 0 {period/2+0.8n} 1 {period/2+0.9n} 0 {period/2+1.0n} 1 {period/2+1.1n} 0 {period/2+1.2n} 1
+ {period/2+1.3n} 0 {period/2+1.4n} 1 {period/2+1.5n} 0 {period/2+1.6n} 1 {period/2+1.7n} 0 {period/2+1.8n} 1 {period/2+1.9n} 0 {period/2+2.0n} 1
+ {period/2+2.1n} 0 {period/2+2.2n} 1 {period/2+2.3n} 0 {period/2+2.4n} 1 {period/2+2.5n} 0 {period/2+2.6n} 1 {period/2+2.7n} 0 {period/2+2.8n} 1
+ {period/2+2.9n} 0 {period/2+3.0n} 1 {period/2+3.1n} 0 {period/2+3.2n} 1 {period/2+3.3n} 0 {period/2+3.4n} 1 {period/2+3.5n} 0 {period/2+3.6n} 1
+ {period/2+3.7n} 0 {period/2+3.8n} 1 {period/2+3.9n} 0 {period/2+4.0n} 1 {period/2+4.1n} 0 {period/2+4.2n} 1 {period/2+4.3n} 0 {period/2+4.4n} 1
+ {period/2+4.5n} 0 {period/2+4.6n} 1 {period/2+4.7n} 0 {period/2+4.8n} 1 {period/2+4.9n} 0 {period/2+5.0n} 1 {period/2+5.1n} 0 {period/2+5.2n} 1
+ {period/2+5.3n} 0 {period/2+5.4n} 1 {period/2+5.5n} 0 {period/2+5.6n} 1 {period/2+5.7n} 0 {period/2+5.8n} 1 {period/2+5.9n} 0 {period/2+6.0n} 1
+ {period/2+6.1n} 0 {period/2+6.2n} 1 {period/2+6.3n} 0 {period/2+6.4n} 1 {period/2+6.5n} 0 {period/2+6.6n} 1 {period/2+6.7n} 0 {period/2+6.8n} 1
+ {period/2+6.9n} 0 {period/2+7.0n} 1 {period/2+7.1n} 0 {period/2+7.2n} 1 {period/2+7.3n} 0 {period/2+7.4n} 1 {period/2+7.5n} 0 {period} 0
+ r=0)
rgrid grid 0 1meg

.include benches/comet_sar_dut.inc

.save v(vdd) v(vref) v(valid) i(vvdd) i(vvref) v(dout9) v(dout8) v(dout7) v(dout6)
+ v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.tran 10n {34*period}

.control
run
let ivref_ua = -i(vvref)*1e6
let ivdd_ua = -i(vvdd)*1e6
meas tran vref_before_vdd_ua avg ivref_ua from=1.5u to=3u
meas tran vref_peak_ua max ivref_ua from=1.5u to=8u
meas tran vref_min_ua min ivref_ua from=1.5u to=8u
meas tran vdd_peak_ua max ivdd_ua from=3u to=8u
let valid_mid = v(valid) - 0.5*v(vdd)
let trelease = 19.7*416.667e-9
let tvalid = -1
meas tran tvalid when valid_mid=0 rise=1 td=$&trelease
let tread = tvalid + 100e-9
let code = 0
let missing = 0
let bit = 9
while bit >= 0
  let level = -1
  meas tran level find v(dout$&bit) at=$&tread
  if level lt -0.5
    let missing = 1
  end
  if level gt 0.5*v(vdd)[length(v(vdd))-1]
    let code = code + 2^bit
  end
  let bit = bit - 1
end
print vref_before_vdd_ua vref_peak_ua vref_min_ua vdd_peak_ua
if tvalid gt 0 & missing eq 0
  let first_code = code
  let first_valid_us = tvalid*1e6
  print first_valid_us first_code
else
  echo "no conversion after RST_N"
end
wrdata power_up_waves.txt ivref_ua ivdd_ua v(vdd) v(vref) v(valid)
.endc
.end
