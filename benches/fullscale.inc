* idac8 bench inputs held at code FF
Vd7 d7_src 0 {vdd}
Vd6 d6_src 0 {vdd}
Vd5 d5_src 0 {vdd}
Vd4 d4_src 0 {vdd}
Vd3 d3_src 0 {vdd}
Vd2 d2_src 0 {vdd}
Vd1 d1_src 0 {vdd}
Vd0 d0_src 0 {vdd}
