* cdac_half with estimated wire loads, used until the array is drawn
* The loads live here so that cdac_half itself stays the LVS netlist.

.subckt cdac_half_loaded TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD X3 X2 X1 X0
+ TB15 TB14 TB13 TB12 TB11 TB10 TB9 TB8 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VSS

XARRAY TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD X3 X2 X1 X0
+ TB15 TB14 TB13 TB12 TB11 TB10 TB9 TB8 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VSS
+ cdac_half

* top plate
* TopMetal1 straps over the plate gaps to the Metal4 plane, the dummy row
* and ring beside the outer straps, and the route to the comparator: 5 % of
* the 1120 fF array.
XPTOP TOP VSS cparasitic c=56f

* trim nodes
* Metal5 plate of the 2-unit coupling capacitor over the plane (1.4 fF),
* the route to trim_reset and its drain (0.8 fF): about one unit.
XPX3 X3 VSS cparasitic c=2.2f
XPX2 X2 VSS cparasitic c=2.2f
XPX1 X1 VSS cparasitic c=2.2f
XPX0 X0 VSS cparasitic c=2.2f

* bottom plates
* Every unit has its own Metal5 plate of 2.35 um square (0.6 um enclosure of
* the MIM) over the grounded Metal4 plane: 0.37 fF of area, 0.23 fF of fringe
* halved by the neighbours, and 0.2 fF of via stack and Metal2/Metal3 below
* the plane, so 0.8 fF per unit. Each node adds 3 fF of trunk to its driver.
* The a units of a trimmed bit count on the bit's own plate.
XPB8 B8 VSS cparasitic c=208.6f
XPB7 B7 VSS cparasitic c=106.2f
XPB6 B6 VSS cparasitic c=55.0f
XPB5 B5 VSS cparasitic c=29.4f
XPB4 B4 VSS cparasitic c=15.8f
XPB3 B3 VSS cparasitic c=9.4f
XPB2 B2 VSS cparasitic c=6.2f
XPB1 B1 VSS cparasitic c=4.6f
XPB0 B0 VSS cparasitic c=3.8f
XPBD BD VSS cparasitic c=3.8f

* trim bottom plates, groups of 8, 4, 2 and 1 units
XPTB15 TB15 VSS cparasitic c=9.4f
XPTB14 TB14 VSS cparasitic c=6.2f
XPTB13 TB13 VSS cparasitic c=4.6f
XPTB12 TB12 VSS cparasitic c=3.8f
XPTB11 TB11 VSS cparasitic c=9.4f
XPTB10 TB10 VSS cparasitic c=6.2f
XPTB9 TB9 VSS cparasitic c=4.6f
XPTB8 TB8 VSS cparasitic c=3.8f
XPTB7 TB7 VSS cparasitic c=9.4f
XPTB6 TB6 VSS cparasitic c=6.2f
XPTB5 TB5 VSS cparasitic c=4.6f
XPTB4 TB4 VSS cparasitic c=3.8f
XPTB3 TB3 VSS cparasitic c=9.4f
XPTB2 TB2 VSS cparasitic c=6.2f
XPTB1 TB1 VSS cparasitic c=4.6f
XPTB0 TB0 VSS cparasitic c=3.8f
.ends cdac_half_loaded
