.subckt tiny clk rst_n d0 d1 q0 q1 bus_out dvdd avss
xu_nand bus_out d0 d1 dvdd avss sg13g2_nand2_1
xu_inv q0 bus_out dvdd avss sg13g2_inv_1
xu_flop q1 u_flop_Q_N_open clk q0 rst_n dvdd avss sg13g2_dfrbp_1
.ends tiny
