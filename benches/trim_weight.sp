trim_weight: weights of C8 to C5 at trim codes 0, 8 and 15, against 32 plain units

.include spice/array_routes.spice

.param vdd=1.2 vref=1.0
.param sel8=0 sel7=0 sel6=0 sel5=0 selplain=1 code=0
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies through package resistance
VDD vdd_pin 0 {vdd}
RVDD vdd_pin vdd 2
VREF vref_pin 0 {vref}
RVREF vref_pin vref 10

* track until 100 ns
VTRACK track_in 0 PWL(0 {vdd} 100n {vdd} 101n 0)
XBTRACK track_b track_in vdd 0 sg13g2_inv_2

* top plate set to VREF
* A minimum PMOS keeps junction capacitance off the top plate, so that the
* ratio of a 256-unit step to the 32-unit reference stays linear.
XSET top track_b vref vref sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* trim node reset
XR3 x3 track_b vref trim_reset
XR2 x2 track_b vref trim_reset
XR1 x1 track_b vref trim_reset
XR0 x0 track_b vref trim_reset

* bit switches, one edge at 150 ns
VSW8 sw8_in 0 PULSE(0 {vdd*sel8} 150n 1n 1n 1u 2u)
VSW7 sw7_in 0 PULSE(0 {vdd*sel7} 150n 1n 1n 1u 2u)
VSW6 sw6_in 0 PULSE(0 {vdd*sel6} 150n 1n 1n 1u 2u)
VSW5 sw5_in 0 PULSE(0 {vdd*sel5} 150n 1n 1n 1u 2u)
VSWP swp_in 0 PULSE(0 {vdd*selplain} 150n 1n 1n 1u 2u)
XBSW8 sw8 sw8_in vdd 0 sg13g2_buf_2
XBSW7 sw7 sw7_in vdd 0 sg13g2_buf_2
XBSW6 sw6 sw6_in vdd 0 sg13g2_buf_2
XBSW5 sw5 sw5_in vdd 0 sg13g2_buf_2
XBSWP swp swp_in vdd 0 sg13g2_buf_2

* trim code, the same for every bit
VCODE3 code3 0 {vdd*bit3}
VCODE2 code2 0 {vdd*bit2}
VCODE1 code1 0 {vdd*bit1}
VCODE0 code0 0 {vdd*bit0}

* plate drivers
XD8 sw8 b8 vref 0 plate_driver
XD7 sw7 b7 vref 0 plate_driver
XD6 sw6 b6 vref 0 plate_driver
XD5 sw5 b5 vref 0 plate_driver
XD4 swp b4 vref 0 plate_driver
XD3 swp b3 vref 0 plate_driver
XD2 swp b2 vref 0 plate_driver
XD1 swp b1 vref 0 plate_driver
XD0 swp b0 vref 0 plate_driver
XDD swp bd vref 0 plate_driver

* trim drivers
XT15 sw8 code3 tb15 vref 0 trim_driver
XT14 sw8 code2 tb14 vref 0 trim_driver
XT13 sw8 code1 tb13 vref 0 trim_driver
XT12 sw8 code0 tb12 vref 0 trim_driver
XT11 sw7 code3 tb11 vref 0 trim_driver
XT10 sw7 code2 tb10 vref 0 trim_driver
XT9 sw7 code1 tb9 vref 0 trim_driver
XT8 sw7 code0 tb8 vref 0 trim_driver
XT7 sw6 code3 tb7 vref 0 trim_driver
XT6 sw6 code2 tb6 vref 0 trim_driver
XT5 sw6 code1 tb5 vref 0 trim_driver
XT4 sw6 code0 tb4 vref 0 trim_driver
XT3 sw5 code3 tb3 vref 0 trim_driver
XT2 sw5 code2 tb2 vref 0 trim_driver
XT1 sw5 code1 tb1 vref 0 trim_driver
XT0 sw5 code0 tb0 vref 0 trim_driver

XDAC top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd x3 x2 x1 x0
+ tb15 tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 0
+ cdac_half
XROUTES top b8 b7 b6 b5 b4 b3 b2 b1 b0 x3 x2 x1 x0
+ tb15 tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 0 array_routes

.save v(top)

.control
set num_threads=1

* Gate leakage of the set switch drifts the floating top plate by about
* 60 uV/us. Both levels are taken on straight lines extrapolated to the
* edge at 150 ns, so the drift stays out of the ratios. The level after the
* edge is read from 300 ns, because a C7 step pulls the held C8 plate down
* by about 150 mV through the top plate and its driver is still 1.6 mV short
* at 200 ns.

* reference: B4 to B0 and the dummy, 32 plain units
tran 1n 500n
meas tran early find v(top) at=120n
meas tran before find v(top) at=148n
meas tran after find v(top) at=300n
meas tran late find v(top) at=500n
let step_ref = before + (before - early)/14 - after + 0.75*(late - after)
let ref_mv = step_ref*1e3
print ref_mv

alterparam selplain=0
foreach bit 8 7 6 5
  alterparam sel$bit=1
  foreach trim 0 8 15
    alterparam code=$trim
    reset
    tran 1n 500n
    meas tran early find v(top) at=120n
    meas tran before find v(top) at=148n
    meas tran after find v(top) at=300n
    meas tran late find v(top) at=500n
    let weight = 32*(before + (before - early)/14 - after + 0.75*(late - after))/tran1.step_ref
    let error_lsb = weight - 2^$bit
    echo "weight_c{$bit}_k{$trim} = $&weight"
    echo "error_c{$bit}_k{$trim} = $&error_lsb"
  end
  alterparam sel$bit=0
end
.endc

.end
