# The single-device probe that read no 1/f noise

The first version of this note said that the kit's devices give no 1/f noise in `.noise`. A probe of one nmos_lvt (8 fins, Vgs 0.35 V) had read a drain noise density of 2.71 pA/rtHz, flat from 100 Hz to 1 GHz, and a copy of the card with fnoimod = 1 and the BSIM-CMG default noia, noib, noic, em and ef had read the same. From this the note concluded that every device noise in the jitter estimate was thermal, and that the estimate was low by a flicker part it could not size. That conclusion was wrong, and the jitter bench's own ring spectra had shown 1/f noise all along.

## What the kit gives

One device is held at |Vgs| = |Vds| = 0.35 V, and a CCVS turns the current of the source that holds its drain into the output.

    .include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
    .temp 25
    .options sparse
    vg g 0 dc 0.35 ac 1
    vd d 0 dc 0.35
    Nn1 d g 0 0 nmos_lvt nfin=8 l=21n
    hout out 0 vd 1
    .control
    noise v(out) vg dec 1 1e3 1e9
    setplot noise1
    print onoise_spectrum
    .endc

Drain noise current in pA/rtHz at 25 C, ngspice 45 with the kit's OSDI BSIM-CMG (pmos with both voltages negative):

| Device | Card | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 1 GHz |
|---|---|---|---|---|---|---|---|
| nmos_lvt | TT | 94.0 | 29.8 | 9.78 | 4.04 | 2.90 | 2.75 |
| nmos_lvt | SS | 82.1 | 26.1 | 8.53 | 3.48 | 2.46 | 2.32 |
| nmos_lvt | FF | 98.1 | 31.2 | 10.3 | 4.48 | 3.38 | 3.24 |
| pmos_lvt | TT | 62.1 | 19.7 | 6.55 | 2.85 | 2.16 | 2.07 |
| pmos_lvt | SS | 57.6 | 18.3 | 6.03 | 2.56 | 1.88 | 1.79 |
| pmos_lvt | FF | 62.9 | 20.0 | 6.73 | 3.12 | 2.49 | 2.41 |

Every row falls as 1/f in power and meets its white floor near 1 MHz. The figures do not move to the printed digits without `.options sparse`, without `set ngbehavior=hsa`, with the corner header that signoff writes for tt, or with `m=8` in place of `nfin=8`. A noise run with a summary count lists the device's generators, and for the tt nmos the 1overf generator reads 94 pA/rtHz at 1 kHz and 0.094 at 1 GHz.

## Why the probe read a flat density

The probe's deck was not kept, so the line that lost the 1/f noise cannot be shown. Of the changes tried, two give a flat density from the deck above. BSIM-CMG's 1/f power scales with the drain current, so a device with its drain held at its source reads only the channel's thermal noise, 3.35 pA/rtHz flat at tt. A card with noia = noib = noic = 0 reads the white level alone, 2.75 pA/rtHz flat. The probe's 2.71 pA/rtHz lies near the second and far from the first, so its deck most likely read a device whose flicker generator was zeroed or not read, rather than one without drain current. `.options klu` does not give a flat density: the noise analysis stops with "Noise simulation is not (yet) supported with 'option KLU'".

The reasoning that went with the probe was wrong in two further places. A card that sets no noise parameters leaves BSIM-CMG's defaults in force (NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, EM 4.1e7, EF 1), and these give the 1/f noise in the table, so the missing parameters were no sign of missing 1/f noise. And fnoimod is not a parameter of BSIM-CMG 107, whose 1/f model is always on: ngspice prints "unrecognized parameter (fnoimod) - ignored", so the edited card tested nothing.

## What the estimate carries

The ring's `.noise` at its cycle points takes the kit's 1/f noise with it, and the estimate carries it in three ways. The ring's slow noise enters through the ISF's mean, the header's through the ring supply and Kvco, and the gm's at its 1 MHz level. The ring sweep now starts at 100 Hz, and the bench prints the ring's 1/f corner, the header's, and the 1/f^3 corner of the free ring's phase noise. `make budget` on commit 4e9a51d gave them as 0.28 MHz, 0.20 MHz and 12.0 kHz at tt, 0.18 MHz, 0.11 MHz and 4.1 kHz at ss, and 0.46 MHz, 0.30 MHz and 13.3 kHz at ff. The estimate of random jitter from the ISF and device noise on the schematics stayed at 1.25, 1.58 and 1.02 ps, as in the run on 1e7317a, because the wider sweep adds only offsets below the jitter band. The 1/f paths still left out are listed in Jitter estimate, What the estimate leaves out.
