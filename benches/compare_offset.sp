comparator input offset by bisection on the differential input
.param vdd=1.2 vcm=0.5
.param vdiff=0

vdd vdd 0 {vdd}

* one rising clock edge, 10 ns after the operating point
vck ck_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 50n 100n)
xck1 clk_b ck_src vdd 0 sg13g2_inv_1
xck2 clk clk_b vdd 0 sg13g2_inv_2

* DAC-sized sources as in the decision bench, split around the common mode
vsp src_p 0 {vcm+vdiff/2}
vsn src_n 0 {vcm-vdiff/2}
rsp src_p inp 10k
rsn src_n inn 10k
xcp inp 0 cap_cmim w=28.6u l=28.6u
xcn inn 0 cap_cmim w=28.6u l=28.6u

xdut inp inn clk outp outn vdd 0 comparator
xffp qp qp_b clk_b outp vdd vdd 0 sg13g2_dfrbp_1
xffn qn qn_b clk_b outn vdd vdd 0 sg13g2_dfrbp_1

.tran 0.05n 55n
.save v(outp) v(outn)

.control
* bisection state lives in the const plot, since every run opens a new plot
setplot const
let low = -40m
let high = 40m
let step = 0
let bracketed = 1

* both ends must decide as their sign says before the search starts
alterparam vdiff = $&low
reset
run
let outp_end = -1
let outn_end = -1
meas tran outp_end find v(outp) at=54n
meas tran outn_end find v(outn) at=54n
let sign_low = outp_end - outn_end
set low_up = "$&sign_low"
destroy all
alterparam vdiff = $&high
reset
run
let outp_end = -1
let outn_end = -1
meas tran outp_end find v(outp) at=54n
meas tran outn_end find v(outn) at=54n
let sign_high = outp_end - outn_end
set high_up = "$&sign_high"
destroy all
setplot const
if $low_up gt 0 | $high_up lt 0
  let bracketed = 0
end

while step lt 13 & bracketed
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  run
  let outp_end = -1
  let outn_end = -1
  meas tran outp_end find v(outp) at=54n
  meas tran outn_end find v(outn) at=54n
  let sign_middle = outp_end - outn_end
  set middle_up = "$&sign_middle"
  destroy all
  setplot const
  if $middle_up gt 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

if bracketed
  let offset_mv = (low + high)/2*1e3
  let resolution_mv = (high - low)*1e3
  print offset_mv resolution_mv
else
  echo offset outside the search range of +-40 mV
end
.endc
.end
