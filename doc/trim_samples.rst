Error after trim with mismatch
==============================

The trim bench runs the whole analog chain, with allpass_core and bias_mirrors extracted and the rest as schematics, in the four chopping states at -40 C, 27 C and 85 C at each corner's supply, and reads the mean lag of the states through the reading law after a trim at 27 C and 3.3 V. ``make trim-samples`` runs it with 20 mismatch samples at tt, slow_cold and fast_hot (seeds 1 to 20, supply points and source harmonics off) and writes the tables below. CI runs the tt samples as the row trim_error_mismatch; slow_cold and fast_hot are run only here, because they take about two processor-hours. The column for the states alone gives the largest error that one chopping state would read if it were trimmed and read by itself, as a measure of what chopping removes.

.. samples
