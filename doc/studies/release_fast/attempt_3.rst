Attempt 3 on release_fast: a bias boost
=======================================

Attempt 2 with 1 pF from the rail into the comparators' bias node (variant C of doc/studies/release_fast.rst), same run as attempt 1.

``valid`` rose at 1.176 to 1.547 V, the best of the study, still above 1.1 V at every corner. A 3 pF boost (variant D) and a compensated divider (variant E) were no better. A comparator fast enough needs about 0.5 uA a stage, ten to twenty times its bias, which the quiescent budget cannot give. The row stays unmet.
