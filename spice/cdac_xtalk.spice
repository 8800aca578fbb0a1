* cdac_xtalk: the loaded array beside a TopMetal1 aggressor line
* Needs spice/cdac_half_wires.spice. All couplings are estimates until the
* array is drawn. They assume a long side of 100 um, the aggressor at the
* TopMetal1 minimum space of 1.64 um outside a 2 um shield ring of Metal5 and
* TopMetal1, and the dummy units strapped to that ring.
* RING is the ring's tie point and must be joined to VSS by the level above.

.subckt cdac_xtalk TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD X3 X2 X1 X0
+ TB15 TB14 TB13 TB12 TB11 TB10 TB9 TB8 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VSS
+ AGG RING

XLOADED TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD X3 X2 X1 X0
+ TB15 TB14 TB13 TB12 TB11 TB10 TB9 TB8 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VSS
+ cdac_half_loaded

* aggressor line
* TopMetal1 sidewall 162 aF/um over (1.64 + 0.34) um is 82 aF/um along
* 100 um, plus 0.8 fF of fringe to the ring's Metal5.
XPAGGRING AGG SHIELD cparasitic c=9f
* 1.64 um x 100 um of TopMetal1 to substrate, area and outer edge
XPAGGVSS AGG VSS cparasitic c=4.7f
* The nearest top-plate strap is 8.6 um away behind the ring and a dummy
* strap, both grounded. The unshielded sidewall there is 18 aF/um, and 2 %
* of it over 100 um is rounded up.
XPAGGTOP AGG TOP cparasitic c=0.05f

* shield ring
* Ring Metal5 of 2 um x 380 um over the plane (51 fF) and about 100 dummy
* bottom plates (60 fF).
XPRINGVSS SHIELD VSS cparasitic c=110f
* Outer top-plate straps beside the dummy straps at minimum space on both
* long sides (15 fF) and the strap ends on the short sides (5 fF). This is
* part of the 56 fF that cdac_half_loaded already puts on TOP, so the top
* plate here carries 20 fF more than the array has (1.6 %).
XPRINGTOP TOP SHIELD cparasitic c=20f
* half the ring's TopMetal1 loop plus the vias down to the tie
XRTIE SHIELD RING Rparasitic r=5
.ends cdac_xtalk
