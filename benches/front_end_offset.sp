comet_sar comparator offset at five common modes, by bisection in one transient
* Every 40 ns the comparator decides once and a bench integrator moves the
* differential input against the decision by a step that halves each period,
* eight periods for each common mode. The offset is the input that the
* search ends on, with its sign turned, so that the comparator decides on
* (inp - inn + offset).
.param vdd=1.2
.param period=40n cycles=8 first=4m
.param block={cycles*period}

vdd vdd 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 10n 0.1n 0.1n {period/2-0.1n} {period})
xck1 clk_b ck_src vdd 0 sg13g2_inv_1
xck2 clk clk_b vdd 0 sg13g2_inv_2

* common modes in turn, from the top of a conversion to its end
vcm cm 0 pwl(0 0.05 {block} 0.05 {block+1n} 0.15 {2*block} 0.15 {2*block+1n} 0.25
+ {3*block} 0.25 {3*block+1n} 0.375 {4*block} 0.375 {4*block+1n} 0.5)

* step size, restarting at each common mode; the update window follows the decision
bstep size 0 v={first*pow(0.5, floor(time/period) - cycles*floor(time/block))}
vwindow window 0 pulse(0 1 26n 0.1n 0.1n 4n {period})
cacc diff 0 1p
bacc 0 diff i={-1p*v(size)/4n*v(window)*tanh((v(outp) - v(outn))/0.1)}
racc diff 0 1e15

* top-plate-sized sources
bsp src_p 0 v={v(cm)+v(diff)/2}
bsn src_n 0 v={v(cm)-v(diff)/2}
rsp src_p inp 1k
rsn src_n inn 1k
xcp inp 0 cap_cmim w=28.6u l=28.6u
xcn inn 0 cap_cmim w=28.6u l=28.6u

xdut inp inn clk outp outn vdd 0 comparator
xloadp loadp outp vdd 0 sg13g2_inv_1
xloadn loadn outn vdd 0 sg13g2_inv_1

* time points every 0.2 ns for 6 ns after each rising clock edge (grid.inc),
* so that long steps do not damp the latch's regeneration
.include grid.inc
rgrid grid 0 1meg

.save v(vdd) v(diff) v(outp) v(outn) v(clk) v(xdut.sp_b) v(xdut.sn_b) v(xdut.dp)
.tran 1n {5*block} 0 2n

.control
run
let index = 0
while index < 5
  let tend = (index + 1)*8*40e-9 - 2e-9
  let last = 1e3
  meas tran last find v(diff) at=$&tend
  if last gt 1
    echo offset $&index not read
  else
    let offset = -last
    echo "offset_$&index = $&offset"
  end
  let index = index + 1
end

* integration time and trip level of the last decision at 0.05 V, for the
* noise estimate: from the clock edge until either latch node has left its
* precharge by a tenth of the supply
let t_edge = 10e-9 + 7*40e-9
meas tran supply find v(vdd) at=1n
let start = 0.9*supply
let t_fall_p = -1
let t_fall_n = -1
meas tran t_fall_p when v(xdut.sp_b)=$&start fall=1 td=$&t_edge
meas tran t_fall_n when v(xdut.sn_b)=$&start fall=1 td=$&t_edge
if t_fall_p lt 0 | t_fall_n lt 0
  echo integration time not read
else
  let t_latch = min(t_fall_p, t_fall_n)
  let v_trip = -1
  meas tran v_trip find v(xdut.dp) at=$&t_latch
  let t_int_ns = (t_latch - t_edge)*1e9
  * meas has printed v_trip already; a second echo would round it to
  * other digits and read as a second value
  echo "t_int_ns = $&t_int_ns"
end
.endc
.end
