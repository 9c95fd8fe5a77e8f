#--------------------------------------------------------------------------------------------------
# synth.tcl: the decoder as typical-library standard cells
#--------------------------------------------------------------------------------------------------
# This netlist is only the power bench's transistor view; the OpenROAD flow in flow/ times the
# decoder at the slow and fast corners.

set lib      "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
set out      "build/decoder/rot_decoder_syn.v"
# delay, tristate, clock-gate, hold, scan, filler and the largest drivers
set dont_use {sg13g2_dlygate* sg13g2_ebufn* sg13g2_einvn* sg13g2_lgcp* sg13g2_slgcp* sg13g2_sighold
              sg13g2_antennanp sg13g2_decap* sg13g2_fill* sg13g2_sdf* sg13g2_buf_16 sg13g2_inv_16}

# ---- read ----
file mkdir build/decoder
yosys read_liberty -lib $lib
yosys read_slang -I rtl rtl/rot_decoder.sv --top rot_decoder
yosys hierarchy -check -top rot_decoder
yosys synth -flatten -top rot_decoder

# ---- map ----
# set flops as dfrbp_1 from Q_N, the rest by dfflibmap
yosys techmap -map rtl/sg13g2_dffset_map.v t:\$_DFF_PN1_
yosys simplemap
set du {}
foreach c $dont_use { lappend du -dont_use $c }
yosys dfflibmap -liberty $lib {*}$du
yosys opt_clean
yosys abc -liberty $lib -D 1000 {*}$du
yosys opt_clean -purge

# constants as tie cells, so the netlist has no 1'b0 or 1'b1
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys setundef -zero
yosys splitnets -ports
yosys opt_clean -purge

# ---- write ----
yosys check -assert
yosys stat -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $out
