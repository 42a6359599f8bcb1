.include core.spice
.subckt block a b
xcore a b core
xleaf a b leaf
.ends block
