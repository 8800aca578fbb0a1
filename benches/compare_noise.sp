comparator input-referred noise and energy per decision
.param vdd=1.2 vcm=0.5
.param period=416.7n overdrive=0.85m
.param vhold=0.2

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* free-running copy: clock through two kit inverters, rising edges at 20 ns
* and one and two periods later, sign of the input flipped 20 ns after each
* falling edge
vck ck_src 0 pulse(0 {vdd} 20n 0.1n 0.1n {period/2-0.1n} {period})
xck1 clk_b ck_src vdd 0 sg13g2_inv_1
xck2 clk clk_b vdd 0 sg13g2_inv_2
vsp inp 0 pwl(0 {vcm-overdrive/2}
+ {0.5*period+40n} {vcm-overdrive/2} {0.5*period+41n} {vcm+overdrive/2}
+ {1.5*period+40n} {vcm+overdrive/2} {1.5*period+41n} {vcm-overdrive/2})
vsn inn 0 pwl(0 {vcm+overdrive/2}
+ {0.5*period+40n} {vcm+overdrive/2} {0.5*period+41n} {vcm-overdrive/2}
+ {1.5*period+40n} {vcm-overdrive/2} {1.5*period+41n} {vcm+overdrive/2})
xdut inp inn clk outp outn vddc 0 comparator
xffp qp qp_b clk_b outp vdd vdd 0 sg13g2_dfrbp_1
xffn qn qn_b clk_b outn vdd vdd 0 sg13g2_dfrbp_1

* held copy for .noise: clock high, integrating nodes held mid-ramp by
* sources whose currents are read out as voltages
vclk_hold clk_hold 0 {vdd}
vcm cm 0 {vcm}
vid vid 0 dc 0 ac 1
einp inp_hold cm vid 0 0.5
einn inn_hold cm vid 0 -0.5
xhold inp_hold inn_hold clk_hold outp_hold outn_hold vdd 0 comparator
vdp_hold xhold.dp 0 {vhold}
vdn_hold xhold.dn 0 {vhold}
hdp idp 0 vdp_hold 1
hdn idn 0 vdn_hold 1

* KLU breaks .noise
.option sparse
.tran 0.05n {3*period+20n} 0 0.1n

.control
run

* integration time, from the clock edge until either latch node has left
* its precharge by a tenth of the supply
let t_clk2 = -1
let t_clk3 = -1
let t_fall_p = -1
let t_fall_n = -1
let v_trip = -1
meas tran supply find v(vdd) at=1n
let half = supply/2
let start = 0.9*supply
meas tran t_clk2 when v(clk)=$&half rise=2
meas tran t_clk3 when v(clk)=$&half rise=3
meas tran t_fall_p when v(xdut.sp_b)=$&start fall=1 td=$&t_clk2
meas tran t_fall_n when v(xdut.sn_b)=$&start fall=1 td=$&t_clk2
let t_latch = min(t_fall_p, t_fall_n)
meas tran v_trip find v(xdut.dp) at=$&t_latch
let t_int_ns = (t_latch - t_clk2)*1e9

* comparator supply over two decisions of opposite sign
let t_from = t_clk2 - 20n
let t_to = 2*t_clk3 - t_clk2 - 20n
meas tran charge integ i(vddc) from=$&t_from to=$&t_to
let energy_fj = -charge*supply/2*1e15
print t_int_ns v_trip energy_fj

* noise with the integrating nodes held halfway to the trip level
let hold = v_trip/2
alterparam vhold = $&hold
reset
noise v(idp,idn) vid dec 50 1k 10G

* The first stage integrates for t_int, so its input noise is weighted by
* sinc^2 (noise bandwidth 1/(2 t_int)). Flicker noise counts from 1 kHz, and
* white_uv gives the part above 1 MHz. On a log grid df = f dln(f), so the
* integral is a plain sum.
setplot noise1
let tint = tran1.t_int_ns*1e-9
let x = pi*frequency*tint
let weight = (sin(x)/x)^2
let step = ln(10)/50
let density = inoise_spectrum^2*weight*frequency*step
let noise_uv = sqrt(mean(density)*length(density))*1e6
let flicker_cut = frequency gt 1e6
let white_uv = sqrt(mean(density*flicker_cut)*length(density))*1e6
print noise_uv white_uv
.endc
.end
