# Bypass output: the tank is parted from RFOUT

The bypass path's output side now has a parting switch. A 600 um sg13_hv switch (with a 5.4 pF block) sits in the gain path between the core's RFOUT pin and the pad. It is on in gain mode, and in bypass it leaves only its off capacitance between the sleeping tank and RFOUT. We tried the other option first, matching the path's output with the sleeping tank in it, and it can't meet the bypass S22 row.

## Why the tank can't stay in the match

The tapped coil is the gain mode's output match, and its own loss is the 50 ohm. With Q2 asleep, RFOUT still sees the tank as about 56 ohm at tt (47 - j22 ohm at slow_hot and 40 + j19 ohm at fast_cold, at 5.8 GHz). That is almost the load's conductance, so the tank takes close to half the bypassed power whatever the path looks like. S22 is worse still. A through path that looks like 50 ohm gives about -9.4 dB of S22 at best, and the cap corners move the tank's resonance by about 0.5 GHz, so the dip never covers the band at every corner. We swept the RFOUT arm (250 to 600 um), the DC blocks (30 to 60 um sides, and the output block alone down to 14 um) and the shunt arm. A small output block helps the fast corners and hurts the slow ones, and nothing brought the worst S22 above -7.6 dB.

## Figures

The figures are on the extracted core with 1 um fingers throughout. The first three rows of option A and the row before the retune use a 200 um detune switch and a 320 um RFIN arm. The final option B has 150 and 200 um.

| | Tank in the match (A) | Parting switch, 600 um (B) |
|---|---|---|
| Bypass S21 at 5.8 GHz, worst corner | -7.2 dB (slow_hot) | -5.4 dB (slow_hot), final |
| Bypass S22 in band, worst corner | -7.8 dB (fast_cold) | -10.7 dB (fast_hot), final |
| Bypass S11 in band, worst corner | -13.2 dB (fast_cold) | -20.7 dB (slow_hot), final |
| Gain-mode S21 at slow_hot, before the retune | 12.01 dB | 11.02 dB (530 um), 11.19 dB (800 um) |
| Gain-mode S21 at slow_hot, after the retune | | 12.26 dB (600 um), final |

In the final design the switch costs about 0.8 dB of gain-mode S21 at slow_hot (its on-resistance of about 6 ohm at ss and 85 C, its junctions and the block). We got most of it back by retuning the tank: Cm goes from 16.8 to 15.4 um and L1 from 0.4957 to 0.57 nH, which centres the tank between the cap corners and matches it through the switch. A switch of 800 um gave only 0.1 dB more gain and lost 0.5 dB of bypass S22, so 600 um stays.

## Finger width

Every switch in lna_bypass has fingers of 1 um (the parting switch 2 um). The kit's sg13_hv card floats the bulk through 0.002 ng/w ohm, so an 8 um finger puts about 240 ohm behind the junctions, right where their loss at 5.8 GHz is largest. With the same widths, 8 um fingers cost 0.24 dB more NF at slow_hot in gain mode than 1 um fingers. Note that this rests on the card's bulk network. The extracted cell, with its own substrate ties, must confirm it once the block is drawn.

## What each element costs in gain mode

`make bypass-costs` (doc/runs/bypass_costs.txt) runs sparam and noise at slow_hot on copies of the tree, each with one element of lna_bypass taken out, on the extracted core with the lumped coils. Cex, Cm and L1 keep their retuned values in every copy, so each row is what its element costs in the design as built, not what the retune won back. The whole design reads S21 12.226 dB and NF 2.403 dB at slow_hot.

| Taken out | Gain-mode S21 | Its cost | Gain-mode NF | Its cost |
|---|---|---|---|---|
| detune switch SDET (150 um) | 12.516 dB | 0.29 dB | 2.276 dB | 0.128 dB |
| RFIN arm, CIN and SIN (200 um) | 12.356 dB | 0.13 dB | 2.324 dB | 0.079 dB |
| RFOUT arm, COUT and SOUT (400 um) | 12.509 dB | 0.28 dB | 2.397 dB | 0.006 dB |
| shunt arm, CSH and SSH (80 um) | 11.760 dB | -0.47 dB | 2.395 dB | -0.009 dB |
| parting switch SAMP (600 um) and its block CAMP, as shorts | 12.966 dB | 0.74 dB | 2.381 dB | 0.022 dB |
| the wire loads of lna_bypass | 12.265 dB | 0.04 dB | 2.387 dB | 0.016 dB |

The shunt arm's cost is negative, because the matches were tuned with it on: with it on the middle of the open path sits at VSSO, and the open arms' off capacitance loads RFIN and RFOUT to ground; without it they hang from a floating node. That reading of the 0.47 dB was not run separately. Cex's shrink from 13.6 to 12.8 um, which makes room for the detune switch's 31 fF, and the tank's retune are not in this list, because they are in lna_core and ip/lna.spice, not in lna_bypass.
