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

* time points every 100 ps for 7 ns after each rising clock edge, as in the convert bench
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
