* cdac_xtalk: cdac_half beside a TopMetal1 aggressor line
* The line runs at the TopMetal1 minimum space outside the long side of the
* array's shield ring, and the ring reaches VSS through one Via4 tie. AGG is
* a bare wire with no device, so its couplings come from the extraction.

.subckt cdac_xtalk TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD X3 X2 X1 X0
+ TB15 TB14 TB13 TB12 TB11 TB10 TB9 TB8 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VSS
+ AGG

XHALF TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD X3 X2 X1 X0
+ TB15 TB14 TB13 TB12 TB11 TB10 TB9 TB8 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VSS
+ cdac_half
.ends cdac_xtalk
