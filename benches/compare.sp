comparator decision at half-LSB overdrive from DAC-sized sources
.param vdd=1.2 vcm=0.5
.param period=416.7n overdrive=0.85m

vdd vdd 0 {vdd}

* clock through two kit inverters, rising edges at 1, 2, 3 and 4 periods
vck ck_src 0 pulse(0 {vdd} {period} 0.1n 0.1n {period/2-0.1n} {period})
xck1 clk_b ck_src vdd 0 sg13g2_inv_1
xck2 clk clk_b vdd 0 sg13g2_inv_2

* overdrive sign -, +, -, +, changed 20 ns after each falling edge
vsp src_p 0 pwl(0 {vcm-overdrive/2}
+ {1.5*period+20n} {vcm-overdrive/2} {1.5*period+21n} {vcm+overdrive/2}
+ {2.5*period+20n} {vcm+overdrive/2} {2.5*period+21n} {vcm-overdrive/2}
+ {3.5*period+20n} {vcm-overdrive/2} {3.5*period+21n} {vcm+overdrive/2})
vsn src_n 0 pwl(0 {vcm+overdrive/2}
+ {1.5*period+20n} {vcm+overdrive/2} {1.5*period+21n} {vcm-overdrive/2}
+ {2.5*period+20n} {vcm-overdrive/2} {2.5*period+21n} {vcm+overdrive/2}
+ {3.5*period+20n} {vcm+overdrive/2} {3.5*period+21n} {vcm-overdrive/2})

* each input is one DAC half's top plate, 1.23 pF fed through 10 kOhm
rsp src_p inp 10k
rsn src_n inn 10k
xcp inp 0 cap_cmim w=28.6u l=28.6u
xcn inn 0 cap_cmim w=28.6u l=28.6u

xdut inp inn clk outp outn vdd 0 comparator

* each output drives the D input of a flip-flop clocked on the falling edge
xffp qp qp_b clk_b outp vdd vdd 0 sg13g2_dfrbp_1
xffn qn qn_b clk_b outn vdd vdd 0 sg13g2_dfrbp_1

* a largest step of 0.1 ns gives decision times within 0.03 ns of those with
* 0.05 ns at every corner and common mode (design notes, CPU time)
.tran 0.1n {5*period}
.save v(clk) v(outp) v(outn) v(vdd)

.control
run

* preset so that a failed meas is seen as -1
let t_clk2 = -1
let t_clk3 = -1
let t_clk4 = -1
let t_up2 = -1
let t_up3 = -1
let t_up4 = -1
let t_down2 = -1
let t_down3 = -1
let t_down4 = -1

meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran t_clk2 when v(clk)=$&half rise=2
meas tran t_clk3 when v(clk)=$&half rise=3
meas tran t_clk4 when v(clk)=$&half rise=4

* positive overdrive at edges 2 and 4, negative at edge 3
meas tran t_up2 when v(outp)=$&half rise=1 td=$&t_clk2
meas tran t_down2 when v(outn)=$&half fall=1 td=$&t_clk2
meas tran t_up3 when v(outn)=$&half rise=1 td=$&t_clk3
meas tran t_down3 when v(outp)=$&half fall=1 td=$&t_clk3
meas tran t_up4 when v(outp)=$&half rise=1 td=$&t_clk4
meas tran t_down4 when v(outn)=$&half fall=1 td=$&t_clk4

* levels just before the following rising edge
let t_end2 = t_clk2 + 400n
let t_end3 = t_clk3 + 400n
let t_end4 = t_clk4 + 400n
meas tran outp_end2 find v(outp) at=$&t_end2
meas tran outn_end2 find v(outn) at=$&t_end2
meas tran outp_end3 find v(outp) at=$&t_end3
meas tran outn_end3 find v(outn) at=$&t_end3
meas tran outp_end4 find v(outp) at=$&t_end4
meas tran outn_end4 find v(outn) at=$&t_end4

let window = 200n
let delay2 = t_up2 - t_clk2
let delay3 = t_up3 - t_clk3
let delay4 = t_up4 - t_clk4
let ok2 = t_clk2 gt 0 & t_up2 gt 0 & t_down2 gt 0 & delay2 lt window & t_down2 - t_clk2 lt window & outp_end2 gt half & outn_end2 lt half
let ok3 = t_clk3 gt 0 & t_up3 gt 0 & t_down3 gt 0 & delay3 lt window & t_down3 - t_clk3 lt window & outn_end3 gt half & outp_end3 lt half
let ok4 = t_clk4 gt 0 & t_up4 gt 0 & t_down4 gt 0 & delay4 lt window & t_down4 - t_clk4 lt window & outp_end4 gt half & outn_end4 lt half

if ok2 & ok3 & ok4
  let decision_ns = max(max(delay2, delay3), delay4)*1e9
  print decision_ns
else
  echo decision failed: output wrong or late or missing
  print ok2 ok3 ok4
end
.endc
.end
