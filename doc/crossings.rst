saw_loop crossings
==================

``saw_loop`` is the sawtooth clock loop of ``ramp_adc``. I_SAW, two of five units of the bias current V_B / R_B, charges C_SAW from the reset level to V_SAW_R, where the reset comparator fires and ``reset_delay`` discharges C_SAW. V_B, V_SAW_R and R_B all come from ``threshold_ladder``, which hangs from VREF, so VREF cancels and the period follows the product of the res_high_po sheet resistance and the MIM capacitance. The window comparators and the input comparator read the ramp against the ladder's taps, so the input range follows VREF alone. The signed-off corners tt, ss_hot and ff_cold keep the PDK's typical passives. This study runs the testbenches of the loop, of the input range and of the comparators' delay once, on the extracted netlists as sign-off does, at the crossings of the binding range (TT, SS and FF, 1.62 to 1.98 V, -40 to 125 C) that those corners leave out.

1 Crossings
-----------

The crossings are the corners of ``signoff/crossings.toml``. A crossing's name gives the transistor corner and the temperature (hot for 125 C, cold for -40 C), then ``rc_high`` or ``rc_low`` where the PDK's resistor and capacitor corners are both high or both low, and ends in ``1v98`` where VDD is 1.98 V instead of 1.62 V. The crossings and the testbenches run at each are listed in the following table.

=========================== ================================== ========================================================
Testbenches                 Crossings                          Conditions
=========================== ================================== ========================================================
ramp, stability, startup    ss_cold, ff_hot                    ss at -40 C and ff at 125 C, 1.62 V, typical R and C
input_range                 ss_cold, ff_hot                    the same two
ramp, input_range, delay    ss_hot_rc_high and seven more      ss and ff at -40 and 125 C, high and low R and C, 1.62 V
ramp, input_range           ss_hot_rc_high_1v98 and seven more the same eight at 1.98 V
loop_current, input_range   ff_hot_1v98                        ff, 125 C, 1.98 V, typical R and C
=========================== ================================== ========================================================

2 Run
-----

``make crossings`` runs ``signoff sim signoff/crossings.toml ramp stability startup loop_current input_range delay -j 3 --out build/crossings`` and writes the tables of section 3 to ``build/crossings/table.rst``. The configuration does not include the locked limits. It repeats the rows period, dnl, inl, bias_phase_margin, startup, loop_powerdown, the input_range rows and delay_1lsb of the sign-off with their limits, each at its own crossings, and the parasitics of ``signoff/ramp_adc.toml`` (``saw_loop``, ``bias``, ``saw_source``, ``bias_mirror``, the three comparators with "c", the other cells with "rc"). signoff asks every configuration for a typical corner, so tt is listed too, but no row runs there.

The run of section 3 was made by ``make crossings CROSSINGS_CORES=6`` at revision 23580d0 on 2026-12-23. It took 265 s of wall time with at most six simulations at once, the rebuild of the views included.

3 Results
---------

Every figure of the run is listed with pass or miss against its row's limit. A range gives the least and the greatest value that the run printed (the post scripts print DNL and INL as their most negative and most positive values, and the startup testbench eight cases of VDD rise and initial charge).

The rows period (1.6 to 2.4 us), dnl (-0.5 to 0.5 LSB) and inl (-1 to 1 LSB) are listed in the following table.

