# meas

The `meas` package turns ngspice raw files into the figures that the benches report. A bench runs its deck, writes a raw file, and then calls one of the post commands below, for example `python3 -m meas stab stab.raw`. Each command prints its figures on stdout as `name = number` lines and nothing else of that form. When anything is missing or wrong (the file, a plot, a vector, a frequency point, an edge, a NaN) it prints the reason on stderr and exits non-zero, so a bench does not read a figure from a run that did not work. Bad usage exits with status 2.

The raw reader accepts binary and ASCII raw files with any number of plots. A command picks its plot by the vectors it needs, and fails if no plot or more than one plot holds them.

## Commands

| command | plot and vectors the raw file must hold | prints |
| --- | --- | --- |
| `stab RAW` | one plot with `frequency`, `s_1_1`, `s_1_2`, `s_2_1`, `s_2_2` (the `sp` plot) | `k_min`, `delta_max`, `k_min_ghz` |
| `noise RAW --freq F` | one plot named `Noise Spectral Density Curves...` with `frequency`, `onoise_spectrum`, `inoise_spectrum`, and a point within 1 % of F | `nf_db` |
| `noise RAW --freq F --out V --emf E` | as above, plus one `AC Analysis` plot with `frequency`, V and E at the same frequency as the noise point | `nf_db` |
| `settle RAW --signal S --en EN (--band-rel R \| --band-abs B) --name N [--final-window W]` | one plot with `time`, S and EN | N, in ns |
| `tone RAW --out V --emf E --freq F --from T1 --to T2` | one plot with `time`, V and E | `gain_db` |
| `sequence RAW --event E --current I --vcas V --vce2 C --ic2 Q [--supply S --sleep-from T1 --sleep-to T2]` | one plot with `time` and the named vectors | `event_ns`, `ic_settle_ns` (within 2 %), `vcas_settle_ns` (within 10 mV), `settle_ns`, `vce2_max_v` (while Q2 carries more than 1 % of its active current), and `idd_sleep_ua` with `--supply` |
| `envelope RAW --out V --event E --freq F --edge rise\|fall --final-window W --before-window W2 [--band-db B] [--cycles N]` | one plot with `time`, V and E | `event_ns`, `before_dbv`, `after_dbv`, `settle_ns` (within B, 0.5 dB by default), `peak_over_db` |
| `overload RAW --vce2 C --ic2 Q --event T --hold-from T0 --active-from T1 --active-to T2 --period P` | one plot with `time`, C and Q | `ic2_active_ma` (Q's mean from T1 to T2), `vce2_hold_v` (T0 to T) and `vce2_edge_v` (T to the end), each the largest C where Q averaged over one period P exceeds 1 % of that mean |

Vector names are matched without regard to case.

### stab

K is the Rollett factor and delta is S11 S22 - S12 S21. The command reports the least K over the sweep, the frequency where it occurs (in GHz) and the greatest |delta|. A point where S12 S21 is exactly zero fails, because a broken netlist would otherwise read as unconditionally stable. The sweep range is the deck's own.

```
vin in 0 dc 0 ac 1 portnum=1 z0=50
vout out 0 dc 0 ac 0 portnum=2 z0=50
.control
sp lin 391 0.5e9 20e9
write stab.raw
.endc
```

The port sources hold their own z0 resistor, so no termination is added beside them.

### noise

The noise figure is referred to a source resistance `--rs` (50 ohm) at `--t0` (290 K):

NF = 10 log10(1 + N_out / (4 k T0 Rs |H|^2))

N_out is the output noise density in V^2/Hz and H the voltage gain from the source EMF to the output. The deck must follow three rules for this to hold:

1. The source is an AC voltage source (the EMF) in series with a 50 ohm resistor that has `noisy=0`.
2. The load resistor also has `noisy=0`, so only the amplifier's own noise is counted.
3. `.noise` names the output node and that EMF source, so ngspice's `inoise_spectrum` is N_out / |H|^2.

Without `--out` the command uses `inoise_spectrum` alone. With `--out` and `--emf` it takes H as V / E from the AC plot and N_out from `onoise_spectrum`, and it fails if the two results differ by more than 0.01 dB. The check catches a `.noise` line that names another source or node than the gain.

```
vsrc emf 0 dc 0 ac 1
rsrc emf in 50 noisy=0
rload out 0 50 noisy=0
.control
ac lin 1 5.8e9 5.8e9
noise v(out) vsrc lin 1 5.8e9 5.8e9
write noise.raw ac1.all noise1.all
.endc
```

The bench then calls `python3 -m meas noise noise.raw --freq 5.8e9 --out "v(out)" --emf "v(emf)"`. Run `ac` and `noise` on the same frequency list.

The temperature is set for the whole circuit with `.temp` or `option temp=...`. Do not use a resistor's own `temp=` parameter, because ngspice 45 then computes that resistor's noise at the wrong temperature (a 50 ohm resistor with `temp=85` in a 27 C circuit is given the noise of 112 C).

### settle

The start is the first rising crossing of EN through half of EN's final value. The final value of a waveform is its time-weighted mean over the last `--final-window` seconds (0.5 us by default), and that window must begin after the start. The band is either `--band-abs` in the signal's units or `--band-rel` times the magnitude of the signal's final value. The settling time is measured from the start to the last instant the signal is outside the band, interpolated between samples. A signal that is inside the band from the start on gives 0. The command fails if EN never rises, if the signal ends outside the band or if the record is shorter than the window.

For the wake-up rows (a 2 % band on the input collector current and a 10 mV band on the cascode base), a bench calls, for example:

```
python3 -m meas settle wake.raw --signal "i(vsense)" --en "v(en)" --band-rel 0.02 --name ic_settle_ns
python3 -m meas settle wake.raw --signal "v(vcas)" --en "v(en)" --band-abs 0.01 --name vcas_settle_ns
```

### tone

The amplitude of each waveform at `--freq` is read over the whole cycles that fit in the window from `--from` to `--to`, after cubic resampling onto a uniform grid. The gain is the transducer gain 20 log10(2 |Vout| / |Vemf|), which holds when the source and load resistances are equal. A matched through line reads 0 dB. The window must lie inside the record and hold at least one cycle. A maximum time step of at most 1/(20 F) keeps the reading well within 0.05 dB.

```
vsrc emf 0 dc 0 sin(0 10m 5.8e9)
.control
tran 1p 1.05u 0 8p
write tone.raw v(out) v(emf)
.endc
```

### envelope

This command times the bypass switch. The bench drives a tone at `--freq` into the LNA and moves the control input (BYP) once during the transient, and we read how the output tone's amplitude moves from one settled level to the other. The event is timed where E crosses halfway between its first and its last value. It must cross exactly once and in the direction of `--edge` (`rise` for gain to bypass, `fall` for bypass to gain), otherwise the command fails.

The amplitude against time is the tone's amplitude over windows of `--cycles` whole cycles (2 by default), stepped by an eighth of a cycle and placed at the window centres. The final level is the amplitude over the whole cycles of the last `--final-window` seconds, which must begin after the event. The level before is read over the whole cycles of `--before-window` seconds that end at the event. The figures are:

| figure | meaning |
| --- | --- |
| `event_ns` | time of the event crossing |
| `before_dbv`, `after_dbv` | 20 log10 of the tone amplitude in volts before the event and over the final window |
| `settle_ns` | time from the event to the last instant the amplitude is more than B dB from the final level, interpolated between window centres |
| `peak_over_db` | largest amplitude from the event to the end, in dB above the larger of the two levels |

The command fails if the amplitude is still outside the band at the end of the record. For a 10 ns final window, a bench calls, for example:

```
python3 -m meas envelope byp.raw --out "v(out)" --event "v(byp)" --freq 5.8e9 --edge rise --final-window 10e-9 --before-window 10e-9
```

A switch without overshoot from gain to bypass reads a `peak_over_db` slightly below 0, because the window centred on the event already holds part of the lower level. For a 20 dB step with a 2 ns time constant and two-cycle windows it reads -0.15 dB. Anything at the output that moves fast within a window also reads as tone. A slope of s V/s reads as an amplitude of s / (pi F), so a kick of 50 mV/ns from the switch reads as 2.7 mV at 5.8 GHz.

### overload

This command reads Q2's Vce while it conducts with a tone on. The coil that feeds Q2's collector then carries the tank's circulating current as well as Q2's, and that current alone can pass 1 % of Q2's active current after Q2 has stopped. Averaged over one period of the tone it falls away, and Q2's own current does not, so Q counts as conducting where its mean over the period that ends at each sample exceeds 1 % of its mean from T1 to T2. The first period of the record has no such mean and counts as not conducting. The command fails if Q's active mean is not positive, if a window lies outside the record or if Q2 does not conduct in a window.

## Notes on ngspice raw files

These hold for ngspice 45 and were checked with the decks in `tests/cases/meas/`.

- `write FILE` writes only the current plot. Several plots go into one file by naming them, as in `write f.raw ac1.all noise1.all`. Alternatively `set appendwrite` makes each later `write` append to the file.
- Plots are numbered per analysis type in the order they are made (`tran1`, `ac1`, `sp1`, `op1`). A `noise` run makes two plots, `noise1` (the spectral densities) and `noise2` (the integrated noise), and a second run makes `noise3` and `noise4`.
- `onoise_spectrum` and `inoise_spectrum` are in V/sqrt(Hz). After `set sqrnoise` they are in V^2/Hz and the plot name becomes `Noise Spectral Density Curves - (V^2 or A^2)/Hz`. The reader tells the two apart by that name.
- In batch mode, `ngspice -b -r FILE deck.cir` writes every analysis of the netlist (including both noise plots) into FILE. Its `No. Points` lines carry trailing blanks, and the imaginary half of the frequency vector of complex plots is left uninitialized, so the reader keeps only its real part.
- `sp` names its results `s_1_1`, `s_1_2`, `s_2_1`, `s_2_2` (with `y_...` and `z_...`) in a plot named `SP Analysis`.
- Source currents are named `i(vname)`. Writing selected vectors (`write f.raw v(out) v(emf)`) still writes the scale (`time` or `frequency`) first.
- ngspice lowercases the title line of the deck in the raw file.
- `set filetype=ascii` selects ASCII output for later `write` commands. Binary files are about a third the size and are read faster.

### tone

The tone's phasor is taken over whole cycles from a cubic spline through the samples. A sample closer than a thousandth of the typical step to the one before it is dropped first, because ngspice can end a run with a second point a few attoseconds after the last one and a different value, and the spline would swing far off between the two.
