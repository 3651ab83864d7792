Error after trim with mismatch
==============================

On every mismatch sample at tt the model bench runs the transistor chain beside the error model: the whole analog chain, allpass_core and bias_mirrors extracted and the rest as schematics, in the four chopping states at -40 C, 27 C and 85 C at the corner's supply, its lag read through the reading law after a trim at 27 C and 3.3 V. The transistor chain reads one period a state after phase_acc's 4 blanked periods, a shortcut within about 0.02 deg of a reading's four-state mean (datasheet, reading the lag on the transistors). The model's chain deck draws the same devices as the transistor chain for a seed, but its comparator and noise decks draw others, so a sample of the model is not yet the same part (open item). The table gives each sample's error at both ends on the transistors and in the model, the transistors' largest error after trim (row trim_error_mismatch), the largest lag difference between model and transistors over the three temperatures (row model_agreement_mismatch) and the largest difference of the two errors after trim at the two ends (row trim_agreement_mismatch). CI runs the tt samples; ``make mismatch-corners`` runs slow_cold and fast_hot. A sample whose run stopped has no figures and is listed with its last line.

.. samples

tt
~~

.. list-table::
   :header-rows: 1

   * - sample
     - error at -40 C
     - error at 85 C
     - error after trim
     - states alone, worst
     - within 2 C
   * - nominal
     - -0.04 C
     - -0.02 C
     - 0.04 C
     - 0.14 C
     - yes
   * - 1
     - -0.19 C
     - +0.18 C
     - 0.19 C
     - 0.35 C
     - yes
   * - 2
     - -0.07 C
     - +0.42 C
     - 0.42 C
     - 0.63 C
     - yes
   * - 3
     - -0.10 C
     - +0.09 C
     - 0.10 C
     - 0.48 C
     - yes
   * - 4
     - +0.27 C
     - -0.14 C
     - 0.27 C
     - 0.49 C
     - yes
   * - 5
     - +0.00 C
     - -0.09 C
     - 0.09 C
     - 0.58 C
     - yes
   * - 6
     - -0.05 C
     - +0.09 C
     - 0.09 C
     - 0.28 C
     - yes
   * - 7
     - -0.07 C
     - +0.06 C
     - 0.07 C
     - 0.38 C
     - yes
   * - 8
     - +0.29 C
     - -0.43 C
     - 0.43 C
     - 0.60 C
     - yes
   * - 9
     - -0.08 C
     - +0.10 C
     - 0.10 C
     - 0.32 C
     - yes
   * - 10
     - -0.28 C
     - +0.25 C
     - 0.28 C
     - 0.59 C
     - yes
   * - 11
     - +0.13 C
     - -0.23 C
     - 0.23 C
     - 0.34 C
     - yes
   * - 12
     - -0.23 C
     - +0.24 C
     - 0.24 C
     - 0.56 C
     - yes
   * - 13
     - -0.00 C
     - +0.21 C
     - 0.21 C
     - 0.51 C
     - yes
   * - 14
     - +0.35 C
     - -0.32 C
     - 0.35 C
     - 1.62 C
     - yes
   * - 15
     - +0.05 C
     - -0.10 C
     - 0.10 C
     - 0.53 C
     - yes
   * - 16
     - +0.15 C
     - -0.24 C
     - 0.24 C
     - 0.37 C
     - yes
   * - 17
     - -0.15 C
     - +0.16 C
     - 0.16 C
     - 0.59 C
     - yes
   * - 18
     - +0.06 C
     - +0.03 C
     - 0.06 C
     - 0.30 C
     - yes
   * - 19
     - +0.25 C
     - -0.21 C
     - 0.25 C
     - 0.91 C
     - yes
   * - 20
     - -0.10 C
     - +0.17 C
     - 0.17 C
     - 0.27 C
     - yes

Worst of 20 samples that ran: 0.43 C (sample 8); 0 samples above 2 C.