==================== ======= ===== ====== ======= =========== ================== ==================
Crossing             Process Temp  VDD    R and C period (us) dnl (LSB)          inl (LSB)
==================== ======= ===== ====== ======= =========== ================== ==================
ss_cold              ss      -40 C 1.62 V typical 1.71 pass   -0.17 to 0.12 pass -0.12 to 0.19 pass
ff_hot               ff      125 C 1.62 V typical 1.90 pass   -0.01 to 0.25 pass -0.06 to 0.19 pass
ss_hot_rc_high       ss      125 C 1.62 V high    2.28 pass   -0.19 to 0.04 pass -0.12 to 0.15 pass
ss_hot_rc_low        ss      125 C 1.62 V low     1.38 miss   -0.32 to 0.06 pass -0.23 to 0.28 pass
ss_cold_rc_high      ss      -40 C 1.62 V high    2.16 pass   -0.14 to 0.11 pass -0.10 to 0.14 pass
ss_cold_rc_low       ss      -40 C 1.62 V low     1.30 miss   -0.28 to 0.11 pass -0.19 to 0.24 pass
ff_hot_rc_high       ff      125 C 1.62 V high    2.42 miss   -0.05 to 0.18 pass -0.15 to 0.20 pass
ff_hot_rc_low        ff      125 C 1.62 V low     1.45 miss   -0.03 to 0.33 pass -0.21 to 0.31 pass
ff_cold_rc_high      ff      -40 C 1.62 V high    2.29 pass   -0.19 to 0.03 pass -0.14 to 0.17 pass
ff_cold_rc_low       ff      -40 C 1.62 V low     1.38 miss   -0.32 to 0.05 pass -0.23 to 0.28 pass
ss_hot_rc_high_1v98  ss      125 C 1.98 V high    2.27 pass   -0.18 to 0.05 pass -0.12 to 0.15 pass
ss_hot_rc_low_1v98   ss      125 C 1.98 V low     1.37 miss   -0.32 to 0.06 pass -0.23 to 0.30 pass
ss_cold_rc_high_1v98 ss      -40 C 1.98 V high    2.15 pass   -0.14 to 0.11 pass -0.10 to 0.14 pass
ss_cold_rc_low_1v98  ss      -40 C 1.98 V low     1.29 miss   -0.27 to 0.12 pass -0.20 to 0.24 pass
ff_hot_rc_high_1v98  ff      125 C 1.98 V high    2.40 pass   -0.03 to 0.19 pass -0.16 to 0.19 pass
ff_hot_rc_low_1v98   ff      125 C 1.98 V low     1.44 miss   -0.03 to 0.33 pass -0.18 to 0.30 pass
ff_cold_rc_high_1v98 ff      -40 C 1.98 V high    2.28 pass   -0.19 to 0.05 pass -0.13 to 0.16 pass
ff_cold_rc_low_1v98  ff      -40 C 1.98 V low     1.36 miss   -0.32 to 0.04 pass -0.23 to 0.27 pass
==================== ======= ===== ====== ======= =========== ================== ==================

The rows bias_phase_margin (at least 45 deg) and startup (at most 10 us) are listed in the following table.

======== ======= ===== ====== ======= ======================= =================
Crossing Process Temp  VDD    R and C bias_phase_margin (deg) startup (us)
======== ======= ===== ====== ======= ======================= =================
ss_cold  ss      -40 C 1.62 V typical 66.19 pass              2.74 to 3.23 pass
ff_hot   ff      125 C 1.62 V typical 68.65 pass              3.24 to 3.36 pass
======== ======= ===== ====== ======= ======================= =================

The row loop_powerdown (at most 100 nA) is listed in the following table.

=========== ======= ===== ====== ======= ===================
Crossing    Process Temp  VDD    R and C loop_powerdown (nA)
=========== ======= ===== ====== ======= ===================
ff_hot_1v98 ff      125 C 1.98 V typical 47.00 pass
=========== ======= ===== ====== ======= ===================

The rows input_range_bottom (at most 0.2125 V) and input_range_top (at least 0.9875 V) are listed in the following table.

=============== ======= ===== ====== ======= ====================== ===================
Crossing        Process Temp  VDD    R and C input_range_bottom (V) input_range_top (V)
=============== ======= ===== ====== ======= ====================== ===================
ss_cold         ss      -40 C 1.62 V typical 0.2020 pass            1.0006 pass
ff_hot          ff      125 C 1.62 V typical 0.2038 pass            1.0021 pass
ss_hot_rc_high  ss      125 C 1.62 V high    0.2030 pass            1.0012 pass
ss_hot_rc_low   ss      125 C 1.62 V low     0.2029 pass            1.0006 pass
ss_cold_rc_high ss      -40 C 1.62 V high    0.2024 pass            1.0006 pass
ss_cold_rc_low  ss      -40 C 1.62 V low     0.2013 pass            1.0005 pass
ff_hot_rc_high  ff      125 C 1.62 V high    0.2038 pass            1.0023 pass
ff_hot_rc_low   ff      125 C 1.62 V low     0.2039 pass            1.0022 pass
ff_cold_rc_high ff      -40 C 1.62 V high    0.2022 pass            1.0020 pass
ff_cold_rc_low  ff      -40 C 1.62 V low     0.2018 pass            1.0011 pass
=============== ======= ===== ====== ======= ====================== ===================

