# Transient gain read low with default time steps

The func bench first ran with ngspice's own step control (Gear, reltol 1e-4) and gave 14.01 dB of transducer gain at tt, while S21 from the sparam bench was 14.34 dB. With the time step held to 4 ps over the whole run the same bench gave 14.30 dB, so about 0.3 dB was integration error on the 5.8 GHz tone, not compression. The 4 ps run took 50 s a corner.

The bench now sets trtol=1, which tightens the truncation-error control only where the waveform moves, so the wake-up phase still runs with long steps. It reads 14.27 dB at tt in about 13 s, within 0.03 dB of the fine-step run and on the low side.
