# coupledemitter-lna datasheet

coupledemitter-lna is a hard-macro low-noise amplifier for the upper 5 GHz WLAN band, 5.725 to 5.850 GHz, on IHP SG13G2. It runs from 1.71 to 1.89 V over -20 to 85 C, draws 8.1 mW awake, wakes in under 60 ns from a fast EN edge and draws under 3 nA asleep. The amplifier is an inductively degenerated cascode of npn13G2 devices. A MIM capacitor Cex across Q1's base and emitter sets K = Cin/(Cin + Cex) near 0.62, which lowers the noise of Q1's base resistance and makes the degeneration coil Le large enough to draw. The output is matched to 50 ohm by a tapped coil, so RFIN and RFOUT both face 50 ohm and are DC-blocked inside. Q1 is biased from the 100 uA reference by a mirror whose npn13G2 side is eight Qref instances against Q1's twelve, because the kit draws one mismatch factor for each instance. Two sg13_hv mirrors turn the reference round and multiply it by 7.75 to feed them, which holds Ic1's sigma near 3 % of its mean.

A switched bypass gain step serves strong signals. With BYP high while EN is high, the amplifier sleeps and RFIN reaches RFOUT through a passive path of sg13_hv switches with 3.4 to 5.2 dB of loss, a gain step of 18.4 dB at tt. The core, which holds the detune switch, and the mode decode (lna_mode) are drawn and extracted. The bypass path (lna_bypass) is still a schematic with estimated wire loads, so every figure below, in both modes, comes from the extracted core and lna_mode beside that schematic and holds for the schematic's switches only. The first cut that layout/lna_bypass.py draws, extracted with its capacitance in its place, fails three rows of the specification in gain mode: S21 at slow_hot, S11, and stability, with Rollett K below 1 at fast_cold. Bypass S22 fails its -9 dB row too. That comes from a run on a copy of the tree, not recorded in the project, and the path must be re-matched on the drawn switches before the macro is assembled.

```
                                                            VCC
                                                             ║ L2
 RFIN ──┬──┤Cbin├── LBIN ══ Lb ══ BASE ──┬──────┐           TAP ──┤Cbout├──┬── RFOUT
  pad  80f           │                   │      │ b          ║ L1            80f  pad
                   Rfeed                Cex     Q1 c── MID ──e Q2 c── COLL ── Cm ── Rcm ── VSSO
                     │                   │      │ e            │ b
 VCC ─ MP1:MP2 ───── NREF               EMIT ───┘             VCAS <── lna_cbias: S3, Rtop, Rbot, Ccas
        │ PG          8 x Qref, Rb,          ║ Le
 IREF ─ MN1:MN2      Cref, S5 to VSS        VSS ── Rgnd ── Cgnd ── VSSO
        S2 on IREF, S4 on PG
 EN ── lna_enable ── ENB ──> S2, S3, S5 (EN to S4)         Cdd with its damping from VCC to VSSO
```

```
 EN ──┐                      AMPEN ──> lna_core's EN
 BYP ─┴─ lna_mode (Schmitt, ──> THRU, THRUB ──> the switches of lna_bypass and SDET
          break before make)

 RFIN ─┬──────────────────── lna_core ── AMPOUT ── SAMP (on in gain mode) ── CAMP ──┬── RFOUT
       │      THRU ──> lna_core: BASE ── SDET (on in bypass) ── EMIT                 │
       └── CIN ── SIN ── NMID ── SOUT ── COUT ───────────────────────────────────────┘
                          │
                         CSH ── SSH (on in gain mode) ── VSSO
```

The drawn core (lna_core, about 317 by 153 um) holds every device of the amplifier but the coils, the detune switch included. Lb, Le and the tapped coil L1 + L2 are left to the chip, as lumped models in ip/coils.spice with the values in ip/lna.spice, and so are the bond pads. Every figure below names the run that made it and says whether it comes from the extracted core, the schematic or the model. "Extracted" means the drawn core and the drawn lna_mode (about 92 by 31 um), each extracted with its capacitance, with lna_bypass as its schematic, between the lumped coils and 80 fF pads that carry the kit's 2 kV ESD pair. Figures from a recorded run made before the ESD pair or before the detune switch moved into the core say so.

## Pins

| Pin | Direction | Function | DC level awake (tt) |
|---|---|---|---|
| RFIN | input | RF input, 50 ohm, DC-blocked by Cbin (1.95 pF) | 0 V |
| RFOUT | output | RF output, 50 ohm, DC-blocked by Cbout (1.95 pF) in series with the parting switch's block (5.4 pF) | 0 V |
| VCC | supply | 1.71 to 1.89 V, decoupled on the die to VSSO | 1.8 V |
| VSS | ground | input stage: Le's return, the bias blocks and every substrate tie | 0 V |
| VSSO | ground | output stage: the tank capacitor Cm and the supply decoupling | 0 V |
| EN | input | enable, active high, a thick-oxide Schmitt trigger on VCC with about 0.55 V of hysteresis | VCC |
| BYP | input | bypass, active high while EN is high, a thick-oxide Schmitt trigger on VCC like EN's | 0 V in gain mode, VCC in bypass |
| IREF | input | 100 uA bias reference, sunk by an sg13_hv nmos diode; on only while EN is high and BYP low | 0.84 to 0.99 V |
| LBIN, BASE, EMIT, COLL, TAP | coil terminals | Lb from LBIN to BASE, Le from EMIT to VSS, the tapped coil from COLL through TAP to VCC | |

