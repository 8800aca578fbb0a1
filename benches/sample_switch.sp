sample_switch settling into mid-rail
.param vdd=1.2 period=416.7n

vdd vdd 0 {vdd}

* track and hold windows alternate, one period each; the settled value is
* read 1 ns before the hold edge, so that injection is kept apart
vtr track_in 0 pulse(0 {vdd} {period} 0.1n 0.1n {period} {2*period})
xi1 track track_in vdd 0 sg13g2_inv_1
xi2 track_b track vdd 0 sg13g2_inv_1

* 0.3 V steps into 0.45, 0.50 and 0.55 V, each taken while the switch holds
vsrc src 0 pwl(0 0.75 1.5p 0.75
+ {1.5*period} 0.75 {1.5*period+1n} 0.45
+ {3.5*period} 0.45 {3.5*period+1n} 0.20
+ {5.5*period} 0.20 {5.5*period+1n} 0.50
+ {7.5*period} 0.50 {7.5*period+1n} 0.85
+ {9.5*period} 0.85 {9.5*period+1n} 0.55)
rsrc src in 1k

xdut in out track track_b vdd 0 sample_switch
* 1.23 pF, the top plate of one DAC half
xload out 0 cap_cmim w=28.6u l=28.6u

.tran 0.5n {12*period}
.control
run
let lsb = 1.0/512
meas tran end45 find v(out) at=1249.1n
meas tran end50 find v(out) at=2915.9n
meas tran end55 find v(out) at=4582.7n
meas tran held45 find v(out) at=1400n
meas tran held50 find v(out) at=3050n
meas tran held55 find v(out) at=4700n
let settle45_lsb = abs(end45 - 0.45)/lsb
let settle50_lsb = abs(end50 - 0.50)/lsb
let settle55_lsb = abs(end55 - 0.55)/lsb
let settle_error_lsb = max(max(settle45_lsb, settle50_lsb), settle55_lsb)
let injection45_mv = (held45 - end45)*1000
let injection50_mv = (held50 - end50)*1000
let injection55_mv = (held55 - end55)*1000
print settle45_lsb settle50_lsb settle55_lsb settle_error_lsb
print injection45_mv injection50_mv injection55_mv
.endc
.end
