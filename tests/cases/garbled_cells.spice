* a kit cell whose pin list was cut short
.subckt sg13g2_inv_1
.ends sg13g2_inv_1
