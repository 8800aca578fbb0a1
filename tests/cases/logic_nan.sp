logic_nan: sar_ctrl alone on the kit's cards, reporting how far the transient gets
.param vdd=1.2 period=416.667n
.include build/synth/sar_ctrl.spice

vvdd vdd 0 {vdd}

* clock and reset as the convert bench drives them
vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
xclk clk clk_src vdd 0 sg13g2_buf_2
vrst rst_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+1n} {vdd})
xrst rst_n rst_src vdd 0 sg13g2_buf_1

* decisions that toggle every third period, so that every bit register sees both values
vdec dec_src 0 pulse(0 {vdd} {period} 1n 1n {1.5*period} {3*period})
xdecp cmp_p_b dec_src vdd 0 sg13g2_inv_1
xcmpp cmp_p cmp_p_b vdd 0 sg13g2_inv_1
xcmpn cmp_n dec_src vdd 0 sg13g2_inv_1

xlogic clk rst_n cmp_p cmp_n track track_b cmp_clk
+ swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vdd 0 sar_ctrl

.save v(clk) v(valid) v(cmp_clk)
.tran 10n {98*period}

.control
run
let stop_us = time[length(time)-1]*1e6
let planned_us = 98*416.667e-9*1e6
print stop_us planned_us
.endc
.end
