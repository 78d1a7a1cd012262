Attempt 2 on release_fast: a shorter divider
============================================

Attempt 1 with every divider segment half as long (variant B of doc/studies/release_fast.rst), same run as attempt 1.

The inputs crossed at 0.933 to 1.093 V, but ``valid`` rose at 1.952 to 2.792 V, because the comparators at 10 to 30 nA of bias lag the divider by 1.0 to 1.7 V of rail. The row stays unmet.
