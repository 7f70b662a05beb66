* obias_supply: ota_bias alone, loaded by the OTA it biases (the sheet, in unity feedback through a level
* shift as in ota_alone), PD low. The supply rises to 1.62 V in 1 us, holds to 20 us, ramps to 1.98 V
* by 60 us and holds to 80 us. I_B is read as the current of a probe copy of MP1 (W 5, L 4, the OTA's
* mirror unit) at MP1's own gate and drain voltage; the row is its spread over the supply range.

* SUPPLY
vsupply vdda 0 pwl(0 0 1u 1.62 20u 1.62 60u 1.98 80u 1.98 90u {vdd} 100u {vdd})

* THE BIAS AND ITS LOAD
xob vdda 0 vgp vct vgn vcn vcp vgs 0 vdda ota_bias
.include $ROOT/build/netlist/ota_fc.spice
vinp inp 0 {vref}
binn inn 0 v = v(out) - v(vdda) + 0.75 + {vref}
xota vdda 0 inp inn out vgp vcp vct vgn vgs vcn vlow ota_fc
cgate out vdda 10p
cvlow vlow 0 10f

* I_B PROBE: a copy of MP1 with its gate and drain at VGP
eprobe probe_drain 0 vgp 0 1
vmeter probe_drain probe_d 0
xprobe probe_d vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

.save v(vdda) v(vgp) v(out) i(vmeter)
.control
set num_threads=1
tran 50n 100u 0 50n
* Uniform 50 ns steps: point 380 is 19 us (1.62 V), point 1580 is 79 us (1.98 V), point 1980 is 99 us.
linearize v(vdda) v(vgp) i(vmeter)
if length(time) <> 2001
  echo obias_supply: the transient did not reach 100 us
  quit 1
end
let ib = -i(vmeter)
let ib_low = ib[380]
let ib_high = ib[1580]
let ib_max = vecmax(ib[380,1580])
let ib_min = vecmin(ib[380,1580])
* The bias must have started and settled at 1.62 V: I_B between 0.2 and 20 uA and still over 1 us.
if ib_low < 0.2u or ib_low > 20u or abs(ib[360] - ib_low) > 0.001 * ib_low
  echo obias_supply: bias not started or not settled at 1.62 V, I_B $&ib_low
  quit 1
end
let ib_low_ua = 1e6 * ib_low
let ib_high_ua = 1e6 * ib_high
let ib_span_pct = 100 * (ib_max - ib_min) / ib_low
let ib_corner_ua = 1e6 * ib[1980]
echo "ib_1v62_ua = $&ib_low_ua"
echo "ib_1v98_ua = $&ib_high_ua"
echo "ib_span_pct = $&ib_span_pct"
echo "ib_ua = $&ib_corner_ua"
quit 0
.endc
.end
