.subckt switch a b
rswitch a b 10
.ends switch