VSS and VSSO are joined only off the die. A snubber of about 25 ohm with 1 pF across them damps their resonance with the bonds near 20 GHz.

## Operating conditions

| Parameter | Condition | Min | Max | Unit |
|---|---|---|---|---|
| Supply, VCC | | 1.71 | 1.89 | V |
| Temperature | | -20 | 85 | C |
| Reference current into IREF | awake | | 100 | uA |
| IREF pin voltage, reference compliance | awake and in transitions | | 1.2 | V |
| EN rising, from its 50 % point to 1.28 V | Ic1 and VCAS settled 1 us after EN rises | | 0.94 | us |
| BYP falling, from its 50 % point to 0.54 V | Ic1 and VCAS settled 1 us after BYP falls | | 0.89 | us |
| Input power at RFIN, gain mode | Q2's Vce held under 1.6 V | | -30 | dBm |
| Input power at RFIN, bypass | path within 1 dB of its small-signal gain, ESD protection not included | | +18 | dBm |
| VSS and VSSO bonds, each | coupled by 0 to 0.5, 25 pH shared | | 50 | pH |
| VCC bond | with 0.2 ohm, to a stiff board supply | | 1 | nH |

The package limit comes from S22 and, with strongly coupled bonds, from stability. Q1's signal current returns on VSS and the tank's on VSSO, so the loop between the grounds sits in the output path (`make ground`, doc/runs/ground_returns.txt, extracted). The run covers both modes with the bypass in place, but it was made before the RF pads carried the ESD pair and before the detune switch moved into the core, and has not been run again. On the present design the row k_ground (100 pH each, coupled by 0.3, 25 pH shared) reads 1.05 at fast_cold in `signoff run signoff/lna.toml`. With 50 pH on each ground and 25 pH shared, coupled by 0 to 0.5, gain mode's worst S22 is -11.0 dB and its worst S11 -11.3 dB (both uncoupled, fast_cold), and its least K 1.49 (coupled by 0.5, fast_cold); in bypass K stays at 1.10 (fast_cold, a passive path) and S22 at -10.7 dB or better (fast_hot) at every inductance run. At 100 pH each, uncoupled S11 reaches -8.4 dB and S22 -8.9 dB at fast_cold, and coupled by 0.5 K falls to 0.97 (the resized core before the bypass gave 0.94, doc/notes/ground-bonds-after-resize.md). The benches themselves use 50 pH each, coupled by 0.3, with 10 pH shared. Place the VSS and VSSO down-bonds side by side, about 150 um apart, on to the paddle. The VCC bond of 1 nH meets the on-die Cdd with its damping branch at a Q of 1.29 at worst (row supply_q). The -30 dBm input limit in gain mode is the receiver's largest signal, where Q2's peak Vce was 1.35 V at fast_cold on the core before the bypass (`make datasheet-runs`, doc/runs/func_max.txt, extracted) and 1.37 V with the bypass in place (`make overload`, below).

## Power-down and wake-up sequence

Bring VCC up with EN low and the reference off. To wake, raise EN and turn the reference on together, or turn the reference on first and then raise EN. The 1 us wake-up needs a fast EN edge, which passes the Schmitt trigger's rising threshold within the time given under Operating conditions. The benches' 2 ns edge does, and a 10 us ramp does not (see Modes and the bypass gain step). To sleep, lower EN and turn the reference off together. While EN is low, or BYP is high, the reference must be off. S2 shorts IREF to VSS when EN is low, so a reference left on draws its whole 100 uA through S2, fifty times the sleep limit.

![Waking and going to sleep at tt](timing_tt.png)

The figure comes from the wake and pdown benches at tt on the extracted core (`make plots`). Ic1 there is the current in Le, which also carries Q1's base current. EN rises through 1 kohm with a 2 ns edge, and the reference follows EN within 10 ns.

| Corner | Ic1 within 2 % after EN | VCAS within 10 mV after EN | Largest Vce2 while Q2 conducts, waking / sleeping | Supply current asleep |
|---|---|---|---|---|
| tt | 49.3 ns | 29.4 ns | 1.17 / 1.27 V | |
| slow_cold | 55.3 ns | 33.9 ns | 1.21 / 1.29 V | |
| slow_hot | 50.2 ns | 32.0 ns | 1.12 / 1.25 V | |
| fast_cold | 46.0 ns | 24.2 ns | 1.22 / 1.29 V | |
| fast_hot | 43.5 ns | 25.4 ns | 1.12 / 1.24 V | 2.67 nA |

