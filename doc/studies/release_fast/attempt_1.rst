Attempt 1 on release_fast: a smaller input pair
===============================================

The comparators' input pair was cut from 8/4 to 2/1 um (variant A of doc/studies/release_fast.rst). Run: ``python3 doc/studies/release_fast/variants.py`` on the schematic at the seven corners, 23 December 2026, each corner's ramp from benches/release_slopes.csv at a 5 ns step.

The divider's inputs crossed at 1.080 to 1.503 V and ``valid`` rose at 1.938 to 2.792 V, against the row's 0.8 to 1.1 V. The row stays unmet.
