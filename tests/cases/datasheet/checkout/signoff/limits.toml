[[corner]]
name = "tt_27C_1v80"
vdd = 1.8

[[corner]]
name = "ss_n40C_1v62"
vdd = 1.62

[[spec]]
name = "settling"
figure = "settle.t_settle_ns"
max = 25
unit = "ns"
about = "settling to 0.5 LSB"

[[spec]]
name = "inl_yield"
figure = "model.inl_yield_pct"
min = 99
unit = "%"
about = "share of model DACs with |INL| <= 0.5 LSB"

[[spec]]
name = "ripple_10mhz"
figure = "ripple10.ifs_ripple_lsb"
max = 2.0
unit = "LSB"
stretch = true
about = "ripple at 10 MHz"
