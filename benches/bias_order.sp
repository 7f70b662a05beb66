* bias_order: the bias block fed its three input currents in the orders that stress its start-up: IBN 5 us
* ahead of IBC and IBS; then, after a brown-out, IBN back at once and IBC and IBS over 40 us.
* bias_casc and the core, clock held, every cell steered to IOUTP at the full-scale output level (as
* startup_vref). The reference is left out so that the order does not depend on its timing; each input is
* fed through a resistor from a stepped source instead. Figures come from post_bias_order.py.

* SUPPLY, 0 to VDD in 1 us; 0 V from 31 to 40 us
Vsup vsup 0 pwl(0 0 1u {vdd} 30u {vdd} 31u 0 40u 0 41u {vdd})
Rsup vsup vdda 0.1

* INPUT CURRENTS
* Each pin sinks into an NMOS diode near 0.8 V, so a resistor from a stepped source gives about the
* reference's current: 20 uA into IBN, 10 uA into IBC and IBS at VDD. First IBN from 1 us and IBC and IBS,
* which build VBC and VSWL, from 6 us, each in 1 us; all gone with the supply; after the brown-out IBN from
* 42 us in 1 us and IBC and IBS from 42 to 82 us, so that VBC comes up long after VBN is free to.
.param rbn={(vdd - 0.8) / 20u} rbc={(vdd - 0.8) / 10u}
Vbn_src bn_src 0 pwl(0 0 1u 0 2u {vdd} 30u {vdd} 31u 0 42u 0 43u {vdd})
Rbn bn_src ibn {rbn}
Vbc_src bc_src 0 pwl(0 0 6u 0 7u {vdd} 30u {vdd} 31u 0 42u 0 82u {vdd})
Rbc bc_src ibc {rbc}
Rbs bc_src ibs {rbc}

XBIAS vdda 0 ibn ibc ibs vbn vbc vswl 0 bias_casc

* CORE, CLOCK HELD AT FULL SCALE
* Every cell steers to IOUTP: GP at VDDA, GN at VSWL. Vcell holds IOUTP at the full-scale output level and
* reads full scale; IOUTN, which carries nothing, sits at VDDA.
XARRAY 0 vbn vbc
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl
+ ioutp vdda cs_array
Vcell ioutp 0 {vdd - 0.51}

.save i(vcell) v(vdda) v(vbn) v(vbc) v(ibn)
.control
set num_threads=1
tran 20n 110u 0 20n
set wr_singlescale
set wr_vecnames
wrdata bias_order.txt i(vcell) v(vdda) v(vbn) v(vbc) v(ibn)
.endc
.end
