# Extracted bypass switches

The bypass path's four sg13_hv switches (the 200 um RFIN arm, the 80 um shunt arm, the 400 um RFOUT arm and the 600 um parting switch) were sized on the schematic, where each is one device of the kit's card. Extraction splits a switch into one device per finger, and each of those carries the card's bulk network of its own (0.002/w ohm, 2 kohm at 1 um). In parallel they put about 0.002/W from the switch's bulk to VSS (10 ohm at 200 um) whatever the finger width, where the schematic's single device has 0.002 ng/W (2 kohm at 200 um with 1 um fingers). The junctions then load both terminals to VSS at 5.8 GHz. We drew trial switches, extracted them, and put them into lna_bypass on a copy of the tree to see what that does to the path, to the matches and to the transients' run time.

## Trial switches

layout/switch_trials.py draws each trial as rows of nmosHV PCells (l = 0.45 um) in facing pairs around shared drain buses, inside a ptap1 ring on VSS, with the source and drain straps outside the ring on Metal2 to Metal5. benches/switch_trials.sp measures each switch from Y-parameters at 5.8 GHz with its gate fed through 20 kohm, extracted beside the schematic's one device of the same width and fingers. Ron is with the gate at VCC and the channel at 0 V. Coff is drain to source with the gate at 0 V and the channel at 0 V or at VCC. The capacitance to VSS is taken at each terminal with the other held at AC ground, so it counts every current that does not return through the other terminal.

All figures in both tables are from `make switch-trials` (doc/runs/switch_trials.txt), at tt (27 C, 1.8 V).

| Trial | Devices extracted | Ron | Coff, channel 0 V / 1.8 V | To VSS on, D / S | To VSS off at 0 V, D / S | To VSS off at 1.8 V, D / S |
|---|---|---|---|---|---|---|
| 200 um, 1 um fingers, extracted | 200 | 12.3 ohm | 38.8 / 35.9 fF | 117 / 126 fF | 89 / 97 fF | 76 / 84 fF |
| 200 um, 1 um fingers, schematic | 1 | 12.3 ohm | 45.0 / 34.5 fF | 1.1 / 1.1 fF | 1.1 / 1.1 fF | 1.4 / 1.4 fF |
| 200 um, 2 um fingers, extracted | 100 | 11.8 ohm | 31.5 / 28.4 fF | 100 / 108 fF | 78 / 85 fF | 65 / 72 fF |
| 200 um, 2 um fingers, schematic | 1 | 11.8 ohm | 43.9 / 33.3 fF | 3.2 / 3.3 fF | 3.3 / 3.4 fF | 3.8 / 3.9 fF |
| 200 um, 5 um fingers, extracted | 40 | 11.6 ohm | 27.6 / 24.4 fF | 89 / 99 fF | 71 / 80 fF | 58 / 66 fF |
| 200 um, 5 um fingers, schematic | 1 | 11.7 ohm | 39.7 / 28.9 fF | 10.6 / 11.1 fF | 12.3 / 12.8 fF | 13.0 / 13.4 fF |
| 600 um, 1 um fingers, extracted | 600 | 4.1 ohm | 115.6 / 106.7 fF | 339 / 361 fF | 256 / 276 fF | 216 / 235 fF |
| 600 um, 1 um fingers, schematic | 1 | 4.1 ohm | 136.2 / 105.1 fF | 0.4 / 0.4 fF | 0.4 / 0.4 fF | 0.6 / 0.6 fF |
| 600 um, 2 um fingers, extracted | 300 | 3.9 ohm | 93.8 / 84.6 fF | 290 / 308 fF | 224 / 240 fF | 186 / 200 fF |
| 600 um, 2 um fingers, schematic | 1 | 3.9 ohm | 135.5 / 104.1 fF | 1.6 / 1.6 fF | 1.6 / 1.6 fF | 2.1 / 2.1 fF |
| 600 um, 5 um fingers, extracted | 120 | 3.9 ohm | 82.3 / 72.8 fF | 259 / 275 fF | 205 / 219 fF | 167 / 179 fF |
| 600 um, 5 um fingers, schematic | 1 | 3.9 ohm | 132.7 / 100.9 fF | 7.4 / 7.6 fF | 7.5 / 7.7 fF | 8.7 / 8.9 fF |

At slow_hot (ss, 85 C, 1.71 V) the same run gives Ron of 18.1, 17.4 and 17.0 ohm for 200 um with 1, 2 and 5 um fingers, and 6.0, 5.8 and 5.7 ohm for 600 um, the same on both sides. The capacitance to VSS of the extracted trials is 4 to 6 % higher than at tt, and Coff 1 to 4 % lower.

