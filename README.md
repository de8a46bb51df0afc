# coupledemitter-lna

coupledemitter-lna is a hard-macro low-noise amplifier for the upper 5 GHz WLAN band (5.725 to 5.850 GHz) on IHP SG13G2, for a receiver that sleeps between bursts. It runs from 1.71 to 1.89 V over -20 to 85 C, wakes in well under a microsecond from a fast EN edge and draws next to nothing asleep.

The amplifier is an inductively degenerated cascode of npn13G2 devices. A MIM capacitor Cex across Q1's base and emitter sets K = Cin/(Cin + Cex), where Cin is Q1's own input capacitance. A small K filters the noise of Q1's base and emitter resistances and makes the degeneration coil Le large enough to draw, at the price of effective fT. The output is matched to 50 ohm by a tapped coil. Q1 is biased by a diode-connected npn13G2 mirror through an rppd feed resistor. The kit draws one mismatch factor for each npn13G2 instance, so Q1 is twelve instances and Qref eight, and two sg13_hv mirrors turn the 100 uA reference round and multiply it by 7.75 to feed them. The cascode base is fed from a resistor divider, and sg13_hv switches driven from EN turn everything off.

A switched bypass gain step serves strong signals. With BYP high while EN is high, the amplifier sleeps and RFIN reaches RFOUT through a passive path of sg13_hv switches, series, shunt and series, with 3.6 to 5.5 dB of loss over the corners, a gain step of 18.7 dB at tt. A switch across Q1's base and emitter detunes the sleeping amplifier's input, and a series switch on the gain path's output parts the sleeping tank from RFOUT. The mode decode, lna_mode, takes EN and BYP through Schmitt triggers and orders the switches break before make: the amplifier sleeps before the path closes, and the path opens before the amplifier wakes.

The IP has two grounds. VSS returns the input stage (Le, the bias blocks and every substrate tie) and VSSO returns the output tank and the supply decoupling, each on bonds of its own, so that the tank's current stays off the bond that closes Q1's input loop. A small snubber (Rgnd with Cgnd) across the two damps their resonance with the bonds near 20 GHz and keeps them apart at DC.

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

Double lines are the coils, lumped models outside the drawn core. Everything else is a kit device in the drawn core, lna_core, which also holds the detune switch SDET across BASE and EMIT with its gate resistor. Around it, the subcircuit lna (ip/lna.spice) adds the mode decode, lna_mode, which is drawn, and the bypass path, lna_bypass, which is still a schematic with estimated wire loads:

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

| EN | BYP | Mode | Amplifier | Through path | Reference |
|---|---|---|---|---|---|
| low | either | sleep | off | open | off |
| high | low | gain | on | open, shunt arm on | on |
| high | high | bypass | off, input detuned, tank parted | closed | off |

## Results

Every figure below comes from the extracted cells: lna_core drawn by layout/lna_core.py and lna_mode drawn by layout/lna_mode.py, each extracted with its capacitance, with lna_bypass as its schematic, between the lumped coils and the bench's pads, each pad carrying the kit's 2 kV ESD pair. The three model rows come from the Verilog-A model fitted to that extracted core at the same corner. It was printed by `signoff run signoff/lna.toml` at the five corners of the specification. signoff marks each of these rows "met on the schematic", because the coils, which the specification keeps outside the drawn core, have no layout; the core itself is the extracted netlist. The full table of every row at every corner is doc/results.md, made by `make results` from the same run.

