.subckt leaf a b
rleaf a b 100
.ends leaf
