comparator decisions at small inputs on the convert bench's time step
.param vdd=1.2 vcm=0.035 period=416.667n
.param o1=0.25m o2=-0.5m o3=1m o4=-2m o5=-0.25m o6=0.5m o7=-1m o8=2m

vdd vdd 0 {vdd}

* the comparator clock as the converter gates it, high in the second half of each period
vclk clk 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})

* each overdrive is set 20 ns after a falling edge, on DAC-sized inputs
vsp src_p 0 pwl(0 {vcm+o1/2}
+ {1*period+20n} {vcm+o1/2} {1*period+21n} {vcm+o2/2} {2*period+20n} {vcm+o2/2} {2*period+21n} {vcm+o3/2}
+ {3*period+20n} {vcm+o3/2} {3*period+21n} {vcm+o4/2} {4*period+20n} {vcm+o4/2} {4*period+21n} {vcm+o5/2}
+ {5*period+20n} {vcm+o5/2} {5*period+21n} {vcm+o6/2} {6*period+20n} {vcm+o6/2} {6*period+21n} {vcm+o7/2}
+ {7*period+20n} {vcm+o7/2} {7*period+21n} {vcm+o8/2})
vsn src_n 0 pwl(0 {vcm-o1/2}
+ {1*period+20n} {vcm-o1/2} {1*period+21n} {vcm-o2/2} {2*period+20n} {vcm-o2/2} {2*period+21n} {vcm-o3/2}
+ {3*period+20n} {vcm-o3/2} {3*period+21n} {vcm-o4/2} {4*period+20n} {vcm-o4/2} {4*period+21n} {vcm-o5/2}
+ {5*period+20n} {vcm-o5/2} {5*period+21n} {vcm-o6/2} {6*period+20n} {vcm-o6/2} {6*period+21n} {vcm-o7/2}
+ {7*period+20n} {vcm-o7/2} {7*period+21n} {vcm-o8/2})
rsp src_p inp 10k
rsn src_n inn 10k
xcp inp 0 cap_cmim w=28.6u l=28.6u
xcn inn 0 cap_cmim w=28.6u l=28.6u

xdut inp inn clk outp outn vdd 0 comparator

* the convert bench's time step limit while the comparator decides
.include benches/step_limit.inc

.save v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.sp_b) v(xdut.sn_b)
.tran 10n {9*period}

.control
run
let wrong = 0
let undecided = 0
let k = 1
while k <= 8
  let tread = (k - 0.5)*416.667e-9 + 200e-9
  let tin = (k - 0.5)*416.667e-9 - 2e-9
  let vp = -9
  let vn = -9
  let top_p = -9
  let top_n = -9
  meas tran vp find v(outp) at=$&tread
  meas tran vn find v(outn) at=$&tread
  meas tran top_p find v(inp) at=$&tin
  meas tran top_n find v(inn) at=$&tin
  let vin_mv = (top_p - top_n)*1e3
  let out_diff = vp - vn
  if abs(out_diff) lt 0.5
    let undecided = undecided + 1
  else
    if (out_diff gt 0) ne (vin_mv gt 0)
      let wrong = wrong + 1
    end
  end
  echo "decision $&k: input $&vin_mv mV, outp $&vp, outn $&vn"
  let k = k + 1
end
print wrong undecided
.endc
.end
