# Design failures

Each entry is a failure met while building idac8, with its cause and the fix. Figures come from schematic
simulations unless an entry says otherwise.

## Reference generator

- **Native follower had no model at L = 1 um.** nfet_03v3_nvt is binned only for L from 0.5 to 0.908 um
  and for L of 4 um and more, so ngspice stopped with "could not find a valid modelname". The follower now
  uses L = 0.9 um.
- **Start-up pull-down stopped the ss operating point.** An nfet_01v8 of W = 0.42 um, L = 20 um falls in a
  bin whose Pclm turns negative at ss and -40 C, a fatal model check that showed up only as a failed
  transient operating point. The pull-down is now four W = 0.5 um, L = 20 um devices in series.
- **IBN was 1.6 % above I_REF at ff_125C_1v98.** The lvt threshold falls to about 0.16 V there, so the
  mirror gate rose to about 1.6 V and pushed the reference cascode out of saturation. The mirror units were
  moved into strong inversion (W = 5 um, L = 4 um) and the cascodes lengthened to L = 4 um. The error is
  now 0.31 %, still above the 0.3 % share of the full-scale budget at that corner.
- **OTA phase margin fell to 65 deg at tt and 61 deg at ff.** A load mirror of W = 20 um, L = 4 um put
  its pole near 5 MHz. With W = 10 um, L = 2 um the loop bench gives 76 deg at tt and 63 deg at ff.
