* bias_order: the bias block fed by its three input currents in the orders that stress its start-up: IBN 5 us
* ahead of IBC and IBS; then, after a brown-out, IBN back at once and IBC and IBS over 40 us.
* bias_casc and the array, clock held, cell nodes at a fixed drain level through 100 ohm (as startup_vref). The
* reference is left out so that the order does not depend on its timing. Figures come from post_bias_order.py.

* SUPPLY, 0 to VDD in 1 us; 0 V from 31 to 40 us
Vsup vsup 0 pwl(0 0 1u {vdd} 30u {vdd} 31u 0 40u 0 41u {vdd})
Rsup vsup vdda 0.1

* INPUT CURRENTS
* Currents from VDDA, as the reference's mirrors give them, and gone while the supply is. First IBN from
* 1 us and IBC and IBS, which build VBC and VSWL, from 6 us, each in 1 us; after the brown-out IBN from 42 us
* in 1 us and IBC and IBS from 42 to 82 us, so that VBC comes up long after VBN is free to.
Ibn vdda ibn pwl(0 0 1u 0 2u 20u 30u 20u 31u 0 42u 0 43u 20u)
Ibc vdda ibc pwl(0 0 6u 0 7u 10u 30u 10u 31u 0 42u 0 82u 10u)
Ibs vdda ibs pwl(0 0 6u 0 7u 10u 30u 10u 31u 0 42u 0 82u 10u)

XBIAS vdda 0 ibn ibc ibs vbn vbc vswl bias_casc
XARRAY 0 vbn vbc c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 cs_array
Vcell cell 0 0.8
Rc18 c18 cell 100
Rc17 c17 cell 100
Rc16 c16 cell 100
Rc15 c15 cell 100
Rc14 c14 cell 100
Rc13 c13 cell 100
Rc12 c12 cell 100
Rc11 c11 cell 100
Rc10 c10 cell 100
Rc9 c9 cell 100
Rc8 c8 cell 100
Rc7 c7 cell 100
Rc6 c6 cell 100
Rc5 c5 cell 100
Rc4 c4 cell 100
Rc3 c3 cell 100
Rc2 c2 cell 100
Rc1 c1 cell 100
Rc0 c0 cell 100

.save i(vcell) v(vdda) v(vbn) v(vbc) v(ibn)
.control
set num_threads=1
tran 20n 110u 0 20n
set wr_singlescale
set wr_vecnames
wrdata bias_order.txt i(vcell) v(vdda) v(vbn) v(vbc) v(ibn)
.endc
.end
