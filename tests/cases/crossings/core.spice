.include switch.spice
.subckt core a b
rschematic a b 1k
.ends core
