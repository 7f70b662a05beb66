XM1 OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 L=1 W=2
.ends
