# Q2 above 1.6 V when EN rises slowly with the reference already on

## What failed

`make sequence` runs five out-of-sequence cases on the extracted core at the five corners (doc/runs/sequence.txt). With EN rising over 1 us while the reference is already on (seq_en_slow), Q2 carries more than 1 % of its active current at a Vce2 of 1.663 V at slow_hot, above the 1.6 V that the vce2 rows hold. Every other case and corner stays between 1.12 and 1.32 V. Scratch runs of the same bench at slow_hot gave 1.124 V with a 100 ns edge, 1.218 V with 300 ns, 1.358 V with 500 ns and 1.703 V with 3 us, and 1.697 V with the 1 us edge at the slow_hot_fast_passives crossing.

## Cause

EN drives one inverter, whose output ENB releases S2 (the short across the mirror) and closes S3 (the cascode divider's supply switch). With a slow EN the inverter's output crosses slowly too, so S2 lets the mirror go while S3 is still weak and VCAS is only about 0.6 V. Q1 starts to conduct, pulls MID to about 0.05 V, and Q2 conducts with most of the supply across it. With a fast edge S3 is fully on before Q1 draws current, and VCAS leads MID as intended (R24 in the design review).

## Fix

No change to the circuit. The datasheet limits EN's rise time to 300 ns (10 to 90 %), where the worst corner gives 1.22 V, and says that with a slower EN the reference must come on after EN has crossed half of VCC. Turning the reference on at EN's 50 % point gave 1.124 V with the 1 us edge at slow_hot. A Schmitt input on EN, or a second inverter to sharpen ENB, would remove the limit, and is the first change to make if the EN driver can't meet it.

## Since the mirror was resized

With the sg13_hv mirror that now feeds Qref, the same bench gives at most 1.46 V at slow_hot with the 1 us edge, and 1.12 to 1.36 V at the other corners (`make sequence`, doc/runs/sequence.txt, extracted). S4 holds the pmos mirror's gate at VCC until EN comes within a threshold of VCC, so Qref gets its current late in the edge, when S3 is already well on. The datasheet's limit on EN's rise time became 1 us, the edge that was run. Slower edges were not run on this core.
