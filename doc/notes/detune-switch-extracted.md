# Detune switch in the core: extracted junctions and the retune

The detune switch is a 150 um sg13_hv_nmos across BASE and EMIT, beside Cex in lna_amp. It is on while the amplifier sleeps, so that the sleeping input's series resonance (Cbin, Lb, C_T and Le) doesn't load RFIN in bypass. Its gate comes from THRU through a 20 kohm rppd, and THRU is now a pin of the core. The core draws it as two columns of fifteen 5 um fingers, one below Cex and one above, between the BASE sheet on TopMetal1 and the EMIT sheet on Metal5. lna_bypass no longer holds it, nor its BASE and EMIT wire loads.

## What the extraction adds

Extraction turns the switch into one-finger devices, and each one carries the card's own bulk network to VSS (0.002/w, so 400 ohm at 5 um). In parallel they put the bulk about 13 ohm from VSS whatever the finger width, where the schematic's single device of 30 fingers floats it behind 400 ohm. The junctions then load BASE and EMIT to VSS at 5.8 GHz. The trial switches of the switch trials' record (`make switch-trials`, extracted trial cells, tt, gate and channel at 0 V) show this per 200 um:

| Trial, 200 um | Drain to VSS | Source to VSS | Drain to source, off |
|---|---|---|---|
| 1 um fingers, extracted | 87.4 fF | 98.5 fF | 50.6 fF |
| 2 um fingers, extracted | 76.9 fF | 86.2 fF | 36.7 fF |
| one schematic device, 1 um fingers | 1.1 fF | 1.1 fF | 45.0 fF |

Scaled to 150 um with 2 um fingers, that is about 58 fF on BASE and 65 fF on EMIT to VSS, and 28 fF across them. The schematic counted only the 31 fF across, which Cex had given up (13.6 to 12.8 um).

Because the bulk's path to VSS is the same for any finger width, wider fingers only take away junction sidewall and devices, and we chose 5 um. The bypass's switches keep 1 and 2 um, which were chosen on the schematic's bulk network. On the retuned core (below), at `signoff sim signoff/lna.toml sparam stab noise --corner tt,slow_hot,fast_cold --samples 0 --at byp=0,1`, extracted, each width drawn on a copy of the tree:

| Figure | 1 um fingers (150) | 2 um fingers (75) | 5 um fingers (30) |
|---|---|---|---|
| S21 at tt | 14.02 dB | 14.21 dB | 14.33 dB |
| S21 at slow_hot | 11.60 dB | 11.81 dB | 11.94 dB |
| NF at tt | 1.83 dB | 1.77 dB | 1.74 dB |
| NF at slow_hot | 2.64 dB | 2.56 dB | 2.50 dB |
| K with 100 pH ground bonds, fast_cold | 1.154 | 1.089 | 1.049 |
| Bypass S22, worst of the three corners | -9.09 dB (slow_hot) | -9.08 dB (slow_hot) | -9.07 dB (slow_hot) |

The device count matters for CI. With 2 um fingers the model bench at slow_hot (`signoff sim signoff/lna.toml model --corner slow_hot --samples 0 -j 1`, extracted) did not finish within the tool's 30 minutes. Each of its compression transients took 4.7 to 5.5 minutes, against 2.9 and 3.5 minutes for the first two on the tree before the move, run at the same time on the same machine. With 5 um fingers, in a later run beside other benches of ours, they took 3.5 to 3.6 minutes.

## The retune

With the switch moved and extracted with 2 um fingers and nothing else changed (Cex 12.8 um), the core lost 0.36 dB of S21 at tt and 0.44 dB at slow_hot, and NF rose by 0.13 and 0.21 dB. Rollett K with 100 pH ground bonds (row k_ground) read 0.970 at fast_cold near 8.1 GHz. It was already below 1 before the move: 0.920 with the switch as a schematic device in lna_bypass, once the RF pads carried the kit's 2 kV ESD pair. The pads' diodes tie RFIN and RFOUT to VCC and VSS, which gives the output's signal more ways into the input's ground bond and the supply. We did not separate those paths. K dips near the L1-Cm series resonance, about 8 GHz.

Each knob was run on a copy of the tree with 2 um fingers, extracted (`signoff sim signoff/lna.toml sparam stab noise --corner tt,slow_hot,fast_cold --samples 0 --at byp=0`, and all five corners with `--at byp=0,1` where a bypass figure is given):

| Cex | Lb | Rcm length | S21, slow_hot | NF, slow_hot | S11, fast_cold | K with 100 pH, fast_cold | Bypass S22, worst |
|---|---|---|---|---|---|---|---|
| 12.8 um | 1.732 nH | 0.5 um | 11.79 dB | 2.64 dB | -12.63 dB | 0.970 | |
| 11.4 um | 1.732 nH | 0.5 um | 12.18 dB | 2.48 dB | -11.28 dB | 0.865 | |
| 10.8 um | 1.732 nH | 0.5 um | 12.33 dB | 2.42 dB | -10.78 dB | 0.822 | -9.22 dB |
| 10.8 um | 1.732 nH | 1.0 um | 11.52 dB | 2.46 dB | -10.77 dB | 1.069 | |
| 10.8 um | 2.3 nH | 0.5 um | 12.14 dB | 2.74 dB | -17.71 dB | 1.065 | -8.88 dB |
| 10.8 um | 2.1 nH | 0.7 um | 11.93 dB | 2.61 dB | -14.75 dB | 1.082 | -9.01 dB |
| 10.8 um | 2.0 nH | 0.7 um | 11.97 dB | 2.55 dB | -13.49 dB | 1.037 | -9.09 dB |
| 10.8 um | 2.0 nH | 0.8 um | 11.81 dB | 2.56 dB | -13.49 dB | 1.089 | -9.08 dB |