The rows input_range_bottom_1v98 (at most 0.2125 V) and input_range_top_1v98 (at least 0.9875 V) are listed in the following table.

==================== ======= ===== ====== ======= =========================== ========================
Crossing             Process Temp  VDD    R and C input_range_bottom_1v98 (V) input_range_top_1v98 (V)
==================== ======= ===== ====== ======= =========================== ========================
ff_hot_1v98          ff      125 C 1.98 V typical 0.2031 pass                 0.9928 pass
ss_hot_rc_high_1v98  ss      125 C 1.98 V high    0.2018 pass                 0.9951 pass
ss_hot_rc_low_1v98   ss      125 C 1.98 V low     0.2016 pass                 0.9944 pass
ss_cold_rc_high_1v98 ss      -40 C 1.98 V high    0.2007 pass                 0.9974 pass
ss_cold_rc_low_1v98  ss      -40 C 1.98 V low     0.1999 pass                 0.9957 pass
ff_hot_rc_high_1v98  ff      125 C 1.98 V high    0.2031 pass                 0.9925 pass
ff_hot_rc_low_1v98   ff      125 C 1.98 V low     0.2033 pass                 0.9932 pass
ff_cold_rc_high_1v98 ff      -40 C 1.98 V high    0.2012 pass                 0.9980 pass
ff_cold_rc_low_1v98  ff      -40 C 1.98 V low     0.2008 pass                 0.9972 pass
==================== ======= ===== ====== ======= =========================== ========================

The row delay_1lsb (at most 20.6 ns) is listed in the following table.

=============== ======= ===== ====== ======= ===================
Crossing        Process Temp  VDD    R and C delay_1lsb (ns)
=============== ======= ===== ====== ======= ===================
ss_hot_rc_high  ss      125 C 1.62 V high    16.16 to 18.82 pass
ss_hot_rc_low   ss      125 C 1.62 V low     15.21 to 18.82 pass
ss_cold_rc_high ss      -40 C 1.62 V high    15.44 to 18.24 pass
ss_cold_rc_low  ss      -40 C 1.62 V low     16.02 to 17.36 pass
ff_hot_rc_high  ff      125 C 1.62 V high    13.55 to 17.54 pass
ff_hot_rc_low   ff      125 C 1.62 V low     12.86 to 16.69 pass
ff_cold_rc_high ff      -40 C 1.62 V high    12.95 to 16.76 pass
ff_cold_rc_low  ff      -40 C 1.62 V low     13.37 to 15.24 pass
=============== ======= ===== ====== ======= ===================

4 Period at the passive extremes
--------------------------------

Every figure except the period holds at every crossing. The period misses at 9 of the 16 passive crossings, all eight at low R and C (1.29 to 1.45 us) and ff, 125 C, 1.62 V at high R and C (2.42 us). At each transistor corner, temperature and VDD, the period at high R and C is 1.66 to 1.67 times that at low R and C. The row allows 2.4 / 1.6 = 1.5, so no single choice of C_SAW or R_B can hold the untrimmed loop inside the row at both extremes. The estimate by hand was about 2.5 us at high R and C and 125 C, and 1.37 us at low R and C and -40 C. The run gave 2.28 us (ss) and 2.42 us (ff) for the first, and 1.30 us (ss) and 1.38 us (ff) for the second.

The remedy is a bias whose R_B is a switched MIM unit clocked from CLK_CNT. R_B is then 1 / (f C_unit), so I_SAW follows V_B f C_unit and the period C_SAW dV / I_SAW depends on CLK_CNT and on the ratio of two MIM capacitances. The resistor corner drops out and the capacitor corner cancels, which ties the period to the clock.

Each miss is listed under ``crossings:`` in ``signoff/pending`` with its figure and crossing, and ``tests/test_crossings.py`` checks that every such row names a crossing of this document.

5 Input range and delay
-----------------------

The input range holds at every crossing. Its bottom lies between 0.1999 and 0.2039 V and its top between 0.9925 and 1.0023 V, against 0.2125 V and 0.9875 V. The least top is 0.9925 V at ff, 125 C, 1.98 V with high R and C, and the 1.62 V crossings keep their tops at 1.0005 V or more. The comparators' delay at 1 LSB stays at 18.8 ns or less at the passive crossings, against 20.6 ns.
