Error after trim with mismatch
==============================

On every mismatch sample at tt the model bench runs the transistor chain beside the error model: the whole analog chain, allpass_core and bias_mirrors extracted and the rest as schematics, in the four chopping states at -40 C, 27 C and 85 C at the corner's supply, its lag read through the reading law after a trim at 27 C and 3.3 V. The transistor chain reads one period a state after phase_acc's 4 blanked periods, a shortcut within about 0.02 deg of a reading's four-state mean (datasheet, reading the lag on the transistors). The model's chain deck draws the same devices as the transistor chain for a seed, but its comparator and noise decks draw others, so a sample of the model is not yet the same part (open item). The table gives each sample's error at both ends on the transistors and in the model, the transistors' largest error after trim (row trim_error_mismatch), the largest lag difference between model and transistors over the three temperatures (row model_agreement_mismatch) and the largest difference of the two errors after trim at the two ends (row trim_agreement_mismatch). CI runs the tt samples; ``make mismatch-corners`` runs slow_cold and fast_hot. A sample whose run stopped has no figures and is listed with its last line. The tt table comes from the clean-clone CI run of commit e0626f1 on 2026-12-27 (model, and extracted core for the transistor chain); slow_cold and fast_hot have not been run on these benches.

.. samples

tt
~~

.. list-table::
   :header-rows: 1

   * - sample
     - transistors at -40 C
     - model at -40 C
     - transistors at 85 C
     - model at 85 C
     - error after trim
     - lag difference
     - trim difference
   * - 1
     - -0.12 C
     - -0.09 C
     - +0.21 C
     - +0.11 C
     - 0.21 C
     - 0.182 deg
     - 0.10 C
   * - 2
     - -0.01 C
     - -0.01 C
     - +0.25 C
     - +0.09 C
     - 0.25 C
     - 0.139 deg
     - 0.16 C
   * - 3
     - -0.07 C
     - -0.03 C
     - +0.13 C
     - -0.03 C
     - 0.13 C
     - 0.163 deg
     - 0.16 C
   * - 4
     - +0.12 C
     - +0.24 C
     - -0.16 C
     - -0.33 C
     - 0.16 C
     - 0.153 deg
     - 0.18 C
   * - 5
     - +0.11 C
     - +0.05 C
     - +0.06 C
     - -0.19 C
     - 0.11 C
     - 0.061 deg
     - 0.25 C
   * - 6
     - +0.02 C
     - +0.05 C
     - +0.04 C
     - -0.07 C
     - 0.04 C
     - 0.217 deg
     - 0.11 C
   * - 7
     - +0.00 C
     - +0.02 C
     - +0.02 C
     - -0.09 C
     - 0.02 C
     - 0.212 deg
     - 0.11 C
   * - 8
     - +0.35 C
     - +0.43 C
     - -0.46 C
     - -0.56 C
     - 0.46 C
     - 0.209 deg
     - 0.10 C
   * - 9
     - -0.01 C
     - +0.05 C
     - +0.13 C
     - -0.07 C
     - 0.13 C
     - 0.166 deg
     - 0.20 C
   * - 10
     - -0.23 C
     - -0.20 C
     - +0.25 C
     - +0.14 C
     - 0.25 C
     - 0.194 deg
     - 0.11 C
   * - 11
     - +0.16 C
     - +0.24 C
     - -0.21 C
     - -0.35 C
     - 0.21 C
     - 0.204 deg
     - 0.14 C
   * - 12
     - -0.19 C
     - -0.15 C
     - +0.21 C
     - +0.10 C
     - 0.21 C
     - 0.161 deg
     - 0.11 C
   * - 13
     - -0.00 C
     - -0.01 C
     - +0.21 C
     - +0.04 C
     - 0.21 C
     - 0.130 deg
     - 0.17 C
   * - 14
     - +0.28 C
     - +0.32 C
     - -0.47 C
     - -0.55 C
     - 0.47 C
     - 0.197 deg
     - 0.08 C
   * - 15
     - +0.06 C
     - +0.12 C
     - -0.20 C
     - -0.21 C
     - 0.20 C
     - 0.180 deg
     - 0.06 C
   * - 16
     - +0.22 C
     - +0.25 C
     - -0.23 C
     - -0.34 C
     - 0.23 C
     - 0.201 deg
     - 0.11 C
   * - 17
     - -0.06 C
     - +0.00 C
     - +0.13 C
     - -0.09 C
     - 0.13 C
     - 0.192 deg
     - 0.22 C
   * - 18
     - +0.09 C
     - +0.12 C
     - -0.07 C
     - -0.15 C
     - 0.09 C
     - 0.167 deg
     - 0.09 C
   * - 19
     - +0.34 C
     - +0.32 C
     - -0.36 C
     - -0.42 C
     - 0.36 C
     - 0.131 deg
     - 0.06 C
   * - 20
     - -0.11 C
     - -0.04 C
     - +0.22 C
     - +0.04 C
     - 0.22 C
     - 0.174 deg
     - 0.17 C

Worst of 20 samples that ran: 0.47 C after trim on the transistors (sample 14), 0 above 2 C; lag difference 0.217 deg (sample 6, above 0.2 deg); trim difference 0.25 C (sample 5, within 0.25 C). At -40 C the two errors correlate at +0.97 and differ by 0.05 C rms. At 85 C the two errors correlate at +0.97 and differ by 0.14 C rms.