These figures hold for lna_bypass's schematic switches only, in both modes. The first cut that layout/lna_bypass.py draws, extracted with its capacitance in place of the schematic, fails three rows of the specification in gain mode: S21 at slow_hot, S11, and stability, with Rollett K below 1 at fast_cold. Bypass S22 fails its -9 dB row too. That comes from a run on a copy of the tree, not recorded in the project. The extracted trial switches of the note Extracted bypass switches, put into lna_bypass on a copy of the tree, had already read gain-mode S11 of -8.7 dB at fast_hot and bypass S22 of -3.4 dB at tt. The path must be re-matched on the drawn switches before lna_bypass can be listed, and signoff/pending keeps it open under layout-bypass.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| S21 at 5.8 GHz | at least 11 dB | 14.33 dB | 11.94 dB | slow_hot |
| Noise figure at 5.8 GHz | at most 3.8 dB | 1.74 dB | 2.50 dB | slow_hot |
| S11, 5.725 to 5.850 GHz | at most -9 dB | -16.9 dB | -12.7 dB | fast_cold |
| S22, 5.725 to 5.850 GHz (own row) | at most -10 dB | -21.0 dB | -11.1 dB | slow_hot |
| Ic1 within 2 % after EN rises | at most 1000 ns | 49.3 ns | 55.3 ns | slow_cold |
| VCAS within 10 mV after EN rises | at most 1000 ns | 29.4 ns | 33.9 ns | slow_cold |
| Powered-down supply current | at most 2 uA | | 2.67 nA | fast_hot |
| Active power, reference included | at most 10 mW | 8.12 mW | | |
| Transient gain after wake-up | at least 11 dB | 14.27 dB | 11.84 dB | slow_hot |
| Rollett K, 0.5 to 20 GHz | above 1 | 2.76 | 2.41 | fast_cold |
| abs(delta), 0.5 to 20 GHz | below 1 | 0.872 | 0.873 | fast_cold |
| Rollett K with 100 pH a ground, k = 0.3, 25 pH shared (own row) | above 1 | 1.47 | 1.05 | fast_cold |
| Vce2 while Q2 conducts, waking and going to sleep (own rows) | at most 1.6 V | 1.27 V | 1.29 V | slow_cold |
| S21 over 10 mismatch seeds | at least 11 dB | | 14.29 dB | tt |
| Active power over 10 mismatch seeds | at most 10 mW | | 8.40 mW | tt |
| S21 over 10 mismatch seeds at slow_hot (own row) | at least 11 dB | | 11.86 dB | slow_hot |
| Ic1 over 30 mismatch seeds (own row) | 2.9 to 3.9 mA | 3.19 to 3.56 mA | | tt |
| Ic1's sigma over its mean, 30 seeds (own row, stretch) | at most 5 % | 2.63 % | | tt |
| IIP3 on the transistors (own row) | at least -12 dBm | +1.3 dBm | -1.3 dBm | slow_hot |
| IIP3 (model) | at least -12 dBm | +1.6 dBm | -1.1 dBm | slow_hot |
| Model S21 against transistors | within 0.5 dB | 0.003 dB | 0.009 dB | fast_cold |
| Model IIP3 against transistors (own row) | within 1.5 dB | +0.28 dB | +0.35 dB | slow_cold |
| Noise figure, stretch | at most 2.8 dB | 1.74 dB | | |
| Wake-up, stretch | at most 300 ns | 49.3 ns | | |
| S21 at 5.8 GHz in bypass | at least -8 dB | -4.12 dB | -5.17 dB | slow_hot |
| S11 in bypass, 5.725 to 5.850 GHz | at most -9 dB | -25.4 dB | -23.1 dB | fast_cold |
| S22 in bypass, 5.725 to 5.850 GHz | at most -9 dB | -9.43 dB | -9.07 dB | slow_hot |
| IIP3 in bypass, -15 and -5 dBm a tone | at least +10 dBm | +28.3 dBm | +25.1 dBm | slow_hot |
| Its third-order slope | 2.5 to 3.5 | 2.94 | 2.92 | fast_cold |
| Supply current in bypass, reference off | at most 2 uA | | 4.7 nA | fast_hot |
| Path settled after BYP rises, tone within 0.5 dB | at most 200 ns | 115 ns | 151 ns | slow_hot |
| Ic1 within 2 % after BYP falls | at most 1000 ns | 94 ns | 112 ns | slow_cold |
| VCAS within 10 mV after BYP falls | at most 1000 ns | 77 ns | 92 ns | slow_cold |
| Vce2 while Q2 conducts, both edges of BYP | at most 1.6 V | 1.27 V | 1.30 V | slow_cold |
| Largest tone through a BYP edge, above the larger settled level | at most 1 dB | 0.028 dB | 0.034 dB | slow_hot |
| NF at tt in gain mode with the bypass in place (stretch, missed) | at most 1.70 dB | 1.74 dB | | |

