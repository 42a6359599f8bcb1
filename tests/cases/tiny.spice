* tiny.v through rtl/spice.tcl with the cells of cells.spice
.SUBCKT tiny clk rst_n d0 d1 q0 q1 bus.out dvdd avss
X0 q1 _NC0 clk q0 rst_n dvdd avss sg13g2_dfrbp_1
X1 q0 bus.out dvdd avss sg13g2_inv_1
X2 bus.out d0 d1 dvdd avss sg13g2_nand2_1
.ENDS tiny
