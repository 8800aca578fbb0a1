set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/synth

# cells that are no plain logic: delay lines, tristates, clock gates, scan and fillers
set dont_use {
  sg13g2_antennanp sg13g2_sighold sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
  sg13g2_ebufn_2 sg13g2_ebufn_4 sg13g2_ebufn_8 sg13g2_einvn_2 sg13g2_einvn_4 sg13g2_einvn_8
  sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sdfbbp_1 sg13g2_sdfrbp_1 sg13g2_sdfrbp_2
  sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2
}
set no_map {}
foreach cell $dont_use { lappend no_map -dont_use $cell }

yosys read_liberty -lib $liberty
yosys read_slang rtl/sar_ctrl.sv --top sar_ctrl
yosys hierarchy -check -top sar_ctrl
yosys synth -top sar_ctrl -flatten
yosys dfflibmap -liberty $liberty {*}$no_map
yosys opt_merge
yosys abc -liberty $liberty {*}$no_map
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert

yosys tee -o $out/stat.txt stat -liberty $liberty
yosys log "registers:"
yosys select -count t:sg13g2_df*
yosys select -assert-max 30 t:sg13g2_df*

yosys write_verilog -noattr -noexpr -nohex -nodec $out/sar_ctrl.v

# write_spice gives the top module no subcircuit line, so it is no longer marked top
yosys setattr -mod -unset top sar_ctrl
yosys write_spice -big_endian -neg VSS -pos VDD $out/sar_ctrl_yosys.spice

# write_spice orders cell pins as Yosys holds them, which is not the kit's order,
# so the headers of the cells used are kept for synth/spice_netlist.py
yosys logger -nowarn {Ignoring boxed module}
yosys select =sar_ctrl/c:* %M
yosys write_verilog -blackboxes -noattr -selected $out/sar_ctrl_cells.v
yosys select -clear
