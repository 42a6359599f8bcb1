.subckt core a b
rextracted a b 1.1k
.ends core