The extracted load to VSS is 0.3 to 0.6 fF per um on each terminal, where the schematic's device shows at most 14 fF. It is largest with the switch on and smallest with the channel at VCC (reverse bias). The extracted wiring makes 6 to 51 fF of it per terminal (the Cw lines of the record). S reads about 10 fF more than D, and the outer buses, next to the ring, are source buses.

## Finger width

We chose 5 um fingers for every switch of lna_bypass. Against 1 um fingers of the same width, extraction gives 6 % lower Ron, 29 % lower Coff, 24 % less capacitance to VSS, and a fifth of the devices. 2 um fingers fall between. The schematic chose 1 um fingers because the single device's bulk resistance falls as the fingers widen (8 um fingers put it where the junctions' loss peaks). That reasoning does not carry over to the drawn switch: every extracted finger brings its own bulk network, the total bulk resistance is the same for any finger width, and the narrow fingers only add junction perimeter. 5 um is the widest finger tried here, and nothing in the trial figures argues against it.

Note that the schematic misses most of this load whatever the finger width, so the path and the matches must be retuned on the extracted switches (below).

## The bypass with extracted switches

On a copy of the tree outside the repository (/work/runs/bypass-trial), lna_bypass's four switches were replaced by extracted trial switches of the same widths: one 200 um trial for the RFIN arm, two in parallel for the 400 um RFOUT arm, an 80 um trial for the shunt arm and a 600 um trial for the parting switch, all with 1, 2 or 5 um fingers. Everything else is as in the project: the extracted core, lna_mode and the rest of lna_bypass as schematics, lna_bypass's wire loads (kept beside the extracted wiring), the detune switch as one schematic device, and the rig with the kit's 2 kV ESD pair in each RF pad. The copy's configuration picks the variant with `-D variant=sch|ext1|ext2|ext5`, where sch is the project's lna_bypass. The copy's trials were drawn before the tie rings' side bars were shortened for DRC, which moved no figure of `make switch-trials` by more than 0.1 fF.

S-parameters from `signoff sim signoff/lna.toml sparam --corner tt,fast_hot --at byp=0,1 -D variant=VARIANT` on that copy. S21 is at 5.8 GHz, S11 and S22 are the worst from 5.725 to 5.850 GHz.

| Mode and figure | Corner | Schematic switches | Extracted, 1 um | Extracted, 2 um | Extracted, 5 um |
|---|---|---|---|---|---|
| Gain S21 | tt | 14.45 dB | 12.99 dB | 13.49 dB | 13.76 dB |
| Gain S21 | fast_hot | 13.65 dB | 12.73 dB | no operating point | 13.34 dB |
| Gain S22 | tt | -22.6 dB | -4.3 dB | -5.3 dB | -6.0 dB |
| Gain S22 | fast_hot | -15.1 dB | -6.3 dB | no operating point | -8.8 dB |
| Gain S11 | tt | -13.7 dB | -8.7 dB | -9.3 dB | -9.7 dB |
| Gain S11 | fast_hot | -12.1 dB | -7.7 dB | no operating point | -8.7 dB |
| Bypass S21 | tt | -4.46 dB | -8.30 dB | -7.39 dB | -6.90 dB |
| Bypass S21 | fast_hot | -4.78 dB | -8.78 dB | -7.87 dB | -7.35 dB |
| Bypass S22 | tt | -9.6 dB | -2.5 dB | -3.0 dB | -3.4 dB |
| Bypass S22 | fast_hot | -9.2 dB | -2.5 dB | -3.0 dB | -3.3 dB |
| Bypass S11 | tt | -32.4 dB | -9.7 dB | -10.5 dB | -11.1 dB |
| Bypass S11 | fast_hot | -29.6 dB | -10.3 dB | -11.1 dB | -11.7 dB |

The path must be re-matched on the extracted switches, in both modes. In gain mode the parting switch is on and puts about 260 and 275 fF (5 um fingers) on AMPOUT and NAMP, so the output tank's S21 peak moves from 5.80 to 5.55 GHz and S22 falls from -22.6 to -6.0 dB at tt. On the input side the RFIN arm is off in gain mode, and its extracted junctions put about 60 fF more on NIN, behind the 2.9 pF block. Gain-mode S11 goes from -13.7 to -9.7 dB at tt and past the specification's -9 dB at fast_hot (-8.7 dB), so the input match must be retuned with the arm too. In bypass, S22 reads -3.4 dB against the -9 dB row, and S21 loses 2.4 dB (-6.90 dB at tt against -4.46 dB). With 5 um fingers the output side holds about 380 fF to VSS in bypass, each part behind its block: the parting switch's NAMP side, off with its channel at VCC (about 180 fF), and the two halves of the RFOUT arm on the NOUT side, on (about 200 fF). Before extraction we expected about 110 fF. In gain mode the parting switch alone holds more capacitance to VSS than the tank's Cm (15.4 um square, about 0.36 pF). So L1, Cm, Cbout and the tap must be retuned with it, and the bypass output side needs a match of its own rather than a plain block. A narrower parting switch trades that load against gain-mode loss (its Ron), and is the first thing to try.

