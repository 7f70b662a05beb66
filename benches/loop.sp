* loop: phase margin of the reference loop, Tian probe between OTA output and follower gate

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdda 0.1
vreference vreference_source 0 {vref}
rreference vreference_source vref 1k

* REFERENCE LOOP, BROKEN AT THE FOLLOWER GATE
* refgen's three blocks, instantiated here so that the probe can sit between OTA output and follower gate
xob vdda 0 vgp vcp vgn vcn ota_bias
xota vdda 0 vref sense out vgp vcp vgn vcn ota_fc
vprobe out gate dc 0 ac 1
iprobe 0 gate dc 0 ac 0
xvi vdda 0 gate sense ibn ibc ibs vi_ref

* NEXT STAGE
xbias vdda 0 ibn ibc ibs vbn vbc vswl bias_casc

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
let gain_db = vdb(loopgain)
let phase_deg = 180/pi*cph(loopgain)

* UNITY-GAIN CROSSING
* Searched by hand, since meas would print its own copies of the figures.
let frequency_hz = real(ac1.frequency)
let points = length(gain_db)
let found = 0
let index = 1
while index < points
  if found = 0 & gain_db[index-1] >= 0 & gain_db[index] < 0
    let share = gain_db[index-1]/(gain_db[index-1]-gain_db[index])
    let ugb = frequency_hz[index-1]*(frequency_hz[index]/frequency_hz[index-1])^share
    let phase_ugb = phase_deg[index-1]+share*(phase_deg[index]-phase_deg[index-1])
    let found = 1
  end
  let index = index+1
end

* GAIN MARGIN
* Every crossing of -180 deg (and of -540 deg, should the phase wrap) above the unity-gain frequency;
* the worst, that is the least margin, is printed. A notch can bring the gain back up near a crossing.
let gm_found = 0
let gm_db = 1e3
let index = 1
if found = 0
  let index = points
end
while index < points
  if frequency_hz[index] > ugb
    let p0 = phase_deg[index-1]
    let p1 = phase_deg[index]
    let crossed = 0
    if (p0 + 180)*(p1 + 180) <= 0 & p0 <> p1
      let target = -180
      let crossed = 1
    end
    if (p0 + 540)*(p1 + 540) <= 0 & p0 <> p1
      let target = -540
      let crossed = 1
    end
    if crossed = 1
      let share = (target-p0)/(p1-p0)
      let gain_x = gain_db[index-1]+share*(gain_db[index]-gain_db[index-1])
      if -gain_x < gm_db
        let gm_db = -gain_x
        let gm_freq = frequency_hz[index-1]*(frequency_hz[index]/frequency_hz[index-1])^share
      end
      let gm_found = 1
    end
  end
  let index = index+1
end

* A negative-feedback loop starts at 0 deg. The phase at the crossing is taken into (-360, 0] so that a
* loop whose sign is inverted (starting at 180 deg) reads a negative margin, not one above 180 deg.
if found = 1 & gain_db[0] > 0
  let phase_wrapped = phase_ugb
  while phase_wrapped > 0
    let phase_wrapped = phase_wrapped - 360
  end
  while phase_wrapped <= -360
    let phase_wrapped = phase_wrapped + 360
  end
  let pm_deg = 180+phase_wrapped
  let dc_phase_deg = phase_deg[0]
  echo "dc_phase_deg = $&dc_phase_deg"
  let ugb_mhz = ugb/1e6
  let a0_db = gain_db[0]
  echo "pm_deg = $&pm_deg"
  echo "ugb_mhz = $&ugb_mhz"
  echo "a0_db = $&a0_db"
  if gm_found = 1
    let gm_mhz = gm_freq/1e6
    echo "gm_db = $&gm_db"
    echo "gm_mhz = $&gm_mhz"
  else
    echo "loop: the phase never reaches -180 deg below 1 GHz, no gain margin printed"
  end
else
  echo "loop: no unity-gain crossing, no figure printed"
end
.endc
.end
