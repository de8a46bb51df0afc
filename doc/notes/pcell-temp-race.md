# Two layout builds at once lose a PCell

In a clean-clone CI the planted fault q1_two_emitters failed to build, which the sign-off counts as a fault not caught. Its `make layout` stopped in the kit's PCell library with "No such file or directory: '/tmp/pnpMPA_code_pre.py'", and the script then found no pnpMPA cell. The fault ampen_from_en was building its own copy of the tree at the same time. In the CI before it the two builds had not collided.

## Cause

When KLayout starts, the kit's PCell library preprocesses each PCell module into the temporary folder under a fixed name, loads it and deletes it. Two KLayout processes starting together share those names, so one can delete a file that the other is about to load.

## Fix

The `layout` target gives KLayout a temporary folder inside the tree (build/layout/tmp, through TMPDIR), so every tree that builds at once has its own. `signoff run signoff/lna.toml --only faults` then built q1_two_emitters and ampen_from_en side by side, and both faults failed their rows.
