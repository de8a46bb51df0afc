# coupledemitter-lna

coupledemitter-lna is a hard-macro low-noise amplifier for the upper 5 GHz WLAN band (5.725 to 5.850 GHz) on IHP SG13G2, for a receiver that sleeps between bursts. It runs from 1.71 to 1.89 V over -20 to 85 C, wakes from EN in well under a microsecond and draws next to nothing asleep.

The amplifier is an inductively degenerated cascode of npn13G2 devices. A MIM capacitor Cex across Q1's base and emitter sets K = Cin/(Cin + Cex), where Cin is Q1's own input capacitance. A small K filters the noise of Q1's base and emitter resistances and makes the degeneration coil Le large enough to draw, at the price of effective fT. The output is matched to 50 ohm by a tapped coil. Q1 is biased by a diode-connected npn13G2 mirror from a 100 uA reference through an rppd feed resistor, the cascode base is fed from a resistor divider, and sg13_hv switches driven from EN turn both off.

```
                                                            VCC
                                                             ║ L2
 RFIN ──┬──┤Cbin├── LBIN ══ Lb ══ BASE ──┬──────┐           TAP ──┤Cbout├──┬── RFOUT
  pad  80f           │                   │      │ b          ║ L1            80f  pad
                   Rfeed                Cex     Q1 c── MID ──e Q2 c── COLL ── Cm ── Rcm ── VSS
                     │                   │      │ e            │ b
 IREF ────────────── NREF               EMIT ───┘             VCAS <── lna_cbias: S3, Rtop, Rbot, Ccas
          lna_bias: Qref (base via N Rfeed), ║ Le
          Cref and S2 to VSS on NREF        VSS
 EN ── lna_enable ── ENB ──> S2, S3                          Cdd with its damping from VCC to VSS
```

Double lines are the coils, lumped models outside the drawn core. Everything else is a kit device.

## Results

Every figure below comes from the schematic (kit devices with junction areas and estimated wire loads, ideal coils) and was printed by `signoff run signoff/lna.toml` at the five corners of the specification. Nothing is drawn or extracted yet. The full table of every row at every corner is doc/results.md, made by `make results` from the same run.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| S21 at 5.8 GHz | at least 11 dB | 14.35 dB | 12.26 dB | slow_hot |
| Noise figure at 5.8 GHz | at most 3.8 dB | 1.61 dB | 2.33 dB | slow_hot |
| S11, 5.725 to 5.850 GHz | at most -9 dB | -37.2 dB | -18.1 dB | slow_hot |
| S22, 5.725 to 5.850 GHz (own row) | at most -10 dB | -22.4 dB | -11.1 dB | fast_hot |
| Ic1 within 2 % after EN rises | at most 1000 ns | 63 ns | 72 ns | slow_cold |
| VCAS within 10 mV after EN rises | at most 1000 ns | 26 ns | 55 ns | slow_hot |
| Powered-down supply current | at most 2 uA | | 0.54 nA | fast_hot |
| Active power, reference included | at most 10 mW | 6.60 mW | | |
| Transient gain after wake-up | at least 11 dB | 14.28 dB | 12.11 dB | slow_hot |
| Rollett K, 0.5 to 20 GHz | above 1 | 1.72 | 1.26 | fast_cold |
| abs(delta), 0.5 to 20 GHz | below 1 | 0.944 | 0.948 | fast_hot |
| S21 over 10 mismatch seeds | at least 11 dB | | 14.01 dB | tt |
| Active power over 10 mismatch seeds | at most 10 mW | | 7.28 mW | tt |
| IIP3 on the transistors (own row) | at least -12 dBm | +1.8 dBm | -1.8 dBm | slow_hot |
| IIP3 (model) | at least -12 dBm | not built | | |
| Model S21 against transistors | within 0.5 dB | not built | | |
| Noise figure, stretch | at most 2.8 dB | 1.61 dB | | |
| Wake-up, stretch | at most 300 ns | 63 ns | | |

Ic1 is 3.42 mA at tt and stays between 3.22 and 3.49 mA over the corners. The transistor IIP3 comes from two tones of -35 dBm, with the third-order slope held between 2.5 and 3.5 (2.81 to 2.95 measured). What is not built or not met yet is listed in signoff/pending, which CI prints.

## Set-up

The project needs ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy, and `signoff`, the sign-off tool that judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

```
python3 -m pip install pytest scikit-rf matplotlib
make sim
```

`make sim` runs every bench at tt and prints the table. `make test` is what CI runs: the pytest suite, then `signoff run` on each configuration in signoff/, then signoff/pending.

## Ports

| Port | Function |
|---|---|
| RFIN | RF input, 50 ohm, DC-blocked inside |
| RFOUT | RF output, 50 ohm, DC-blocked inside |
| VCC | supply, 1.71 to 1.89 V |
| VSS | ground and substrate, returned to the board through 50 pH or less |
| EN | enable, CMOS at VCC levels, high for active |
| IREF | 100 uA reference into the IP, off while EN is low |

The ground return matters for stability. At 100 pH the amplifier is only conditionally stable (Rollett K 0.43 at fast_cold, `make ground`), so the package must keep it at 50 pH or less.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice testbenches, one a figure group, and the shared fixtures |
| meas/ | measurement code for what ngspice's own measures can't give |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | known-answer tests of the measurement code and the coils |
| doc/ | design review, results, notes on design failures, plots |
