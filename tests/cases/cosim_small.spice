* small SAR-style controller in the kit's pin order, for the co-simulation split
.subckt sar_ctrl CLK RST_N CMP_P CMP_N TRACK TRACK_B CMP_CLK SW_0 VALID VDD VSS
X1 n1 CMP_N CMP_P VDD VSS sg13g2_nor2b_1
X2 SW_0 CLK n1 RST_N VDD VSS sg13g2_dfrbpq_1
X3 TRACK_B CLK n2 RST_N VDD VSS sg13g2_dfrbpq_1
X4 n2 VALID VDD VSS sg13g2_inv_1
X5 TRACK TRACK_B VDD VSS sg13g2_inv_1
X6 n3 VALID TRACK_B VDD VSS sg13g2_nor2b_1
X7 CMP_CLK CLK n3 VDD VSS sg13g2_and2_1
X8 VALID CLK SW_0 RST_N VDD VSS sg13g2_dfrbpq_1
.ends sar_ctrl
