* loop: phase margin of the reference loop, probe between the OTA output and the reference's gate line

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdda 0.1
vreference vreference_source 0 {vref}
rreference vreference_source vref 1k

* REFERENCE LOOP, BROKEN AT THE GATE LINE
* refgen's three blocks, instantiated here so that the probe can sit between the OTA output and the gate
* line of the reference and its mirrors; SENSE on the OTA's non-inverting input, as in refgen
xob vdda 0 vgp vct vgn vcn vcp vgs 0 vdda ota_bias
xota vdda 0 sense vref out vgp vcp vct vgn vgs vcn vlow ota_fc
vprobe out gate dc 0 ac 1
iprobe 0 gate dc 0 ac 0
xvi vdda 0 gate sense ibn_ref ibc ibs vlow vdda 0 vi_ref
vibn ibn_ref ibn 0

* NEXT STAGE
xbias vdda 0 ibn ibc ibs vbn vbc vswl 0 bias_casc

.control
set num_threads=1
op
ac dec 40 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g

* Middlebrook double injection: voltage ratio from the first run, current ratio from the second
let tv = -ac1.v(out)/ac1.v(gate)
let ireturn = ac2.i(vprobe)
let ti = -ireturn/(ireturn+1)
let loopgain = (tv*ti-1)/(tv+ti+2)
let frequency_hz = real(ac1.frequency)
let loop_re = real(loopgain)
let loop_im = imag(loopgain)

set wr_singlescale
set wr_vecnames
wrdata loop.txt frequency_hz loop_re loop_im

* SUPPLY RIPPLE INTO IBN, LOOP CLOSED
* 100 mV at 1 MHz on the supply; IBN's share of full scale in LSB (IBN sets full scale through the replica).
* The gate line's MIM to VDDA is what keeps V_SG still here.
alter vprobe acmag=0
alter iprobe acmag=0
alter vsupply acmag=0.1
ac lin 1 1e6 1e6
let ibn_ripple_1mhz_lsb = abs(ac3.i(vibn)) / abs(op1.i(vibn)) * 255
echo "ibn_ripple_1mhz_lsb = $&ibn_ripple_1mhz_lsb"
.endc
.end
