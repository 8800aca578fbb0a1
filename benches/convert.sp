comet_sar converting eight DC inputs
.param vdd=1.2 vref=1.0 period=416.667n vcm_in=0.5
.include spice/cdac_half_wires.spice
.include spice/comet_sar.spice
.include build/synth/sar_ctrl.spice

* supplies through package resistance
vvdd vdd_pin 0 {vdd}
rvdd vdd_pin vdd 2
vvref vref_pin 0 {vref}
rvref vref_pin vref 10
vbench bench 0 {vdd}

* board decoupling on VDD beside the macro pins
* Without it the 2 Ohm alone feeds the 30 flip-flops that switch at once on
* the edge that loads DOUT, and the step control stalls on node vdd.
xdecvdd vdd 0 cap_cmim w=80u l=80u

* 2.4 MHz clock, rising at half a period; reset released while the clock is high
vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
xclk clk clk_src bench 0 sg13g2_buf_2
vrst rst_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+1n} {vdd})
xrst rst_n rst_src bench 0 sg13g2_buf_1

* conversion k samples at (12k - 11) periods; each input moves six periods earlier
.param d1=-0.1 d2=0.3 d3=-0.5 d4=0.7 d5=-0.7 d6=0.5 d7=-0.3 d8=0.1
.param t2={7*period} t3={19*period} t4={31*period} t5={43*period}
.param t6={55*period} t7={67*period} t8={79*period} edge=10n
vsrcp srcp 0 pwl(0 {vcm_in+d1/2}
+ {t2} {vcm_in+d1/2} {t2+edge} {vcm_in+d2/2} {t3} {vcm_in+d2/2} {t3+edge} {vcm_in+d3/2}
+ {t4} {vcm_in+d3/2} {t4+edge} {vcm_in+d4/2} {t5} {vcm_in+d4/2} {t5+edge} {vcm_in+d5/2}
+ {t6} {vcm_in+d5/2} {t6+edge} {vcm_in+d6/2} {t7} {vcm_in+d6/2} {t7+edge} {vcm_in+d7/2}
+ {t8} {vcm_in+d7/2} {t8+edge} {vcm_in+d8/2})
vsrcn srcn 0 pwl(0 {vcm_in-d1/2}
+ {t2} {vcm_in-d1/2} {t2+edge} {vcm_in-d2/2} {t3} {vcm_in-d2/2} {t3+edge} {vcm_in-d3/2}
+ {t4} {vcm_in-d3/2} {t4+edge} {vcm_in-d4/2} {t5} {vcm_in-d4/2} {t5+edge} {vcm_in-d5/2}
+ {t6} {vcm_in-d5/2} {t6+edge} {vcm_in-d6/2} {t7} {vcm_in-d6/2} {t7+edge} {vcm_in-d7/2}
+ {t8} {vcm_in-d7/2} {t8+edge} {vcm_in-d8/2})
rinp srcp vinp 1k
rinn srcn vinn 1k

.include benches/comet_sar_dut.inc

.save v(srcp) v(srcn) v(vdd) v(vdd_pin) v(vref_pin) v(valid) v(clk) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vvdd) i(vvref)
+ v(xdut.top_p) v(xdut.top_n) v(xdut.cmp_clk) v(xdut.cmp_p) v(xdut.cmp_n)
.tran 10n {98*period}

* solver settings for the whole converter
* With the default abstol of 1 pA the PSP devices miss their current test at
* comparator edges and the run stops with "timestep too small". 1 nA moves a
* top plate by less than 10 uV per step. reltol 1e-3 halves the run time and
* gives the same codes as 1e-4 (see the design notes).
.option reltol=1e-3 abstol=1e-9

.control
run
let valid_mid = v(valid) - 0.5*v(vdd)
let vin_diff = v(srcp) - v(srcn)
let vddp = -v(vdd_pin)*i(vvdd)
let vrefp = -1.0*i(vvref)*v(vref_pin)
let k = 1
while k <= 8
  meas tran tvalid when valid_mid=0 rise=$&k
  let tread = tvalid + 100e-9
  let code = 0
  let bit = 9
  while bit >= 0
    meas tran level find v(dout$&bit) at=$&tread
    meas tran rail find v(vdd) at=$&tread
    if level > 0.5*rail
      let code = code + 2^bit
    end
    let bit = bit - 1
  end
  let tinput = tvalid - 10.5*416.667e-9
  meas tran vin find vin_diff at=$&tinput
  echo "vin_$&k = $&vin"
  echo "code_$&k = $&code"
  let k = k + 1
end
meas tran tfirst when valid_mid=0 rise=1
meas tran tlast when valid_mid=0 rise=8
meas tran pvdd avg vddp from=$&tfirst to=$&tlast
meas tran pvref avg vrefp from=$&tfirst to=$&tlast
let power_uw = (pvdd + pvref)*1e6
let vdd_power_uw = pvdd*1e6
let vref_power_uw = pvref*1e6
print power_uw vdd_power_uw vref_power_uw
wrdata convert_waves.txt v(xdut.top_p) v(xdut.top_n) v(xdut.cmp_clk) v(xdut.cmp_p) v(xdut.cmp_n) v(clk) v(valid)
.endc
.end
