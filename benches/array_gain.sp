array_gain: top-plate gain of one extracted array half, every plate stepped from VREF to VSS

* The array is the extracted cdac_half.

* drivers and resets from their schematics, which have no layout
.include build/xschem/plate_driver.spice
.include build/xschem/trim_driver.spice
.include build/xschem/trim_reset.spice

.param vdd=1.2 vref=1.0

* supplies through package resistance
VDD vdd_pin 0 {vdd}
RVDD vdd_pin vdd 2
VREF vref_pin 0 {vref}
RVREF vref_pin vref 10

* track until 100 ns
VTRACK track_in 0 PWL(0 {vdd} 100n {vdd} 101n 0)
XBTRACK track_b track_in vdd 0 sg13g2_inv_2

* top plate set to VREF
* A minimum PMOS keeps its junction, which is not part of the array, small.
XSET top track_b vref vref sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* trim node reset
XR3 x3 track_b vref trim_reset
XR2 x2 track_b vref trim_reset
XR1 x1 track_b vref trim_reset
XR0 x0 track_b vref trim_reset

* every bit switch, one edge at 150 ns
VSW sw_in 0 PULSE(0 {vdd} 150n 1n 1n 1u 2u)
XBSW8 sw8 sw_in vdd 0 sg13g2_buf_2
XBSW7 sw7 sw_in vdd 0 sg13g2_buf_2
XBSW6 sw6 sw_in vdd 0 sg13g2_buf_2
XBSW5 sw5 sw_in vdd 0 sg13g2_buf_2
XBSWP swp sw_in vdd 0 sg13g2_buf_2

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

* trim drivers, code 15
* Every trim bit is tied high, so that every trim plate steps with its bit.
* An ideal array then moves its top plate by exactly the plate step, and
* the figure holds parasitics alone. At code 8 the plates of the 4, 2 and 1
* groups would stay at VREF and add about 0.5 % that is trim, not loss.
XT15 sw8 vdd tb15 vref 0 trim_driver
XT14 sw8 vdd tb14 vref 0 trim_driver
XT13 sw8 vdd tb13 vref 0 trim_driver
XT12 sw8 vdd tb12 vref 0 trim_driver
XT11 sw7 vdd tb11 vref 0 trim_driver
XT10 sw7 vdd tb10 vref 0 trim_driver
XT9 sw7 vdd tb9 vref 0 trim_driver
XT8 sw7 vdd tb8 vref 0 trim_driver
XT7 sw6 vdd tb7 vref 0 trim_driver
XT6 sw6 vdd tb6 vref 0 trim_driver
XT5 sw6 vdd tb5 vref 0 trim_driver
XT4 sw6 vdd tb4 vref 0 trim_driver
XT3 sw5 vdd tb3 vref 0 trim_driver
XT2 sw5 vdd tb2 vref 0 trim_driver
XT1 sw5 vdd tb1 vref 0 trim_driver
XT0 sw5 vdd tb0 vref 0 trim_driver

XDAC top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd x3 x2 x1 x0
+ tb15 tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 0
+ cdac_half

.save v(top) v(b8) v(tb15)

.control
set num_threads=1
tran 1n 450n

* The top plate drifts with the gate leakage of the set switch. Both of its
* levels are taken on straight lines extrapolated to the edge at 150 ns.
* C8 is the slowest plate, so the levels after the edge are read from 300 ns.
meas tran top_early find v(top) at=120n
meas tran top_before find v(top) at=148n
meas tran top_after find v(top) at=300n
meas tran top_late find v(top) at=450n
meas tran plate_before find v(b8) at=148n
meas tran plate_after find v(b8) at=300n
meas tran trim_after find v(tb15) at=300n

let top_step = top_before + (top_before - top_early)/14 - top_after + (top_late - top_after)
let plate_step = plate_before - plate_after
let gain_error_pct = 100*(1 - top_step/plate_step)
let top_step_mv = top_step*1e3
let plate_step_mv = plate_step*1e3
print top_step_mv plate_step_mv gain_error_pct
.endc

.end
