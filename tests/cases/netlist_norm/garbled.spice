+ nf=1
.subckt cell A
.ends
