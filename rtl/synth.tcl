yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $lib
read_slang rtl/indmux_seq.sv
hierarchy -check -top indmux_seq
synth -top indmux_seq -flatten -nofsm

dfflibmap -liberty $lib -dont_use sg13g2_sdf* -dont_use sg13g2_dl*
abc -liberty $lib -dont_use sg13g2_decap* -dont_use sg13g2_fill* -dont_use sg13g2_antenna* -dont_use sg13g2_lgcp* -dont_use sg13g2_slgcp* -dont_use sg13g2_sighold -dont_use sg13g2_dlygate* -dont_use sg13g2_ebufn* -dont_use sg13g2_einvn*
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
stat -liberty $lib
write_verilog -noattr build/rtl/indmux_seq.v
