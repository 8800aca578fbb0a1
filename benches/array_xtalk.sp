array_xtalk: floating top plate of one extracted array half under a TopMetal1 line edge

* cdac_xtalk is extracted from its layout, couplings of the line included.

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

* sample until 100 ns
VTRACK track_in 0 PWL(0 {vdd} 100n {vdd} 101n 0)
XBTRACK track track_in vdd 0 sg13g2_buf_2
XBTRACKB track_b track_in vdd 0 sg13g2_inv_2

* top plate sampled at VSS
* At VSS the released switch has no drain bias to leak through, and the
* solver's relative tolerance on the node stays far below the 50 uV sought.
XSAMPLE top track 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* trim node reset
XR3 x3 track_b vref trim_reset
XR2 x2 track_b vref trim_reset
XR1 x1 track_b vref trim_reset
XR0 x0 track_b vref trim_reset

* plate drivers holding VREF
XD8 0 b8 vref 0 plate_driver
XD7 0 b7 vref 0 plate_driver
XD6 0 b6 vref 0 plate_driver
XD5 0 b5 vref 0 plate_driver
XD4 0 b4 vref 0 plate_driver
XD3 0 b3 vref 0 plate_driver
XD2 0 b2 vref 0 plate_driver
XD1 0 b1 vref 0 plate_driver
XD0 0 b0 vref 0 plate_driver
XDD 0 bd vref 0 plate_driver

* trim drivers holding VREF
XT15 0 0 tb15 vref 0 trim_driver
XT14 0 0 tb14 vref 0 trim_driver
XT13 0 0 tb13 vref 0 trim_driver
XT12 0 0 tb12 vref 0 trim_driver
XT11 0 0 tb11 vref 0 trim_driver
XT10 0 0 tb10 vref 0 trim_driver
XT9 0 0 tb9 vref 0 trim_driver
XT8 0 0 tb8 vref 0 trim_driver
XT7 0 0 tb7 vref 0 trim_driver
XT6 0 0 tb6 vref 0 trim_driver
XT5 0 0 tb5 vref 0 trim_driver
XT4 0 0 tb4 vref 0 trim_driver
XT3 0 0 tb3 vref 0 trim_driver
XT2 0 0 tb2 vref 0 trim_driver
XT1 0 0 tb1 vref 0 trim_driver
XT0 0 0 tb0 vref 0 trim_driver

* aggressor, one 1 ns edge at 150 ns from a driver of about 500 Ohm
VAGG agg_src 0 PWL(0 0 150n 0 151n {vdd})
RAGG agg_src agg 500

XDAC top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd x3 x2 x1 x0
+ tb15 tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 0
+ agg cdac_xtalk

.save v(top) v(agg)

.control
set num_threads=1
tran 0.05n 300n

* drift line from before the edge
meas tran top_early find v(top) at=120n
meas tran top_before find v(top) at=148n
meas tran agg_after find v(agg) at=300n
let slope = (top_before - top_early)/28e-9
let drift = top_before + slope*(time - 148e-9)
let move = abs(v(top) - drift)*(time ge 150e-9)
let top_plate_mv = vecmax(move)*1e3
let drift_uv_per_us = slope
print drift_uv_per_us top_plate_mv
.endc

.end
