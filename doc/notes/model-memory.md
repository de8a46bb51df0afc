# The model's IIP3 4 dB high at tt with a memoryless cubic

## What failed

The first model took its third-order term from the steady state of the single-tone compression run, as one complex coefficient (a cubic conductance and a cubic charge). Its two-tone IIP3 met the transistors' within 0.2 dB at slow_cold and slow_hot and 1.05 dB at fast_hot, but at tt it read +6.2 dBm against +2.1 dBm on the transistors, 4.1 dB apart (`signoff sim signoff/lna.toml model`, with a model bench that had no envelope term). At tt the compression at -20 dBm is only -0.008 dB with +0.10 degree, ten times less than at the slow corners, and the IIP3 that it implies (+7.0 dBm) is 5 dB above the two-tone figure.

## Cause

The transistors have memory at baseband. Two-tone runs at tt from the operating point, with a 2 ps step, gave IIP3 of +2.2 dBm with tones 10 MHz apart, -0.7 dBm 40 MHz apart and -1.3 dBm 100 MHz apart. The third-order term read in 0.86 ns windows after the tone is stepped on starts near 3.3 in magnitude and settles within about 20 ns to 0.50, and the settling fits one time constant of 4.8 ns, which is Ccas (2.9 pF) against the cascode divider (about 1.8 kohm). Q2's base current carries the square of the signal into VCAS, and VCAS moves Q1's collector. In the steady state this slow term nearly cancels the fast one at tt, so the compression is small, while at a 10 MHz spacing VCAS no longer follows completely and the cancellation is lost. A single-tone steady state can't tell the two apart.

Two measurement faults showed up on the way. Newton stops within vntol (1 uV) of each node's voltage, which at -40 dBm read as 0.0006 dB of compression and made the -30 dBm level grow by 8.8 dB instead of 10.4 dB. And meas/tone.py interpolated across a second time point that ngspice wrote 3 attoseconds after the last one with a different value, which at fast_cold threw the spline to 529 V and read the model's IIP3 as -31.7 dBm.

## Fix

The compression run steps the tone on within 0.5 ns, and the model bench reads the third-order term in short windows after the step as well as in the steady state. A fast term and a slow term with one time constant are fitted to those windows, and the model carries the slow term as vbe times vbe's squared envelope, low-passed with that time constant. Both terms are a conductance and a charge. The compression and two-tone decks set vntol to 10 nV (0.1 nV stalled the model's transient at the reference's turn-on at slow_cold with one fault planted), and meas/tone.py drops a point closer than a thousandth of the typical step to the one before it. With these the model's two-tone IIP3 lies within 0.4 dB of the transistors' at every corner, and its compression within 3 %. Each level and each tone pair is a run of its own, because the model's transient stalled at its first step after alterparam and reset (slow_cold, with the fault q1_instance_short planted). The model's decoupling was at first one series R and C fitted at 5.8 GHz, which left the 1 nH VCC bond ringing near 1.5 GHz with a Q of about 13, and the model's wake stalled at the reference's turn-on at slow_hot and fast_hot. Cdd and its damping branch are now fitted as two branches from admittances at 1, 3.4 and 5.8 GHz (about 11 pF beside 24 pF with 12 ohm at slow_hot), as drawn. The gm's phase is also taken from one pole instead of a charge term, which grows without bound at high frequency and stalled the model's transient at the EN edge at tt and fast_cold. For the same reason the third-order charge reaches the collector through a 1 ps pole, allowed for at 5.8 GHz when its coefficient is set. Last, the model's slow state nodes (the DC tracking of BASE, EMIT and COLL, the bias and the envelope) had a conductance of 1 S, so their d/dt at the attosecond steps that ngspice takes at a breakpoint dwarfed every other entry, and runs stalled at their last point at tt and slow_cold. They are now scaled to 1 uS, which changes no equation.