slow_cold
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - sample
     - error at -40 C
     - error at 85 C
     - error after trim
     - states alone, worst
     - within 2 C
   * - nominal
     - -0.98 C
     - +1.31 C
     - 1.31 C
     - 1.52 C
     - yes
   * - 1
     - -1.08 C
     - +1.46 C
     - 1.46 C
     - 2.09 C
     - yes
   * - 2
     - -1.14 C
     - +1.94 C
     - 1.94 C
     - 2.36 C
     - yes
   * - 3
     - -0.95 C
     - +1.35 C
     - 1.35 C
     - 1.78 C
     - yes
   * - 4
     - -0.82 C
     - +1.21 C
     - 1.21 C
     - 1.67 C
     - yes
   * - 5
     - -0.90 C
     - +1.15 C
     - 1.15 C
     - 1.59 C
     - yes
   * - 6
     - -0.99 C
     - +1.41 C
     - 1.41 C
     - 1.86 C
     - yes
   * - 7
     - -0.98 C
     - +1.38 C
     - 1.38 C
     - 1.55 C
     - yes
   * - 8
     - -0.82 C
     - +1.03 C
     - 1.03 C
     - 2.28 C
     - yes
   * - 9
     - -1.03 C
     - +1.49 C
     - 1.49 C
     - 1.80 C
     - yes
   * - 10
     - -1.13 C
     - +1.40 C
     - 1.40 C
     - 1.53 C
     - yes
   * - 11
     - -0.83 C
     - +1.16 C
     - 1.16 C
     - 1.56 C
     - yes
   * - 12
     - -1.08 C
     - +1.43 C
     - 1.43 C
     - 1.82 C
     - yes
   * - 13
     - -1.06 C
     - +1.64 C
     - 1.64 C
     - 2.12 C
     - yes
   * - 14
     - -0.92 C
     - +1.37 C
     - 1.37 C
     - 3.35 C
     - yes
   * - 15
     - -0.99 C
     - +1.24 C
     - 1.24 C
     - 1.81 C
     - yes
   * - 16
     - -0.85 C
     - +1.13 C
     - 1.13 C
     - 1.34 C
     - yes
   * - 17
     - -1.13 C
     - +1.51 C
     - 1.51 C
     - 2.48 C
     - yes
   * - 18
     - -1.02 C
     - +1.48 C
     - 1.48 C
     - 2.25 C
     - yes
   * - 19
     - -0.66 C
     - +1.01 C
     - 1.01 C
     - 1.25 C
     - yes
   * - 20
     - -1.01 C
     - +1.44 C
     - 1.44 C
     - 1.93 C
     - yes

Worst of 20 samples that ran: 1.94 C (sample 2); 0 samples above 2 C.

fast_hot
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - sample
     - error at -40 C
     - error at 85 C
     - error after trim
     - states alone, worst
     - within 2 C
   * - nominal
     - +0.72 C
     - -1.15 C
     - 1.15 C
     - 1.33 C
     - yes
   * - 1
     - +0.56 C
     - -0.91 C
     - 0.91 C
     - 1.05 C
     - yes
   * - 2
     - +0.90 C
     - -0.90 C
     - 0.90 C
     - 1.61 C
     - yes
   * - 3
     - +0.68 C
     - -1.03 C
     - 1.03 C
     - 1.32 C
     - yes
   * - 4
     - +1.13 C
     - -1.34 C
     - 1.34 C
     - 1.76 C
     - yes
   * - 5
     - +0.67 C
     - -1.34 C
     - 1.34 C
     - 1.93 C
     - yes
   * - 6
     - +0.72 C
     - -1.11 C
     - 1.11 C
     - 1.35 C
     - yes
   * - 7
     - +0.66 C
     - -1.04 C
     - 1.04 C
     - 1.25 C
     - yes
   * - 8
     - +1.19 C
     - -1.70 C
     - 1.70 C
     - 1.81 C
     - yes
   * - 9
     - +0.71 C
     - -1.06 C
     - 1.06 C
     - 1.22 C
     - yes
   * - 10
     - +0.44 C
     - -0.73 C
     - 0.73 C
     - 1.15 C
     - yes
   * - 11
     - no figure
     - no figure
     - run stopped: Error: Transient op failed, timestep too small
     - 
     - no
   * - 12
     - +0.53 C
     - -0.83 C
     - 0.83 C
     - 1.10 C
     - yes
   * - 13
     - +0.82 C
     - -1.03 C
     - 1.03 C
     - 1.18 C
     - yes
   * - 14
     - +1.38 C
     - -1.72 C
     - 1.72 C
     - 2.49 C
     - yes
   * - 15
     - +0.83 C
     - -1.31 C
     - 1.31 C
     - 1.75 C
     - yes
   * - 16
     - +0.97 C
     - -1.45 C
     - 1.45 C
     - 1.62 C
     - yes
   * - 17
     - +0.66 C
     - -0.99 C
     - 0.99 C
     - 1.55 C
     - yes
   * - 18
     - +0.88 C
     - -1.24 C
     - 1.24 C
     - 1.38 C
     - yes
   * - 19
     - +1.24 C
     - -1.61 C
     - 1.61 C
     - 2.39 C
     - yes
   * - 20
     - +0.61 C
     - -0.96 C
     - 0.96 C
     - 1.11 C
     - yes

Worst of 19 samples that ran: 1.72 C (sample 14); 0 samples above 2 C. No figure for sample 11.