A larger Cex, a longer Rcm and a larger Lb each raise K, and the first two pay for it in S21 at slow_hot at about the same rate. A larger Lb costs almost no gain and improves S11, but it costs NF through its loss and, in bypass, it makes RFIN's side of the path more reactive, which takes bypass S22 past its -9 dB row at 2.3 nH. The last row is the design: Cex 10.8 um, Lb 2.0 nH (2.9 ohm DC, scaled with its length), Rcm 0.8 um. It was kept when the fingers went to 5 um, which gave 0.13 dB more S21 at slow_hot and K 1.049. Rcm at 0.9 um would have raised K to 1.099 for 0.16 dB of S21, but with it the noise deck's operating point in bypass at tt failed ("timestep too small"), so we stayed at 0.8 um. Cm stays at 15.4 um. With Cex 10.8 um, Lb 1.732 nH and Rcm 0.5 um, a 14.8 um Cm read S22 -9.25 dB at fast_cold and a 16.0 um Cm -8.24 dB at slow_hot, against the -10 dB row.

## Figures before and after

Both columns are extracted, with the kit's 2 kV ESD pair in the RF pads, from `signoff sim signoff/lna.toml sparam stab noise --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --at byp=0,1`. Before is the tree with the switch as a schematic device in lna_bypass and Cex 12.8 um. The worst corner is named beside each figure.

| Row | Before, tt | Before, worst | After, tt | After, worst |
|---|---|---|---|---|
| S21 (at least 11 dB) | 14.45 dB | 12.23 dB (slow_hot) | 14.33 dB | 11.94 dB (slow_hot) |
| S11 (at most -9 dB) | -13.70 dB | -10.96 dB (fast_cold) | -16.88 dB | -12.75 dB (fast_cold) |
| S22 (at most -10 dB) | -22.58 dB | -10.90 dB (slow_hot) | -21.04 dB | -11.12 dB (slow_hot) |
| NF (at most 3.8 dB) | 1.70 dB | 2.43 dB (slow_hot) | 1.74 dB | 2.50 dB (slow_hot) |
| K, 0.5 to 20 GHz (at least 1) | 2.86 | 2.14 (fast_cold) | 2.82 | 2.41 (fast_cold) |
| K with 100 pH ground bonds (at least 1) | 1.472 | 0.920 (fast_cold), missed | 1.466 | 1.049 (fast_cold) |
| Bypass S21 (at least -8 dB) | -4.46 dB | -5.61 dB (slow_hot) | -4.12 dB | -5.17 dB (slow_hot) |
| Bypass S11 (at most -9 dB) | -32.4 dB | -25.8 dB (slow_hot) | -25.4 dB | -23.1 dB (fast_cold) |
| Bypass S22 (at most -9 dB) | -9.61 dB | -9.23 dB (fast_hot) | -9.43 dB | -9.07 dB (slow_hot) |

S21 over 10 seeds at slow_hot is 11.78 dB at worst (11.78 to 12.07 dB, `signoff sim signoff/lna.toml sparam --corner slow_hot -j 1`, extracted). The NF stretch row for gain mode with the bypass in place (at most 1.70 dB at tt) reads 1.74 dB, and missed by 0.0002 dB before.

The transient benches were run at tt and slow_hot with 5 um fingers, extracted (`signoff sim signoff/lna.toml byp_rise byp_fall byp_edges wake --corner tt,slow_hot --samples 0 -j 1`). The path settles 111 ns after BYP rises at tt and 145 ns at slow_hot (at most 200 ns), Ic1 is within 2 % 90 and 99 ns after BYP falls, and the core wakes in 50 ns. pdown, func, supply and byp_idd were run at tt with 2 um fingers only, and every row held.

In that run byp_fall lost its operating point at tt. It starts in bypass, gmin stepping and source stepping failed after the HBTs' self-heating network returned NaN, and the transient start stopped on "timestep too small". The same deck had converged with 2 um fingers, and the noise deck in bypass at tt failed the same way with 5 um fingers and a 0.9 um Rcm, so the bypass operating point is fragile rather than wrong. benches/byp_tone.sp now sets gmin to 1e-15, as tried earlier for the note "Operating point with the bypass in place" (Fix), and byp_fall at tt then gives the same levels as with 2 um fingers (settled at -44.14 and -26.26 dBV, 86 ns). The deck was rerun at all five corners with `signoff sim signoff/lna.toml byp_rise byp_fall --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 1`, and every operating point was found. The path settles within 84 to 145 ns of BYP rising (slow_hot is the worst), and the tone overshoots its settled level by at most 0.04 dB on either edge.

The bypass's two-tone and supply-current benches found their operating points with 5 um fingers too (`signoff sim signoff/lna.toml byp_twotone byp_idd --corner tt,fast_hot --samples 0 -j 1`): IIP3 in bypass 28.3 dBm at tt, slope 2.94, and 4.1 nA in bypass at fast_hot.

The model bench at slow_hot with 5 um fingers (`signoff sim signoff/lna.toml model --corner slow_hot --samples 0 -j 1`, extracted) took 29.7 minutes beside other runs, against the tool's limit of 30, and met every row: IIP3 on the transistors -1.27 dBm, the model's -1.10 dBm, model S21 within 0.001 dB. That bench's transistor runs must still be cut as the design review asks.

Bypass S22 keeps only 0.07 dB of margin at slow_hot. It was 0.23 dB before, and the ESD pair had already taken most of it. The detune switch and Lb set RFIN's side of the path, so a later re-match of the path's output side should be run with this core.