With 2 um fingers the operating point failed at fast_hot in gain mode: gmin stepping and the transient start both stopped with "timestep too small". That was not followed further, since 5 um fingers were chosen.

## Run time with extracted switches

The same copy, at tt, one run at a time with `-j 1`, timed with `/usr/bin/time -v` around `signoff sim CONFIG BENCH --corner tt -D variant=VARIANT --samples 0 -j 1` (CONFIG is signoff/lna.toml for byp_edges and benches/records.toml for twotone). The time includes signoff's netlisting and the core's extraction, a few seconds. The machine was shared with other simulations (a load average near 9 on 8 cores), so the times are indicative and their ratios mean more than their values.

| Bench | Schematic switches | Extracted, 5 um | Extracted, 1 um |
|---|---|---|---|
| sg13_hv devices simulated | 115 | 367 | 1391 |
| byp_edges (3 us, no tone) | 17 s | 37 s | 2 min 19 s |
| twotone, low level (0.25 us at 2 ps) | 5 min 20 s | 17 min 0 s (15 min 8 s in an earlier run) | not finished in 30 min |
| twotone, both levels | 10 min 42 s | 33 min 3 s | stopped at 30 min |

The two-tone run with 5 um fingers was stopped by signoff at its 30-minute limit a run in the first attempt, during the second level. The time above is from a second run through a configuration of the copy that includes benches/records.toml and sets `patience = 3`. The 1 um run kept the 30-minute limit, and signoff stopped it before its first level had finished.

byp_edges reads the same with every variant: Ic1 settled 90.1 ns and VCAS 72.2 ns after BYP falls, and Vce2 at most 1.27 V. The two-tone run with 5 um fingers reads a gain of 13.70 dB and IIP3 of 3.69 dBm (slope 3.02), against 14.45 dB and 2.81 dBm (slope 2.94) with the schematic's switches, because the output match is detuned as in the S-parameters above.

With 5 um fingers the transients run 2.2 to 3.2 times longer than with the schematic's single devices, and the transistors' two-tone bench alone passes signoff's 30-minute limit a run at tt. The model bench runs the transistors' two-tone levels and compression transients on the same netlist. It took 14.1 minutes at tt, one run at a time, with the schematic's switches (doc/runs/model_bench_changes.txt), and at the same ratio it would take about 44 minutes (estimate), past that limit. So before lna_bypass is listed in the sign-off, the transient decks must spend fewer steps, or the switches hold fewer devices. The trial figures improved from 1 to 5 um fingers on every count, so wider fingers are the next trial. With 1 um fingers byp_edges ran 8.4 times longer and the first two-tone level did not finish in 30 minutes, so 1 um fingers are out of the question on run time alone.

## Drawing lna_bypass

layout/lna_bypass.py draws the cell with 5 um fingers and without the detune switch, which moves into lna_amp. The two series arms sit on either side of the shunt arm's VSSO strap (TopMetal2, 10 um wide, from the VSSO pin at the bottom edge to above the through row), RFIN enters on the left edge and RFOUT and AMPOUT on the right and top, so no RFIN strap runs beside an RFOUT or AMPOUT strap. Each resistor sits under the node it feeds, and THRU and THRUB run as Metal3 and Metal4 rails along the bottom edge with a trunk beside the VSSO strap up to the parting switch. The strap resistance of each switch is worked out by hand in the script (0.35, 0.22, 0.22 and 0.28 ohm for the RFIN arm, the RFOUT arm, the shunt arm and the parting switch, plus about 0.08 ohm of leads on the parting switch's path). The cell is about 281 by 208 um.

It is not in any configuration yet. On a schematic of lna_bypass with 5 um fingers, no detune switch and no wire loads, kept outside the repository, `signoff run CONFIG --only drc,lvs,pex` gave DRC clean, LVS matched and extraction done. The VSS pin is a label on the shunt switch's tie ring, which the substrate joins to the other rings, and the matches are not retuned for the extracted switches.
