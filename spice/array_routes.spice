* array_routes: estimated wires between the drawn cdac_half and the blocks around it
* Only what lies outside the drawn cells is here. The array's, the sample
* switch's and the comparator's own wiring comes from their extraction; the
* routes between them, and the wires to the drivers, which are still
* schematics, stay estimated until the macro is drawn.

.subckt array_routes TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 X3 X2 X1 X0
+ TB15 TB14 TB13 TB12 TB11 TB10 TB9 TB8 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VSS

* top plate to the sample switch and the comparator input
* 40 um of Metal5 at 0.5 um over the Metal4 plane, with its fringe; the vias
* down to the devices are in the drawn cells (2.4 and 2.8 fF extracted)
XPTOP TOP VSS cparasitic c=2.5f

* trim nodes to their trim_reset beside the island
XPX3 X3 VSS cparasitic c=0.3f
XPX2 X2 VSS cparasitic c=0.3f
XPX1 X1 VSS cparasitic c=0.3f
XPX0 X0 VSS cparasitic c=0.3f

* bottom-plate trunks from the driver row below the array
* about 20 um of Metal2 each, with the driver's own wiring
XPB8 B8 VSS cparasitic c=3f
XPB7 B7 VSS cparasitic c=3f
XPB6 B6 VSS cparasitic c=3f
XPB5 B5 VSS cparasitic c=3f
XPB4 B4 VSS cparasitic c=3f
XPB3 B3 VSS cparasitic c=3f
XPB2 B2 VSS cparasitic c=3f
XPB1 B1 VSS cparasitic c=3f
XPB0 B0 VSS cparasitic c=3f
XPTB15 TB15 VSS cparasitic c=3f
XPTB14 TB14 VSS cparasitic c=3f
XPTB13 TB13 VSS cparasitic c=3f
XPTB12 TB12 VSS cparasitic c=3f
XPTB11 TB11 VSS cparasitic c=3f
XPTB10 TB10 VSS cparasitic c=3f
XPTB9 TB9 VSS cparasitic c=3f
XPTB8 TB8 VSS cparasitic c=3f
XPTB7 TB7 VSS cparasitic c=3f
XPTB6 TB6 VSS cparasitic c=3f
XPTB5 TB5 VSS cparasitic c=3f
XPTB4 TB4 VSS cparasitic c=3f
XPTB3 TB3 VSS cparasitic c=3f
XPTB2 TB2 VSS cparasitic c=3f
XPTB1 TB1 VSS cparasitic c=3f
XPTB0 TB0 VSS cparasitic c=3f
.ends array_routes
