.subckt bias a b
.ends
