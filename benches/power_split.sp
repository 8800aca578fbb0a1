comet_sar idle current of each supply with the clock stopped
.param vdd=1.2 vref=1.0 vcm_in=0.5 vin_diff=0.39
.include spice/array_routes.spice
.include spice/comet_sar.spice
.include build/synth/sar_ctrl.spice

vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvref vref 0 {vref}
vbench bench 0 {vdd}

* four clock periods after reset, so that every latch has been clocked, then
* the clock stops low: sar_ctrl holds its state in the conversion, the
* comparator rests in reset and the DAC is static
.param period=416.667n
vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period} 4)
xclk clk clk_src bench 0 sg13g2_buf_2
vrst rst_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+1n} {vdd})
xrst rst_n rst_src bench 0 sg13g2_buf_1
vsrcp srcp 0 {vcm_in+vin_diff/2}
vsrcn srcn 0 {vcm_in-vin_diff/2}
rinp srcp vinp 1k
rinn srcn vinn 1k

.include benches/comet_sar_dut.inc

.save v(vdd) v(vddd) v(vref) i(vvdd) i(vvddd) i(vvref)
.tran 10n 4u

.control
run
let pvdd = -v(vdd)*i(vvdd)
let pvddd = -v(vddd)*i(vvddd)
let pvref = -v(vref)*i(vvref)
meas tran idle_vdd avg pvdd from=3u to=4u
meas tran idle_vddd avg pvddd from=3u to=4u
meas tran idle_vref avg pvref from=3u to=4u
let idle_vdd_nw = idle_vdd*1e9
let idle_vddd_nw = idle_vddd*1e9
let idle_vref_nw = idle_vref*1e9
print idle_vdd_nw idle_vddd_nw idle_vref_nw
.endc
.end
