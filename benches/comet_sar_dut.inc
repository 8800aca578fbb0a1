* trim code 8 on every trimmed bit
xhi_p15 trim_p15 bench 0 sg13g2_tiehi
xhi_p11 trim_p11 bench 0 sg13g2_tiehi
xhi_p7 trim_p7 bench 0 sg13g2_tiehi
xhi_p3 trim_p3 bench 0 sg13g2_tiehi
xhi_n15 trim_n15 bench 0 sg13g2_tiehi
xhi_n11 trim_n11 bench 0 sg13g2_tiehi
xhi_n7 trim_n7 bench 0 sg13g2_tiehi
xhi_n3 trim_n3 bench 0 sg13g2_tiehi
xlo trim_lo bench 0 sg13g2_tielo

xdut vinp vinn vref vdd vddd 0 clk rst_n
+ trim_p15 trim_lo trim_lo trim_lo trim_p11 trim_lo trim_lo trim_lo
+ trim_p7 trim_lo trim_lo trim_lo trim_p3 trim_lo trim_lo trim_lo
+ trim_n15 trim_lo trim_lo trim_lo trim_n11 trim_lo trim_lo trim_lo
+ trim_n7 trim_lo trim_lo trim_lo trim_n3 trim_lo trim_lo trim_lo
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid comet_sar

* DOUT and VALID each drive one gate input, as a host register's D input would
xload9 load9 dout9 bench 0 sg13g2_inv_1
xload8 load8 dout8 bench 0 sg13g2_inv_1
xload7 load7 dout7 bench 0 sg13g2_inv_1
xload6 load6 dout6 bench 0 sg13g2_inv_1
xload5 load5 dout5 bench 0 sg13g2_inv_1
xload4 load4 dout4 bench 0 sg13g2_inv_1
xload3 load3 dout3 bench 0 sg13g2_inv_1
xload2 load2 dout2 bench 0 sg13g2_inv_1
xload1 load1 dout1 bench 0 sg13g2_inv_1
xload0 load0 dout0 bench 0 sg13g2_inv_1
xloadv loadv valid bench 0 sg13g2_inv_1
