.subckt integrator1 a b
.ends
