comet_sar converting eight DC inputs
.param vdd=1.2 vref=1.0 period=416.667n vcm_in=0.5 conversions=8
.csparam conversions={conversions}
.include spice/array_routes.spice
.include spice/comet_sar.spice
.include build/synth/sar_ctrl.spice

* supplies; power is read from the currents of these sources, sar_ctrl
* on VDDD at the same voltage as VDD
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvref vref 0 {vref}
vbench bench 0 {vdd}

* 2.4 MHz clock, rising at half a period; reset released while the clock is high
vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
xclk clk clk_src bench 0 sg13g2_buf_2
vrst rst_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+1n} {vdd})
xrst rst_n rst_src bench 0 sg13g2_buf_1

* conversion k tracks from (12k - 12) to (12k - 11) periods, and its input is
* applied as its tracking starts, so that every input stays constant through
* its own conversion
.param d1=-0.13 d2=0.39 d3=-0.66 d4=0.92 d5=-0.92 d6=0.66 d7=-0.39 d8=0.13
.param t2={12*period} t3={24*period} t4={36*period} t5={48*period}
.param t6={60*period} t7={72*period} t8={84*period} edge=10n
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

* time step limit while the comparator decides
.include benches/step_limit.inc

.include benches/comet_sar_dut.inc

.save v(srcp) v(srcn) v(vdd) v(vddd) v(vref) v(valid) v(clk) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vvdd) i(vvddd) i(vvref)
+ v(xdut.top_p) v(xdut.top_n) v(xdut.cmp_clk) v(xdut.cmp_p) v(xdut.cmp_n)
* convert_run.py names the enable of sar_ctrl's clock gate from the cell netlist
.save v(xdut.xlogic.cmp_clk_enable)
* the last VALID rises at (12 conversions - 1) periods and is read 100 ns later
.tran 10n {(12*conversions-0.55)*period}

.control
run
let valid_mid = v(valid) - 0.5*v(vdd)
let vin_diff = v(srcp) - v(srcn)
let vddp = -v(vdd)*i(vvdd)
let vdddp = -v(vddd)*i(vvddd)
let vrefp = -v(vref)*i(vvref)
* every measure is preset, because a failed meas keeps its last value
let k = 1
while k <= conversions
  let tvalid = -1
  meas tran tvalid when valid_mid=0 rise=$&k
  if tvalid lt 0
    echo "conversion $&k: no VALID edge"
  else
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
      if level gt 0.5*v(vdd)[0]
        let code = code + 2^bit
      end
      let bit = bit - 1
    end
    let vin = -9
    let tinput = tvalid - 10.5*416.667e-9
    meas tran vin find vin_diff at=$&tinput
    if missing gt 0 | vin lt -5
      echo "conversion $&k: code or input not read"
    else
      echo "vin_$&k = $&vin"
      echo "code_$&k = $&code"
    end
  end
  let k = k + 1
end
let tfirst = -1
let tlast = -1
meas tran tfirst when valid_mid=0 rise=1
meas tran tlast when valid_mid=0 rise=$&conversions
if tfirst lt 0 | tlast lt 0
  echo "power: fewer conversions than asked for"
else
  meas tran pvdd avg vddp from=$&tfirst to=$&tlast
  meas tran pvddd avg vdddp from=$&tfirst to=$&tlast
  meas tran pvref avg vrefp from=$&tfirst to=$&tlast
  let power_uw = (pvdd + pvddd + pvref)*1e6
  let vdd_power_uw = pvdd*1e6
  let vddd_power_uw = pvddd*1e6
  let vref_power_uw = pvref*1e6
  print power_uw vdd_power_uw vddd_power_uw vref_power_uw
end
* simulator effort, for the CPU record (not figures: the names have spaces)
rusage all
wrdata convert_waves.txt v(xdut.top_p) v(xdut.top_n) v(xdut.cmp_clk) v(xdut.cmp_p) v(xdut.cmp_n) v(clk) v(valid)
wrdata clock_gate.txt v(clk) v(xdut.xlogic.cmp_clk_enable) v(xdut.cmp_clk)
.endc
.end
