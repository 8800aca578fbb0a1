comet_sar front end: sampled level, charge against voltage, bit and trim steps, droop
* Both halves get the same stimulus, which model/front_end.py writes into
* stimulus.inc with the times it reads back. The comparator sits on the top
* plates with its clock low, as between decisions.
.param vdd=1.2 vref=1.0
.include spice/array_routes.spice
.include spice/comet_sar.spice

vvdd vdd 0 {vdd}
vvref vref 0 {vref}
vbench bench 0 {vdd}

.include stimulus.inc

* input through the converter's own source impedance
rin_p vin_src vin_p 1k
rin_n vin_src vin_n 1k

* sampling edges through kit cells, as sar_ctrl drives them; the switch and
* trim pins only load their drivers, so plain sources with 1 ns edges serve
xtrack track track_src bench 0 sg13g2_buf_2
xtrack_b track_b track_src bench 0 sg13g2_inv_2
rsw8 sw8_src sw8 500
rsw7 sw7_src sw7 500
rsw6 sw6_src sw6 500
rsw5 sw5_src sw5 500
rsw4 sw4_src sw4 500
rsw3 sw3_src sw3 500
rsw2 sw2_src sw2 500
rsw1 sw1_src sw1 500
rsw0 sw0_src sw0 500
rtrim15 trim15_src trim15 500
rtrim14 trim14_src trim14 500
rtrim13 trim13_src trim13 500
rtrim12 trim12_src trim12 500
rtrim11 trim11_src trim11 500
rtrim10 trim10_src trim10 500
rtrim9 trim9_src trim9 500
rtrim8 trim8_src trim8 500
rtrim7 trim7_src trim7 500
rtrim6 trim6_src trim6 500
rtrim5 trim5_src trim5 500
rtrim4 trim4_src trim4 500
rtrim3 trim3_src trim3 500
rtrim2 trim2_src trim2 500
rtrim1 trim1_src trim1 500
rtrim0 trim0_src trim0 500

xhalf_p vin_p top_p sw8 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ track track_b vref vdd 0 comet_sar_half
xhalf_n vin_n top_n sw8 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ track track_b vref vdd 0 comet_sar_half

xclk_low cmp_clk_b bench 0 sg13g2_tielo
xcomparator top_p top_n cmp_clk_b cmp_p cmp_n vdd 0 comparator
xload_p load_p cmp_p vdd 0 sg13g2_inv_1
xload_n load_n cmp_n vdd 0 sg13g2_inv_1

* charge sweep: a bench switch ties each top plate to the ramp source while
* the sample switches are off, and the ramp current is integrated
vsweep_p sweep_src sweep_p 0
vsweep_n sweep_src sweep_n 0
ssweep_p sweep_p top_p sweep_ctl 0 bench_switch
ssweep_n sweep_n top_n sweep_ctl 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

.save v(top_p) v(top_n) i(vsweep_p) i(vsweep_n) v(vin_p) v(vin_n)
* trim nodes start at VREF, as after tracking, so that the operating point
* holds even where they float
.ic v(xhalf_p.x3)={vref} v(xhalf_p.x2)={vref} v(xhalf_p.x1)={vref} v(xhalf_p.x0)={vref}
.ic v(xhalf_n.x3)={vref} v(xhalf_n.x2)={vref} v(xhalf_n.x1)={vref} v(xhalf_n.x0)={vref}
.tran 10n {tstop} 0 {tmax}

.control
run
wrdata front_end_waves.txt v(top_p) v(top_n) i(vsweep_p) i(vsweep_n) v(vin_p) v(vin_n)
echo front_end_done = 1
.endc
.end
