* cdac_half: one half of the comet_sar capacitor array
* every unit is its own cap_cmim instance so that each draws its own mismatch.
* PLUS (MIM top plate) faces the floating node, MINUS (Metal5 bottom plate) the driven one.

.subckt cdac_unit PLUS MINUS
XC PLUS MINUS cap_cmim w=1.15u l=1.15u
.ends cdac_unit

* binary groups
.subckt cdac_units2 PLUS MINUS
X1 PLUS MINUS cdac_unit
X2 PLUS MINUS cdac_unit
.ends cdac_units2

.subckt cdac_units4 PLUS MINUS
X1 PLUS MINUS cdac_units2
X2 PLUS MINUS cdac_units2
.ends cdac_units4

.subckt cdac_units8 PLUS MINUS
X1 PLUS MINUS cdac_units4
X2 PLUS MINUS cdac_units4
.ends cdac_units8

.subckt cdac_units16 PLUS MINUS
X1 PLUS MINUS cdac_units8
X2 PLUS MINUS cdac_units8
.ends cdac_units16

.subckt cdac_units32 PLUS MINUS
X1 PLUS MINUS cdac_units16
X2 PLUS MINUS cdac_units16
.ends cdac_units32

.subckt cdac_units64 PLUS MINUS
X1 PLUS MINUS cdac_units32
X2 PLUS MINUS cdac_units32
.ends cdac_units64

.subckt cdac_units128 PLUS MINUS
X1 PLUS MINUS cdac_units64
X2 PLUS MINUS cdac_units64
.ends cdac_units128

* trimmed bits carry 2^i - 1 units
.subckt cdac_units3 PLUS MINUS
X1 PLUS MINUS cdac_units2
X2 PLUS MINUS cdac_unit
.ends cdac_units3

.subckt cdac_units7 PLUS MINUS
X1 PLUS MINUS cdac_units4
X2 PLUS MINUS cdac_units3
.ends cdac_units7

.subckt cdac_units15 PLUS MINUS
X1 PLUS MINUS cdac_units8
X2 PLUS MINUS cdac_units7
.ends cdac_units15

.subckt cdac_units31 PLUS MINUS
X1 PLUS MINUS cdac_units16
X2 PLUS MINUS cdac_units15
.ends cdac_units31

.subckt cdac_units63 PLUS MINUS
X1 PLUS MINUS cdac_units32
X2 PLUS MINUS cdac_units31
.ends cdac_units63

.subckt cdac_units127 PLUS MINUS
X1 PLUS MINUS cdac_units64
X2 PLUS MINUS cdac_units63
.ends cdac_units127

.subckt cdac_units255 PLUS MINUS
X1 PLUS MINUS cdac_units128
X2 PLUS MINUS cdac_units127
.ends cdac_units255

* trim island
* The trim units put their MIM top plate on X, because X floats and the top
* plate carries less parasitic than the Metal5 plate over the grounded plane.
* The coupling units keep their top plate on TOP, so X sees their Metal5 plate.
* Three coupling units and no always-on unit give one unit at code 8 against
* the parasitic of X (about 12.5 fF extracted, part of it a ballast on the
* route) and close to one unit of range either side. With two coupling units
* one unit at code 8 leaves 7/(8 + a) of a unit above it, short of the 0.6
* unit needed.
.subckt cdac_trim TOP X TB3 TB2 TB1 TB0
XCOUPLE TOP X cdac_units3
XG8 X TB3 cdac_units8
XG4 X TB2 cdac_units4
XG2 X TB1 cdac_units2
XG1 X TB0 cdac_unit
.ends cdac_trim

* VSS has no device yet. It is the port for the shield ring, the Metal4 plane
* and the dummy units of the layout.
.subckt cdac_half TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD X3 X2 X1 X0
+ TB15 TB14 TB13 TB12 TB11 TB10 TB9 TB8 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VSS

* trimmed bits
XC8 TOP B8 cdac_units255
XC7 TOP B7 cdac_units127
XC6 TOP B6 cdac_units63
XC5 TOP B5 cdac_units31
XT8 TOP X3 TB15 TB14 TB13 TB12 cdac_trim
XT7 TOP X2 TB11 TB10 TB9 TB8 cdac_trim
XT6 TOP X1 TB7 TB6 TB5 TB4 cdac_trim
XT5 TOP X0 TB3 TB2 TB1 TB0 cdac_trim

* plain bits
XC4 TOP B4 cdac_units16
XC3 TOP B3 cdac_units8
XC2 TOP B2 cdac_units4
XC1 TOP B1 cdac_units2
XC0 TOP B0 cdac_unit
XDUMMY TOP BD cdac_unit
.ends cdac_half
