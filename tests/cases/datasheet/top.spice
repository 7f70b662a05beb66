* top
.subckt idac8 VDDA VSSA VREF CLK RST_N PD D7 D6 D5 D4 D3 D2 D1 D0 IOUTP IOUTN
.ends