These come from `signoff run signoff/lna.toml` (rows wake_ic, wake_vcas, vce2_wake, vce2_pdown and pdown), extracted. Settling counts from EN's 50 % crossing to the last time the waveform leaves its band. The sleep current is the VCC current with the reference off, averaged 8 us after EN falls, and is given at fast_hot, the leakage corner. "Conducts" means more than 1 % of Q2's active current. In the first 7 ns after EN rises, Q2 charges MID through its own emitter, at up to 12 uA (0.35 % of its active current) with up to 1.63 V across it at fast_hot (the wake bench at fast_hot on the core before the bypass, rerun with Q2's current and Vce written out). That is below the 1 % threshold and is stated here for the reliability review.

### Out of sequence

Each case was run on the extracted core at the five corners by `make sequence` (doc/runs/sequence.txt). Times count from the last event's 50 % point, and 0 means the signal was already within its band. "Largest Vce2" is taken while Q2 carries more than 1 % of its active current.

| Case | Last event | Ic1 within 2 % | VCAS within 10 mV | Largest Vce2 | Supply current asleep |
|---|---|---|---|---|---|
| IREF arriving 500 ns after EN | reference on at 605 ns | 39 to 52 ns | 0 to 39 ns | 1.22 V | |
| IREF left on while EN is low, then EN rising | EN at 5.0 us | 38 to 50 ns | 24 to 32 ns | 1.31 V | 100.1 to 100.4 uA |
| EN falling 47 ns into a wake-up, rising 100 ns later | EN at 248 ns | 43 to 55 ns | 22 to 31 ns | 1.31 V | |
| A 20 ns EN pulse in sleep, then a wake-up 1 us later | EN at 1.12 us | 43 to 55 ns | 23 to 32 ns | 1.22 V | |
| EN with a 1 us edge, reference already on | EN at 600 ns | 40 to 176 ns | 0 to 51 ns | 1.46 V at slow_hot | |
| VCC ramping over 10 us with EN high | VCC at 5.1 us | 3.8 to 4.2 us | 4.94 us | 1.22 V | |

Ic1 here is I(Le) - I(Lb), which is Q1's collector current itself. With the reference 500 ns late, Q1 waits for it and then settles as in a normal wake-up. Left on while EN is low, the reference's current flows to VSS through S2. The glitch case falls at 147 ns, when Ic1 is about half way up, and the second rise settles as a fresh wake-up. The 20 ns pulse in sleep leaves MID at 0.19 to 0.41 V, since nothing discharges it while Q1 and Q2 are off, and the wake-up that follows settles within 55 ns, as a normal wake-up does. During the supply ramp Ic1 is within 2 % of its final value from about 9 us on, when VCC has reached about 1.6 V. VCAS follows VCC through the divider and is within 10 mV about 60 ns before the ramp ends at 10.1 us.

With a 1 us EN edge Ic1 settles later at the fast corners (176 ns at fast_hot), counted from EN's 50 % point and so still within the edge. Q2's largest Vce while it conducts is 1.46 V at slow_hot, within the 1.6 V of the vce2 rows. On the earlier core, whose Qref was fed straight from IREF, the same edge gave 1.66 V (doc/notes/en-slow-edge.md). These out-of-sequence cases were run on the core before the bypass was added, when EN drove the core directly; lna_mode's Schmitt input now stands between them, and the 10 us edges run since are given under Modes and the bypass gain step.

## Modes and the bypass gain step

| EN | BYP | Mode | Amplifier | Through path | Reference into IREF | Supply current |
|---|---|---|---|---|---|---|
| low | either | sleep | off | open | must be off | 2.7 nA at fast_hot |
| high | low | gain | on | open, shunt arm on, parting switch on | on | 4.51 mA at tt with the reference |
| high | high | bypass | off, input detuned, tank parted from RFOUT | closed | must be off | 4.7 nA at fast_hot |

EN and BYP are Schmitt inputs on VCC. lna_mode makes AMPEN, the core's own enable, as EN and not BYP, and THRU and THRUB, which drive the switches of the bypass, as EN and BYP. It orders them break before make: when BYP rises the amplifier is told to sleep first and the path closes 37 to 57 ns later, and when BYP falls the path opens first and the amplifier is told to wake 36 to 56 ns later. The board's reference must be on only while EN is high and BYP low. Left on in bypass it draws 100.1 to 100.4 uA through the sleeping core's S2 and does nothing else: Ic1 stays below 0.04 nA (`make reference-on`, doc/runs/reference_on.txt, extracted). A board that slows EN or BYP should keep the reference on until a ramp into sleep or bypass has ended and turn it on as the ramp back to gain mode begins, since the Schmitt inputs decide where in the ramp the mode changes.

| Mode timing | tt | slow_cold | slow_hot | fast_cold | fast_hot | Unit |
|---|---|---|---|---|---|---|
| BYP rising: AMPEN low to THRU high | 46.5 | 57.3 | 56.3 | 38.2 | 37.5 | ns |
| BYP falling: THRU low to AMPEN high | 45.4 | 56.0 | 54.8 | 37.3 | 36.4 | ns |
| EN rising to AMPEN, EN falling to AMPEN | 2.3, 2.7 | 2.6, 3.2 | 3.2, 3.7 | 1.8, 2.1 | 2.2, 2.5 | ns |
| Schmitt thresholds, rising and falling (EN) | 1.20, 0.62 | 1.17, 0.55 | 1.15, 0.60 | 1.24, 0.65 | 1.23, 0.68 | V |
| Schmitt thresholds, rising and falling (BYP) | 1.20, 0.62 | 1.18, 0.54 | 1.16, 0.60 | 1.24, 0.64 | 1.23, 0.67 | V |
| lna_mode's own supply current, asleep, gain, bypass | | | | | 1.07, 2.12, 4.04 | nA |

These come from `make mode` (doc/runs/mode.txt), the extracted lna_mode alone with the devices that its outputs drive in lna as loads, 2 ns edges and then 10 us edges on EN and BYP. With the 10 us edges each output makes its four transitions and no more.

The bypass at the five corners, from `signoff run signoff/lna.toml` (extracted core and lna_mode, lna_bypass a schematic, the 2 kV ESD pair on each RF pad):

| Parameter | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Unit |
|---|---|---|---|---|---|---|---|
| S21 at 5.8 GHz in bypass | at least -8 | -4.12 | -3.91 | -5.17 | -3.42 | -4.40 | dB |
| Gain step, gain-mode S21 less bypass S21 | | 18.44 | 18.44 | 17.11 | 19.14 | 18.00 | dB |
| S11 in bypass, worst from 5.725 to 5.850 GHz | at most -9 | -25.4 | -24.3 | -30.4 | -23.1 | -27.0 | dB |
| S22 in bypass, worst from 5.725 to 5.850 GHz | at most -9 | -9.43 | -9.69 | -9.07 | -9.51 | -9.13 | dB |
| IIP3 in bypass, tones at 5.80 and 5.81 GHz, -15 and -5 dBm a tone | at least +10 | +28.3 | +26.9 | +25.1 | +30.7 | +28.6 | dBm |
| Its third-order slope | 2.5 to 3.5 | 2.94 | 2.94 | 2.94 | 2.92 | 2.98 | |
| Path settled after BYP rises, tone within 0.5 dB | at most 200 | 115.1 | 137.2 | 150.6 | 87.2 | 97.0 | ns |
| Ic1 within 2 % after BYP falls | at most 1000 | 94.2 | 111.6 | 105.5 | 81.9 | 78.9 | ns |
| VCAS within 10 mV after BYP falls | at most 1000 | 76.6 | 92.2 | 89.6 | 63.9 | 63.4 | ns |
| Vce2 while Q2 conducts, both edges of BYP | at most 1.6 | 1.27 | 1.30 | 1.25 | 1.29 | 1.25 | V |
| Largest tone through BYP rising, above the larger settled level | at most 1 | 0.028 | 0.032 | 0.034 | 0.019 | 0.023 | dB |
| Largest tone through BYP falling, same | at most 1 | 0.004 | 0.006 | 0.010 | 0.001 | 0.002 | dB |
| Supply current in bypass, reference off | at most 2 uA | | | | | 4.7 | nA |

The settling rows come from BYP rising at 0.3 us and falling at 1.3 us with no tone, and the tone rows from a -30 dBm tone carried through one edge from that mode's operating point. The path's own input 1 dB compression point is +20.5 dBm at tt and +18.8 dBm at slow_hot, read between the 2 dB steps of `make bypass-compression` (doc/runs/bypass_compression.txt, extracted): the gain falls by 0.01 dB (tt) and 0.02 dB (slow_hot) from -10 to 0 dBm, and by 0.33 and 0.63 dB at +15 dBm. Those runs predate the ESD pair in the benches' pads and have no ESD device on RFIN or RFOUT. The chip's protection, which the architecture expects to start conducting near +7 dBm, sets the bypass's real limit and must be added to the rating.

The 1 us rows after EN rises and after BYP falls are met with the 2 ns edges of the benches, and not with slow edges. With 10 us ramps on EN (into sleep and back) and on BYP (into bypass and back), with the reference kept on over each ramp, Ic1 was within 2 % of its final value 1.57 to 1.86 us after EN's returning ramp's 50 % point and 1.50 to 1.87 us after BYP's, which fails the specification's 1 us. The Schmitt input switches about two thirds of the way along such a ramp, and only then does the core start to settle. The edge limits under Operating conditions therefore take EN's highest rising threshold and BYP's lowest falling threshold over the twelve crossings of process, supply and temperature and the six crossings of `make crossings`, and allow each the 1 us less its longest settling after a fast edge. EN's rising threshold rises with VCC and is lower with fast transistors, so it is highest at ss, 1.89 V and -20 C, at 1.27 V, and EN's limit counts to 1.28 V. EN's settling after a 2 ns edge is longest at ff, 1.89 V and -20 C with slow passives, at 58 ns. BYP's falling threshold is lowest at slow_cold, 0.54 V, over the crossings as over the five corners. BYP's settling, 112 ns with the break before make (row byp_wake_ic), is taken from the five corners and was not run at the crossings. The same ramps hold the largest Vce2 while Q2 conducts at 1.26 to 1.31 V (slow_cold), so slow edges cost no stress. The ramps come from `make slow-edges` (doc/runs/slow_edges.txt), on the extracted core before the ESD pair and before the detune switch moved into it, with lna_mode and lna_bypass as schematics, and have not been run again. The thresholds and EN's settling at the crossings come from `make mode-crossings` (doc/runs/mode_crossings.txt), on the extracted core and lna_mode with lna_bypass as its schematic.

### Overload before BYP rises

A strong signal can arrive in gain mode before the receiver's gain control raises BYP. `make overload` holds a tone at 5.8 GHz in gain mode for 2 us and then raises BYP, at tt and at the two fast corners, where Q2's swing is largest (doc/runs/overload.txt, extracted). "While Q2 conducts" here takes the current of the coil that feeds Q2's collector averaged over one period of the tone, because that coil also carries the tank's circulating current, which Q2 does not.

| Tone at RFIN | tt | fast_cold | fast_hot | Unit |
|---|---|---|---|---|
| -30 dBm | 1.30, 1.32 | 1.37, 1.39 | 1.24, 1.27 | V |
| -25 dBm | 1.39, 1.40 | 1.49, 1.49 | 1.34, 1.34 | V |
| -20 dBm | 1.56, 1.56 | 1.71, 1.71 | 1.51, 1.51 | V |
| -15 dBm | 1.87, 1.87 | 2.11, 2.11 | 1.82, 1.82 | V |
| -10 dBm | 2.51, 2.51 | 2.95, 2.95 | 2.49, 2.49 | V |
| -5 and 0 dBm | no figure | no figure | no figure | |

Each cell gives the largest Vce2 while Q2 conducts during the 2 us hold, then after BYP rises. BYP's edge adds at most 0.03 V to what the hold gives, so the stress is the hold's. Vce2 passes the 1.6 V of the vce2 rows at about -22.5 dBm at fast_cold, -19.4 dBm at tt and -18.5 dBm at fast_hot (read between the 5 dB steps). At -5 and 0 dBm no run finished: at tt and at fast_cold 0 dBm ngspice had not finished within signoff's 30 minutes, and the others stopped with "timestep too small" in Q1 within the first 0.11 us, which the record shows as failures.

The overload rating is therefore -23 dBm at RFIN in gain mode, for any time, and the datasheet gives no time-limited rating above it: no reliability data for the npn13G2 above 1.6 V was run here. The design adds no protection. A receiver that can meet stronger signals must raise BYP before they pass -23 dBm; in bypass the amplifier is asleep and the path itself holds to +18 dBm.

## Electrical characteristics

| Parameter | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Unit |
|---|---|---|---|---|---|---|---|
| S21 at 5.8 GHz | at least 11 | 14.33 | 14.53 | 11.94 | 15.73 | 13.60 | dB |
| Noise figure at 5.8 GHz | at most 3.8 | 1.74 | 1.51 | 2.50 | 1.24 | 2.07 | dB |
| S11, worst from 5.725 to 5.850 GHz | at most -9 | -16.9 | -19.0 | -20.8 | -12.7 | -14.9 | dB |
| S22, worst from 5.725 to 5.850 GHz | at most -10 | -21.0 | -12.9 | -11.1 | -12.4 | -15.0 | dB |
| Transient gain, -40 dBm tone after wake-up | at least 11 | 14.27 | 14.43 | 11.84 | 15.73 | 13.60 | dB |
| IIP3, two tones at 5.80 and 5.81 GHz, transistors | | +1.3 | -1.1 | -1.3 | -0.5 | -0.2 | dBm |
| IIP3, same tones, model | at least -12 | +1.6 | -0.7 | -1.1 | -0.2 | +0.1 | dBm |
| Rollett K, least from 0.5 to 20 GHz | above 1 | 2.76 | 2.57 | 2.92 | 2.41 | 2.99 | |
| abs(delta), largest from 0.5 to 20 GHz | below 1 | 0.872 | 0.871 | 0.863 | 0.873 | 0.871 | |
| Rollett K with 100 pH a ground, k = 0.3, 25 pH shared | above 1 | 1.47 | 1.42 | 1.52 | 1.05 | 1.54 | |
| Ic1 | 2.9 to 3.9 | 3.40 | 3.34 | 3.31 | 3.47 | 3.45 | mA |
| Vce1 | at least 0.45 | 0.62 | 0.50 | 0.58 | 0.67 | 0.76 | V |
| Vce2, peak with the -40 dBm tone | at most 1.6 | 1.21 | 1.25 | 1.16 | 1.27 | 1.16 | V |
| IREF pin, highest waking | at most 1.2 | 0.92 | 0.99 | 0.95 | 0.88 | 0.84 | V |
| Q of the VCC bond against the decoupling | at most 5 | 1.26 | 1.28 | 1.29 | 1.27 | 1.29 | |
| Active power, reference included | at most 10 | 8.12 | | | | | mW |
| Supply current asleep | at most 2 uA | | | | | 2.67 | nA |

Over mismatch, with the bypass's switches drawn too, S21 is 14.29 dB at worst over 10 seeds at tt and 11.86 dB over 10 seeds at slow_hot, and the active power is 8.40 mW at worst over the 10 seeds at tt (rows s21_mismatch, s21_mismatch_slow_hot and power_mismatch). Over 30 seeds at tt Ic1 spans 3.19 to 3.56 mA, with a sigma of 2.63 % of its mean (rows ic1_mismatch and ic1_sigma); before the bypass the same row read 2.46 %, and 3.36 % with the bypass's schematics added. Each seed draws for every device of the netlist, so with devices added or drawn the 30 seeds are not the same draws as before; all three figures lie within the 2.4 to 4.1 % of the five sets below, and no run separated the two causes. On the core before the bypass, four more sets of 30 seeds give sigmas of 2.4 to 4.1 % and Ic1 from 3.10 to 3.72 mA, and all 150 seeds together 3.3 % (`make mismatch-shares`, doc/runs/mismatch_shares.txt, extracted).

The figures come from `signoff run signoff/lna.toml` on the extracted core at the specification's five corners (tt: 27 C, 1.8 V; slow: ss MOS, wcs HBT and passives, 1.71 V; fast: ff, bcs, 1.89 V; cold -20 C, hot 85 C). doc/results.md holds every row of that run. Every bench places the LNA between 80 fF pads, each with the kit's 2 kV ESD pair (diodevdd_2kv to VCC and diodevss_2kv to VSS), and 50 ohm ports, with the VCC bond of 1 nH and 0.2 ohm to a stiff supply, 50 pH of bonds on each ground, coupled by 0.3, and 10 pH shared by both. These bonds are part of the conditions. With every bond shorted, S21 reads 0.7 to 2.0 dB higher and S22 misses its limit at both slow corners (-9.3 dB at slow_hot), so a package with other bonds needs its own run (`make bonds`, doc/runs/bonds.txt, extracted). Noise figure counts only the LNA's own noise, referred to a 290 K source at every temperature. Power includes the 100 uA reference.

![S-parameters at tt](sparam_tt.png)

![Noise figure at tt](nf_tt.png)

![Stability at tt](stab_tt.png)

![Wake-up at tt](wake_tt.png)

These four come from the sparam, noise_band, stab and wake benches at tt on the extracted core (`make plots`).

## Linearity

| Figure | tt | slow_hot | Unit | Source |
|---|---|---|---|---|
| IIP3, two tones 10 MHz apart at -35 dBm a tone | +1.3 | -1.3 | dBm | extracted (bench model, with the bypass) |
| IIP3, same, from the model | +1.6 | -1.1 | dBm | model (bench model, with the bypass) |
| IIP3 from the model, tones from -40 to -15 dBm a tone | +2.5 to +3.3 | +0.0 to -2.1 | dBm | model (`make linearity`) |
| IIP3 from the model at -10 dBm a tone | +4.3 | none, the run stalls | dBm | model (`make linearity`) |
| Input 1 dB compression point | -7.3 | -7.6 | dBm | extracted (`make linearity`) |
| Input 1 dB compression point, from the model | -0.6 | -10.6 | dBm | model (`make linearity`) |

slow_hot is the corner of least IIP3. The first two rows are on the present design. Moving the detune switch into the core with the retune of Cex, Lb and Rcm, and drawing lna_mode, lowered the transistors' IIP3 by 1.4 dB at tt and slow_hot, as the model bench's runs on both designs in doc/runs/model_bench_changes.txt show. The rows below them come from `make linearity` on the core before the bypass (doc/runs/model_linearity.txt, failures included), which has not been run again. The model holds IIP3 within 0.4 dB of the transistors at the specification's two-tone level, but it is a polynomial fitted on the small-signal part of the compression curve, so it has no clipping. At tt its gain rises by 0.03 dB up to -6 dBm and its 1 dB point lies 6.7 dB above the transistors', and at slow_hot its 1 dB point is 3 dB below the transistors'. Use the extracted core's 1 dB point, which the same run gives at 4 dB steps. At slow_hot the model's slow third-order term outgrows gm at -10 dBm a tone and its transient stalls, which the record shows as a failed run.

![Compression on the extracted core and the model, and two-tone products from the model, at tt](linearity_tt.png)

The IIP3 depends on the tones' spacing, because VCAS carries the square of the signal back to Q1 with a time constant of about 4 ns. `make linearity` records the transistors' two-tone IIP3 with the tones 10, 40 and 100 MHz apart (doc/runs/iip3_spacing.txt, extracted): +2.6, -0.4 and -1.2 dBm at tt, and -0.3, -0.8 and -0.9 dBm at slow_hot. The specification's figure is at a 10 MHz spacing. That record is from the core before the bypass was added.

## Sensitivities

The recorded runs in this table (all but the rows of `signoff run`) were made on the core before the bypass was added and its Cex, Cm and L1 were retuned, and have not been run again.

| What | Run | Result |
|---|---|---|
| Ic1 against Le's DC resistance, 0.2 to 0.7 ohm | `make datasheet-runs`, doc/runs/le_rdc.txt, extracted, tt, slow_cold, fast_hot | -0.24 to -0.34 mA per ohm (about -8 % per ohm) and -0.32 dB of S21 per ohm; 3.44 to 3.30 mA at tt |
| S21 and S22 with the drawn VSSO return (5.2 pH) | `make tank-return`, doc/runs/tank_return.txt, extracted, slow_hot | S21 12.55 dB, S22 -11.72 dB (-11.98 dB without it) |
| S21 and S22 with 30 fF more on COLL | same run | S21 12.34 dB, S22 -8.67 dB: the tank has about 15 fF of room before S22 crosses -10 dB |
| Q2's peak Vce with a -30 dBm tone | `make datasheet-runs`, doc/runs/func_max.txt, extracted, five corners | 1.21 to 1.35 V (fast_cold), gain within 0.03 dB of the -40 dBm figure |
| Ic1 over 30 mismatch seeds at tt | rows ic1_mismatch and ic1_sigma of `signoff run signoff/lna.toml`, extracted | sigma 3.36 % of the mean, 3.18 to 3.61 mA; 3.3 % over 150 seeds on the core before the bypass |
| Where Ic1's mismatch comes from, at tt | `make mismatch-shares`, doc/runs/mismatch_shares.txt, schematic, one device at a time over 30 seeds | Qref's eight instances 54 % of the variance, Q1's twelve 36 %, the sg13_hv mirrors 7 %, the benches' reference mirror 2 % |

Le's DC resistance sets Ic1 because each of Qref's eight emitter resistors copies 36 times Le's 0.35 ohm, with each Qref emitter carrying the current of one of Q1's 36. A drawn Le with more DC resistance runs Ic1 low, and the emitter resistors (XRE1 to XRE8 in ip/lna_bias.spice) should then be redrawn to 36 times the coil's measured DC resistance. The tank needs the COLL wiring kept short, since capacitance that the extraction doesn't see detunes the output.

## Behavioural model

model/lna_core.va is a Verilog-A model of lna_core, compiled with OpenVAF, with the core's ports. It stands between the same coils and pads as the drawn core, and its parameters are fitted at each corner by the model bench (`python3 -m model.bench`, run by `signoff run signoff/lna.toml` as the bench model) from the extracted core at that corner:

- the small-signal admittances of the core's nine RF and supply ports at 5.8 GHz, in which gm, Q1's input capacitance with Cex (C_T), the tank capacitor and the DC blocks are named elements, and Cdd with its damping branch fitted from 1 to 5.8 GHz;
- the short-circuit noise currents of BASE, EMIT, COLL, LBIN, RFIN, VCC and VSSO with every correlation between them, from .noise at 5.8 GHz;
- a fast and a slow third-order term, each a cubic conductance and a cubic charge, and the slow term's time constant, from single-tone transients stepped on at -40, -30 and -20 dBm, each level referred to the lowest;
- Ic1, the core's own supply current and the reference's load from the operating point, and the bias time constant from the wake transient.

Its agreement with the extracted core, from the model bench in `signoff run signoff/lna.toml` at the five corners:

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot | Unit |
|---|---|---|---|---|---|---|
| S21 at 5.8 GHz, model less transistors (row model_s21, at most 0.5 dB) | 0.011 | 0.011 | 0.018 | 0.014 | 0.016 | dB |
| Two-tone IIP3, model less transistors (row iip3_model, within 1.5 dB) | +0.18 | +0.33 | +0.19 | +0.24 | +0.21 | dB |
| Noise figure, model | 1.678 | 1.474 | 2.422 | 1.198 | 1.982 | dB |
| Noise figure, transistors | 1.666 | 1.463 | 2.403 | 1.189 | 1.970 | dB |
| Ic1 within 2 % after EN, model | 52.6 | 58.9 | 53.9 | 48.8 | 46.6 | ns |
| Ic1 within 2 % after EN, transistors | 49.5 | 55.7 | 50.4 | 46.1 | 43.6 | ns |
| gm at 5.8 GHz | 112.1 | 125.1 | 90.7 | 137.5 | 98.3 | mS |
| C_T = Cin + Cex | 478 | 532 | 529 | 429 | 425 | fF |
| Cex, from the extracted netlist | 248 | 272 | 272 | 223 | 223 | fF |
| K = Cin/C_T | 0.482 | 0.488 | 0.485 | 0.480 | 0.474 | |
| Time constant of the slow third-order term | 4.2 | 4.6 | 4.0 | 3.8 | 3.8 | ns |
| Bias time constant | 12.7 | 14.2 | 12.9 | 11.8 | 11.1 | ns |

With the bypass in place the model's noise figure reads 0.008 to 0.019 dB above the transistors'; on the core alone it read within 0.002 dB, and below them. What the added 0.01 dB comes from was not run down. Earlier still it read 0.03 to 0.04 dB high while LBIN's noise was a source of its own to VSS, because part of that noise is the thermal noise of Cbin's series resistance, which lies between RFIN and LBIN (doc/notes/model-noise.md). The model's wake-up is about 3 ns slow, because one time constant stands in for a delay followed by a rise.

The model carries its linear part exactly at 5.8 GHz only. Away from the band its admittances are those of fixed conductances and capacitances, so it is not a model for stability or out-of-band work. Its noise is white, with the correlation fitted at 5.8 GHz. The bias follows EN with one time constant and does not model the power-down state or the out-of-sequence cases. Above about -10 dBm of input the model leaves its range (see Linearity), so it is a model for the small-signal gain, noise and third-order products, not for blocking or saturation.

### Using the model

`make model-card CORNER=tt` runs the model bench at one corner through `signoff sim` (about 9 minutes on a busy machine, and 12.6 to 14.8 minutes a corner in the last two clean-clone CIs, where it shares 8 cores with the other benches; the bench runs two single-thread transients at a time), and writes the fitted card to build/model/tt/lna_core_model.spice and the compiled model to build/model/lna_core.osdi. The card's first lines name the corner, the make target and the netlist it was fitted to, which is the extracted core of that run. The target builds the layout first and fails if the bench wrote no card. Cards are built, not committed, because they follow the drawn core.

The card holds the model's parameters (`.model lna_core_fit lna_core_va`) and a subcircuit lna_core with the drawn core's ports, so it takes the place of the core's netlist. Its ports, in order:

| Position | Port | Connects to |
|---|---|---|
| 1 | RFIN | RF input pad |
| 2 | RFOUT | RF output pad |
| 3 | LBIN | Lb, input end |
| 4 | BASE | Lb, base end |
| 5 | EMIT | Le, top end |
| 6 | COLL | output coil, collector end (A) |
| 7 | TAP | output coil, tap (T) |
| 8 | VCC | supply, and the output coil's supply end (B) |
| 9 | VSS | input-stage ground, Le's other end |
| 10 | VSSO | output-stage ground |
| 11 | EN | enable |
| 12 | IREF | 100 uA reference |

ngspice must load the compiled model before it reads the netlist, either with a line `osdi build/model/lna_core.osdi` in .spiceinit or with `pre_osdi build/model/lna_core.osdi` in the deck's .control section. The model needs none of the kit's own OSDI files. A deck that also holds kit devices loads those as usual from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi (psp103.osdi for the MOS devices, r3_cmc.osdi for rppd); the whole lna holds them in lna_mode and lna_bypass, so model/example.sp loads both with pre_osdi lines before the model's own.

The coils are the subcircuits of ip/coils.spice, with the values of ip/lna.spice (listed under What the chip provides). ip/lna.spice joins them to lna_core, lna_mode and lna_bypass as the subcircuit lna (RFIN RFOUT VCC VSS VSSO EN BYP IREF), so a deck that includes the card, ip/coils.spice, ip/lna_mode.spice, ip/lna_bypass.spice and ip/lna.spice has the whole amplifier. The mode decode and the bypass stay on the kit's sg13_hv devices, rppd resistors and MIM capacitors, since the gain path runs through the bypass's parting switch and past its open arms (0.8 dB of S21 at slow_hot), so such a deck also loads the kit's MOS, resistor and capacitor libraries at the card's corner and the kit's OSDI files.

| Subcircuit | Ports | Parameters |
|---|---|---|
| lna_coil | A B | l (inductance), q (Q at 5.8 GHz), rdc (DC resistance) |
| lna_coil_tap | A T B | l1 (A to T), l2 (T to B), k (their coupling), q (Q of the whole coil at 5.8 GHz), rdc (DC resistance of the whole coil) |

model/example.sp is such a deck. It places lna between the benches' bonds and pads (see Electrical characteristics), holds EN high and BYP low through 1 kohm each, feeds IREF from an ideal 100 uA source and prints S21 at 5.8 GHz. Three of its choices move the figures, and they are those of every bench:

- The pads return to VSS, the input stage's ground, not to the board's ground. To board ground S21 read 0.06 dB lower at tt.
- The ground bonds are coupled by k = +0.3 in ngspice's convention, with LVSS written from VSS to the paddle and LVSSO from VSSO to the paddle, so that the two bonds' currents into the paddle add their flux. With k = -0.3 S11 read -15.2 dB against -18.5 dB at tt.
- The noise figure counts only the LNA's noise: the source and load resistors are noiseless and the output noise is referred to a 290 K source, F = 1 + N_out/(4 k 290 Rs abs(H)^2), as the noise bench does. With ngspice's own noisy 50 ohm ports NF read 1.76 dB against 1.54 dB at tt.

The three figures quoted are those of the design review's finding R51, from decks written from this datasheet alone with the card of `make model-card`, on the core before the bypass was added. Run the example from the project's root after `make model-card`, with PDK_ROOT set, since its .lib lines name $PDK_ROOT:

```
make model-card CORNER=tt
ngspice -b model/example.sp
```

For another corner, change tt in the card's path and the kit's sections, temperature and supply to the corner's. `make model-example CORNER=tt` does that, taking the sections, temperature and supply from the sparam bench's run at that corner, runs the deck and the sparam bench, and records both (doc/runs/model_example.txt). With the bypass in place the example prints 14.373 dB at tt against the bench's 14.384 dB on the extracted core (on the core before the bypass, 14.760 against 14.750 dB). The benches' pads are the kit's cparasitic, which follows the cap corner (72 fF at bcs and 88 fF at wcs), while the example's are plain 80 fF capacitors, so at the slow and fast corners the example's pads differ from the bench's. For noise, run the deck at the corner's temperature (.temp), since the model's own noise sources are fixed densities fitted at that temperature while the coils make the noise of theirs, and refer the output noise to a 290 K source as the noise bench does.

## What the chip provides

- The coils Lb (2.0 nH, Q 10, 2.9 ohm DC), Le (0.225 nH, Q 7, 0.35 ohm DC) and the tapped output coil (0.57 nH from COLL to TAP and 0.47 nH from TAP to VCC, coupled by 0.5, Q 10 for the whole coil, 1.5 ohm DC), drawn on the top metals beside the core, with the same DC resistances, or with Qref's emitter resistors redrawn to match Le. Their Q holds at 27 C. The figures here assume aluminium's 3.53e-3 per kelvin on the DC resistance and its square root on the skin-effect loss, so at 85 C Lb's loss at 5.8 GHz is 14 % higher.
- The bond pads on RFIN and RFOUT (80 fF each assumed) and ESD protection on RFIN, RFOUT, EN and BYP. Neither the core nor lna_mode nor lna_bypass has an ESD device. Every figure of this datasheet includes the kit's 2 kV pair (diodevdd_2kv to VCC and diodevss_2kv to VSS) on each RF pad, as the benches place it, and `make esd` (doc/runs/esd.txt, extracted core and lna_mode) gives S11, S22, S21 and NF in both modes with no ESD, the 2 kV pair and the 4 kV pair. Without ESD, bypass S22 is -10.7 dB at worst and gain-mode S21 0.04 to 0.11 dB lower. The 4 kV pair takes bypass S22 past its -9 dB row at every corner (-7.7 dB at slow_hot) and gain-mode S22 to -9.7 dB at slow_hot against the -10 dB row, so a chip that needs it must re-match both output sides. EN and BYP each drive only sg13_hv gates (3 um pmos and 1 um nmos, twice, in each Schmitt trigger), so their protection needs no particular current; the RF pads' protection adds capacitance that the input and output matches, in both modes, must absorb.
- The 100 uA reference, sinking into IREF with at least 1.2 V of compliance, on only while EN is high and BYP low.
- Bonds for VSS, VSSO and VCC within the limits above.

## Board simulation

`make touchstone` writes a two-port Touchstone file for each of the five corners under build/touchstone/ (lna_tt.s2p and so on), from 0.5 to 20 GHz in 25 MHz steps with 50 ohm ports, from the extracted core with the lumped coils and 80 fF pads. The files are built, not committed.
