toy: a bench that includes a block above the core
.include block.spice
.include block.spice
xdut a b block
.end
