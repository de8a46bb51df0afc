# Two ngspice messages at hot and cold corners

Runs away from 27 C can print two messages that stop nothing. One is "The temperature limiting function received NaN", printed once. The other is the rppd model's "V(i1,c) voltage is greater than specified by vmax" (or V(i2,c)), which comes many times over. Both come from operating points whose first Newton attempt diverges. ngspice drops that attempt and finds the point by gmin stepping. No figure depends on them.

## What is seen

We ran the five short benches at the five corners (`signoff sim signoff/lna.toml sparam stab noise wake pdown --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2`) and counted the lines in each run.log:

| Corner | NaN notice | vmax lines |
|---|---|---|
| tt | none | none |
| slow_cold | none | none |
| slow_hot | every bench | sparam 42, stab 42, noise 99, wake 14, pdown 46 |
| fast_cold | sparam, stab, noise and pdown | none |
| fast_hot | every bench | noise 30 |

Every run that prints either message also prints "Starting dynamic gmin stepping", and no other run in this set does. At slow_cold nothing is printed, so the notice is not tied to -20 C as such. The crossings show the same pattern. All three 85 C crossings print the NaN notice, the ff crossing at -20 C prints it in all benches but wake, and the two ss crossings at -20 C print nothing.

In the noise bench at slow_hot, 33 vmax lines come in each of its three operating points (op, then again for ac and for noise). With unbuffered output, the first 19 come before gmin stepping starts and name only the ends on VCAS (Rbot's i1, Rtop's i2) and LBIN (Rfeed's i2). The NaN notice follows them. The other 14 come during gmin stepping and name both ends of the seven rppd resistors in the core.

## The vmax warning

rppd is the r3_cmc model compiled through OSDI. Its evaluation warns whenever abs(V(i1,c)) or abs(V(i2,c)) exceeds the model parameter vmax, where c is the resistor's third terminal (VSS in our blocks). The kit's res_rppd card doesn't set vmax, so it keeps the r3_cmc default of 9.9e9 V. We checked the threshold with a single rppd (w=1u l=10u) between a source and ground at 27 C. It stays quiet at 9.8e9 V and warns at 1.0e10 V. So each line means that some Newton iteration put a node more than 9.9 GV away from VSS. At the operating point no rppd terminal sits more than 1.9 V from VSS.

With `.option noopiter`, ngspice skips the first attempt and goes straight to gmin stepping. On a copy of the slow_hot noise deck, taken from an earlier netlist than the tables below, this removed every vmax line, and NF stayed at 2.30976 dB in both runs. The NaN notice stayed, printed now during gmin stepping.

## The NaN notice

npn13G2 is ngspice's VBIC model (level 9) with self-heating on (selft=1 in the kit, rth = 3.26e3 (4/Nx)^0.9 K/W, thermal node t). In each iteration, VBIC damps the step of its thermal node with ngspice's DEVlimitlog. That routine prints this notice the first time the node's new or old value is NaN, sets the step to zero that once, and stays silent afterwards. So the notice means that a linear solve had already turned the thermal node into NaN.

The HBTs' temperature is what matters, and self-heating is what turns a failed first attempt into these messages:

- In an operating-point run with the whole circuit at 27 C and dtemp=58 on each HBT, both messages appear. At 85 C with dtemp=-58 on each HBT, the run is clean.
- With selft=0 on all seven HBTs of the slow_hot noise deck, neither message appears. The first attempt still fails, and gmin stepping still finds the point.
- With selft=0 on Q2 alone, the vmax lines go and the NaN notice stays. Q2's base is VCAS.
- A single npn13G2 (Nx=9, 10 uA into the base, 0.6 V on the collector) prints the notice and needs gmin stepping at 50, 60 and 85 C, and does neither at 40, 27 or -20 C. With selft=0 it never does.

Which runs see a diverging first attempt depends on the whole circuit. The slow_hot noise deck swept over temperature was clean at 27 and -20 C only. It printed the notice at 0, 40, 60, 70, 80, 85 and 100 C, and vmax lines as well at 70, 80 and 85 C.

Self-heating stays on, because it is physics. In that earlier copy of the slow_hot noise deck, selft=0 moves NF from 2.3098 to 2.3055 dB.

## The figures do not depend on them

We took each run deck that signoff wrote at slow_hot, fast_cold and fast_hot, with its cells.spice and .spiceinit, and ran three versions of it with ngspice 45. The first was a copy reduced to `op` and `print all`, to read the converged node voltages. The second was the deck unchanged. The third was the deck with a `.nodeset` for every node that the first one printed. With the nodesets the first Newton attempt converges, so neither message appears and, apart from the wake bench's EN-low start, no gmin stepping either. Both runs of each deck used one netlist. The slow_hot figures:

| Bench | Figure | As run | With .nodeset |
|---|---|---|---|
| sparam | ic1_ma | 3.211172 | 3.211172 |
| sparam | s21_db | 11.89926 | 11.89926 |
| sparam | s11_db | -19.24430 | -19.24430 |
| sparam | s22_db | -10.21296 | -10.21296 |
| stab | k_min | 4.7378 | 4.7378 |
| stab | delta_max | 0.942379 | 0.942379 |
| noise | nf_db | 2.3224 | 2.3224 |
| wake | ic_settle_ns | 64.4934 | 64.4934 |
| wake | vcas_settle_ns | 53.9908 | 53.9908 |
| wake | pdc_mw | 5.872318 | 5.872318 |
| pdown | idd_ua | 8.77260e-05 | 8.77258e-05 |
| pdown | vce2_pdown_max_v | 1.242939 | 1.242939 |

Each vector of the raw files (sparam, stab, noise and wake) agrees within 7e-8 of its full scale at slow_hot. At fast_cold and fast_hot the largest change in any figure is 1.6e-4 of its value, in pdown's idd_ua at fast_cold (1.25328e-5 against 1.25308e-5 uA, a 12.5 pA current). All other figures agree within 4e-6. The point that gmin stepping finds is therefore the same one that a converging first attempt finds, to well beyond the 4 digits that the rows read.

## What we do

Nothing changes in ip/. Nodesets in the benches would silence the messages, but they would have to follow every retune, and they change no figure. A run is void when its operating point really fails, because gmin stepping, source stepping and the transient start then fail in turn and ngspice reports an error, which signoff treats as a failed run. Until then, both messages at a corner away from 27 C mean only that the operating point needed gmin stepping.