Ic1 is 3.40 mA at tt and stays between 3.31 and 3.47 mA over the corners. The transistor IIP3 comes from two tones of -35 dBm, with the third-order slope held between 2.5 and 3.5 (2.92 to 2.97 measured). What the bypass's schematic costs gain mode is listed in doc/notes/bypass-output.md. The NF stretch row for gain mode with the bypass in place is missed by 0.04 dB at tt since the ESD pair and the detune switch's extracted junctions (doc/notes/detune-switch-extracted.md). The drawn core also passes `signoff run signoff/lna_core.toml` on its own (zero DRC errors in the kit's deck, an LVS match, and Ic1 on the extracted core at tt, slow_hot and fast_cold), and lna_mode passes `signoff run signoff/lna_mode.toml` (DRC, LVS, and at least 20 ns of break before make on both BYP edges with its outputs loaded by the devices they drive). What is not met is listed in signoff/pending, which CI prints.

## Layout

![The drawn core](doc/lna_core_layout.png)

The core is about 317 by 153 um. The transistors sit on the left in one array of six rows: four rows of three Q1 instances and, second from each end, two rows of four Qref instances, mirrored about the array's centre so that Q1 and Qref share one centroid at the same distance from Q2. Each Qref row has its emitter resistors in a block just outside it. Q2's two devices are in the next column, Cex sits against Q1's base and emitter straps, and Ccas is over Q2. The sg13_hv mirror, with S2, S4 and S5, lies under Cref above the array, where Cref's VSS plate shields it from the TopMetal above. Cex and Cm each have room to grow or shrink by 10 % in side length without moving anything else. The output capacitor Cm, its damping resistor and the Cdd array share one Metal5 VSSO plate along the bottom, beside the COLL and VCC pins, and Cdamp sits to the right. The detune switch (two columns of fifteen 5 um fingers) sits below and above Cex, between the BASE sheet on TopMetal1 and the EMIT sheet on Metal5, with its gate resistor beside the THRU pin on the left edge. Every port is a TopMetal2 pin, and VCAS and MID carry labels for the benches' probes. The picture is made by `make layout-png` from the GDS, which is built by `make layout` and never committed. `make kit-rules` measures LU.b and the wide-metal spacing rule on the GDS with our own script, layout/kit_rules.py, as well as the kit's deck.

lna_mode is about 92 by 31 um, drawn by layout/lna_mode.py. Its sg13_hv devices stand in one row of columns, pmos hanging from the VCC rail on top and nmos standing on the VSS rail below, with each net on one Metal3 track between them. The two 52 kohm holds are the kit's rppd PCell with seven bends, and their 1 pF capacitors lie over the row with the bottom plates on VSS. EN and BYP enter on the left edge, and AMPEN, THRU and THRUB leave on the right. layout/lna_bypass.py draws a first cut of the bypass path (about 281 by 208 um, 5 um fingers), which no configuration lists yet (doc/notes/switch-extraction.md).

## Set-up

The project needs ngspice 45, KLayout 0.30 and OpenVAF with the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy, scipy and the klayout module, and `signoff`, the sign-off tool that judges every row of the specification and runs the kit's DRC, LVS and extraction on the drawn cells. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

```
python3 -m pip install pytest scikit-rf scipy matplotlib
make sim
```

`make sim` runs every bench of signoff/lna.toml at tt but the model bench, the bypass benches and the model's short linear fit (model_fit) included, on JOBS cores (4 by default), and prints the table. On a clean clone it took 301 s with JOBS=4 on this 8-core machine, beside one other single-core run, before lna_mode was drawn. The model bench, which also runs the transistors' compression and two-tone transients, runs at one corner with `make model-card`, about 9 minutes a corner on a busy machine (doc/runs/model_bench_changes.txt). `make test` is what CI runs: the pytest suite, the kit-rule script on the drawn core, then `signoff run` on each configuration in signoff/, then signoff/pending.

Runs too long for CI are make targets that record what they print in doc/runs/, failures too: `make ground` (ground returns of 50 to 150 pH, coupled by 0, 0.3 or 0.5, in gain mode and in bypass), `make crossings` (the five short benches at the six crossings of the specification's ranges), `make tank-return` (the output tank at slow_hot with the drawn VSSO return's inductance and 30 fF more on COLL), `make iip3-transistor`, `make sequence` (six out-of-sequence cases of EN, IREF and VCC at the five corners), `make datasheet-runs` (Ic1 against Le's DC resistance, and Q2's peak Vce at -30 dBm), `make linearity` (the transistors' two-tone IIP3 with the tones 10, 40 and 100 MHz apart, then the model's compression to the 1 dB point and its two-tone products from -40 to -10 dBm a tone, at tt and slow_hot), `make bonds` (sparam at the five corners with the benches' bonds and with every bond shorted), `make mode` (the extracted lna_mode alone with its loads, 2 ns and 10 us edges, five corners), `make mode-crossings` (EN's and BYP's Schmitt thresholds on lna_mode alone and the wake-up after a 2 ns EN edge, at the twelve crossings of process, supply and temperature and the six crossings), `make esd` (S11, S22, S21 and NF in both modes at the five corners with no ESD, the 2 kV and the 4 kV pair on the RF pads), `make bypass-runs` (10 us edges on EN and on BYP at the five corners, a tone of -30 to 0 dBm held 2 us in gain mode before BYP rises, the reference left on in bypass, and the bypass's compression), `make bypass-costs` (each element of the bypass at its cost in gain mode at slow_hot) and `make model-example CORNER=tt` (the model's example deck with the card of one corner, beside the sparam bench at that corner). Their configuration, benches/records.toml, adds the crossings' corners and the benches of these runs to signoff/lna.toml and stays out of signoff/, so CI doesn't run it. `make switch-trials` draws trial sg13_hv switches of 200 and 600 um with 1, 2 and 5 um fingers (layout/switch_trials.py), extracts them and compares their on-resistance, off capacitance and capacitance to VSS at 5.8 GHz with the schematic's single device at tt and slow_hot, through its own configuration benches/switch_trials.toml. `make mismatch-shares` runs sparam over 30 seeds at tt with the mismatch of one kit device drawn at a time, on copies of the schematic, beside the extracted core with every device drawn. `make plots` draws the main curves at tt into doc/, and `make touchstone` writes a Touchstone file for each corner under build/touchstone/.

The datasheet for a designer who integrates the macro is doc/datasheet.md: pins, operating and package limits, the power-down and wake-up sequence with the out-of-sequence cases, the electrical table, the curves, the sensitivities and the behavioural model.

## Model

model/lna_core.va is a Verilog-A model of the drawn core, compiled with OpenVAF by the model bench itself (`python3 -m model.bench`, the bench model of signoff/lna.toml). At each corner the bench fits it to the extracted core: the admittances of the core's RF and supply ports at 5.8 GHz, in which gm, Q1's input capacitance with Cex, the tank capacitor and the DC blocks are named elements; the short-circuit noise currents of BASE, EMIT, COLL, LBIN, RFIN, VCC and VSSO with their correlation; a fast and a slow third-order term from single-tone transients stepped on at -40, -30 and -20 dBm; and the bias time constant from the wake transient. It then runs the model through the same coils, pads and decks as the transistors, and prints the model's IIP3 from two tones, its S21 against the transistors', and its IIP3 against the transistors' two-tone IIP3. The slow third-order term follows the signal's envelope through VCAS's time constant (about 4 ns), without which the model read IIP3 4 dB high at tt (doc/notes/model-memory.md). The model needs OpenVAF on PATH. `make model-card CORNER=tt` writes the fitted card of one corner to build/model/tt/lna_core_model.spice, with the compiled model in build/model/lna_core.osdi, and model/example.sp is a short deck that uses them (datasheet, Behavioural model).

## Ports

| Port | Function |
|---|---|
| RFIN | RF input, 50 ohm, DC-blocked inside |
| RFOUT | RF output, 50 ohm, DC-blocked inside |
| VCC | supply, 1.71 to 1.89 V |
| VSS | input-stage ground and substrate, on bonds of its own |
| VSSO | output-stage ground for the tank and the supply decoupling, on bonds of its own |
| EN | enable, CMOS at VCC levels with a Schmitt input, high for active, with a rising edge that passes the Schmitt threshold in time for the 1 us wake-up (datasheet, Operating conditions) |
| BYP | bypass, CMOS at VCC levels with a Schmitt input, high for the bypass while EN is high, with a falling edge that passes the Schmitt threshold in time for the 1 us return to gain mode (same table) |
| IREF | 100 uA reference into the IP, on only while EN is high and BYP low |

The benches return each ground through 50 pH of bonds, coupled to the other's by k = 0.3, and both through 10 pH shared. With 100 pH on each ground, k = 0.3 and 25 pH shared, the least K is 1.05 at fast_cold (row k_ground). `make ground` records the figures from 50 to 150 pH with the bonds coupled by 0, 0.3 or 0.5 and 25 pH shared, in gain mode and in bypass (doc/runs/ground_returns.txt, extracted core with the bypass's schematics, before the ESD pair and the detune switch's move into the core, not run again since). At 50 pH on each ground, coupled by 0 to 0.5 with 25 pH shared, gain mode keeps K at 1.49 or more (k = 0.5, fast_cold), S22 at -11.0 dB or better and S11 at -11.3 dB or better (both uncoupled, fast_cold), and bypass keeps K at 1.10 (fast_cold; the path is passive) and S22 at -10.7 dB or better (fast_hot) at every inductance run. At 100 pH gain mode's S11 reaches -8.4 dB and S22 -8.9 dB with the bonds uncoupled, and K falls to 0.97 with them coupled by 0.5, so the limit of 50 pH a ground stands (doc/notes/ground-bonds-after-resize.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block: lna_core and its blocks, lna_mode, lna_bypass, the coils, and lna, which joins them |
| layout/ | the klayout.db scripts that draw lna_core, lna_mode, the first cut of lna_bypass and the trial switches, their shared drawing helpers, the core's picture, and the kit-rule script |
| benches/ | ngspice testbenches, one a figure group, the shared fixtures, and the configuration of the recorded runs |
| meas/ | measurement code for what ngspice's own measures can't give |
| model/ | the Verilog-A model of lna_core and the Python that fits it and runs it (the model bench) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | known-answer tests of the measurement code, the coils and the kit-rule script, and the planted faults |
| doc/ | design review, results, notes on design failures, recorded runs, plots |
