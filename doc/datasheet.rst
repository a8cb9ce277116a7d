ramp_adc datasheet
==================

ramp_adc is a 6-bit single-slope ADC of SKY130 1.8 V devices whose ramp is the sawtooth clock loop of a converter controller. The counter counts a fixed clock CLK_CNT of 194 MHz from the V_SAW_L crossing to the crossings of VIN and V_SAW_H, and the code is 64 N_IN / N_W. This datasheet covers the parts that are built. The datasheet of the whole block is listed under ``plan:`` in ``signoff/pending``.

1 Comparators
-------------

Three comparator cells mark the crossings of the ramp. They are listed in the following table.

==================== ================================== ================ ================= =========
Cell                 Input pair                         Use              Current at 1.8 V  Area
==================== ================================== ================ ================= =========
``comparator_p``     PMOS, 24/1 um a side, 7.3 uA tail  WIN_L at V_SAW_L 11.5 uA           3,261 um2
``comparator_n``     NMOS, 16/1 um a side, 4 uA tail    WIN_H, the reset 10.6 uA           3,532 um2
``input_comparator`` NMOS, 8/0.5 um a side, auto-zeroed CMP at VIN       32 uA             8,558 um2
==================== ================================== ================ ================= =========

The currents of ``comparator_p`` and ``comparator_n`` are each cell's supply current with the current that it takes from bias_mirror, averaged over the period of ``benches/current.sp`` at tt and 1.8 V, in a copy of that deck outside CI that gives each comparator its own supply. The same deck unchanged gives the four comparators 55.9 uA (``signoff sim signoff/ramp_adc.toml current --corner tt`` on 2026-12-22, row ``comparator_current``, at most 60 uA). The input comparator's current is the sum of its bias currents as drawn. The areas are signoff's figures, from ``signoff run signoff/ramp_adc.toml --only drc,lvs,pex`` on 2026-12-22 for the two threshold comparators and from the sign-off run of 2026-12-21 for ``input_comparator``. Every output is buffered by two inverters, so the load on an output does not reach the gain stages.

``comparator_p`` and ``comparator_n`` are continuous-time comparators of two stages. The first stage is the input pair with res_high_po loads, one chain from XL to XR whose middle is the common node XM. The second stage is an NMOS pair with a PMOS mirror, which drives the inverters of ``cmp_low_buffer``. The first stage's gain gm R divides the second stage's offset and lets the second pair steer most of its tail at 1 LSB, and the resistors neither saturate nor need a bias, so that the first stage answers a step without a recovery tail. XM carries no difference, so its level sets where XL and XR sit without changing the gain. Their figures by hand (section 4) are listed in the following table.

================ =============================== ========== ========= ============ ============
Cell             XM to                           R a side   Gain gm R First tail   Second tail
================ =============================== ========== ========= ============ ============
``comparator_p`` VSS through an NMOS diode       103 kOhm   6.1       7.3 uA       4.9 uA
``comparator_n`` VDD through 44.5 kOhm, switched 155 kOhm   6.9       4 uA         5 uA
================ =============================== ========== ========= ============ ============

In ``comparator_p`` XL and XR sit the diode's V_GS plus 0.38 V above VSS, 0.94 to 1.11 V over the corners at 1.62 V in a deck outside CI. That keeps the PMOS input pair saturated at ff and 125 C with its gates at V_SAW_L, and because the diode is an NMOS device like the second pair, the second tail keeps its drain voltage at every corner. In ``comparator_n`` XL and XR sit 0.43 to 0.54 V below VDD. At -40 C and 1.62 V the PMOS mirror's diode takes most of VDD, and the drop across the common resistor keeps the second pair's diode side saturated there. The second pairs are 0.25 um long. At 0.15 um the drain-induced shift of V_T between the output and the diode side moved the trip by up to 7 mV at ff, -40 C and 1.62 V.

``cmp_low_buffer``'s first inverter switches near 0.6 V, above the second stage's resting output at every corner, so the second stage's output swings less before the decision. At ff, -40 C and 1.98 V that output rests near the threshold in ``comparator_n``, which then draws 13.6 uA below the threshold in the deck outside CI. Both cells still trip at tt and 1.4 V, where a step of 1 LSB took 19.0 ns (``comparator_p``) and 21.3 ns (``comparator_n``) in that deck, and every sample of the offset bench's runs at 1.4 V tripped (section 2).

``comparator_p`` takes its first tail on TAIL (ITL, six bias_mirror units), and one unit on VBP in its mirror cell (1.33 uA by the tables) adds to it. The whole first-stage current returns through the loads into the NMOS diode at XM, and the second tail mirrors that diode at 2:3. ``comparator_n``'s NMOS diode takes IREF (two bias_mirror units), and the tails mirror it at 2:1 and 5:2. Its VBP gates the PMOS switch at the top of the common resistor, which power-down opens by parking VBP at VDD. The ports of both cells are listed in the following table.

========= ========= ====================================================================
Port      Direction Function
========= ========= ====================================================================
INP, INN  in        OUT is high once INP is above INN
TAIL      in        ``comparator_p`` only, the first stage's tail, 6 uA from bias_mirror
IREF      in        ``comparator_n`` only, 2 uA from bias_mirror into its NMOS bias
VBP       in        gate of bias_mirror, for ``comparator_p``'s own unit and ``comparator_n``'s switch
OUT       out       decision
VDD, VSS  supply
========= ========= ====================================================================

``input_comparator`` samples VIN on a coupling capacitor of one 4 x 4 um MIM unit whose other plate is the floating node X. While PHI1 is high, the first stage's input X is shorted to its output O1, which sets X near VAZ. While PHI2 is high, the input plate CIN holds VIN and O1 is sampled onto REF, a MIM capacitor of 8 units. PHI2 must outlast PHI1 by the first stage's settling, so that REF holds O1 with the charge that the X switch left on X. After PHI2 falls, the hold switch opens, then the VIN switch, and then the ramp switch closes, one inverter delay apart. The second stage then compares O1 with REF, and its own offset counts divided by the gain from VIN to O1. The first stage is an NMOS pair of 8/0.5 um a side with a PMOS mirror (12 uA), the second an NMOS pair of 4/0.5 um a side with a PMOS mirror (6 uA), followed by two inverters.

VAZ is a ladder tap of its own at 24/36 VDD, 1.08 V at 1.62 V. There the PMOS halves of the auto-zero switch (X to O1) and of the hold switch (O1 onto REF) still conduct at ss, -40 C and 1.62 V, where neither half of a transmission gate conducts at 0.556 VDD. Each switch has an NMOS half whose gate falls as the PMOS gate rises, so that their overlap charges mostly cancel. O1 rests near VDD before the trip, so these switches sit off with no gate drive, and at ff and 125 C a PMOS of 0.42 um fingers or of minimum length then leaks from 0.2 to 12 nA. The PMOS halves have 1 um fingers, 0.3 um long, which leak about 4 pA a finger there.

The VIN and ramp switches pass up to 0.556 VDD, so their NMOS gates are clock-boosted. A capacitor of four 4 x 4 um MIM units is charged to VDD while its switch is off. When the switch's enable rises, the capacitor's bottom plate is pulled onto the node that the switch passes, and its top plate onto the switch's gate, which then sits about 0.85 VDD above that node and follows it. No oxide sees more than VDD. The PMOS devices on the top plate sit in an n-well on that plate, and the gate is discharged through an NMOS whose gate stays at VDD. The lifted gates and top plates swing by more than VDD while X and REF float, so their cells sit in the top row of the layout and their nets in the top channels. In the extraction they couple no more than 0.2 fF to X or REF. The first pair, its load and the switches sit in one row, so that O1 keeps a channel of its own, 2.5 fF from X.

The coupling ratio k, the coupling capacitor over all of X's capacitance, is 0.44 by hand (section 4). X sits at VAZ after the auto-zero and moves by k (SAW - VIN), lowest at the start of a ramp with VIN at 0.556 VDD and highest at V_SAW_R with VIN at 0.111 VDD. The range of X in the extracted offset bench (nominal, the three conversions of section 3, outside CI on 2026-12-22) is listed in the following table, against the 0.2 V that it must keep inside both rails.

================== ========= =========== ===========
Corner             X lowest  X highest   VDD - 0.2 V
================== ========= =========== ===========
tt, 1.40 V         0.55 V    1.18 V      1.20 V
tt, 1.62 V         0.64 V    1.38 V      1.42 V
ss, 125 C, 1.62 V  0.64 V    1.39 V      1.42 V
ff, 125 C, 1.62 V  0.65 V    1.39 V      1.42 V
ss, -40 C, 1.62 V  0.64 V    1.37 V      1.42 V
ff, -40 C, 1.98 V  0.76 V    1.68 V      1.78 V
================== ========= =========== ===========

The ports of ``input_comparator`` are listed in the following table.

========= ========= ====================================================================
Port      Direction Function
========= ========= ====================================================================
VIN       in        input, sampled while PHI2 is high
SAW       in        the ramp, compared with the sample once PHI2 is low
VAZ       in        level of X in auto-zero, the ladder's tap at 24/36 VDD
PHI1      in        first stage auto-zero, high for at least 39 ns
PHI2      in        sampling, high from PHI1's rise to at least 81 ns after its fall
IREF      in        4 uA from bias_mirror into its NMOS bias
CMP       out       high once SAW is above the sampled VIN
VDD, VSS  supply
========= ========= ====================================================================

In ``ramp_adc`` PHI1 is meant to be SAW_RE, whose narrowest pulse in the sign-off run of 2026-12-21 was 39.7 ns (ss_hot), and PHI2 to end on a bias-tracked delay after SAW_RE falls, at least 81 ns after it and 50 ns before the earliest V_SAW_L crossing, about 240 ns after the reset at low R and C and -40 C. The benches give PHI1 39 ns and PHI2 120 ns, the shortest hold. This wiring belongs to ``phase_logic``, which is listed under ``plan:`` until it is built.

2 Comparator delay
------------------

The counter counts CLK_CNT, 256 periods over the nominal window of 1.32 us, so one LSB of the ramp lasts 4 periods, 20.6 ns, at every corner. A comparator's delay on the ramp adds to the count that starts or ends on its edge. The delay of WIN_L cancels where N_IN and N_W share it, but a difference of two comparators' delays does not. The difference of CMP and WIN_L shifts every code by its share of 20.6 ns, and the difference of WIN_H and WIN_L changes the gain by its share of the 1.32 us window. The derived row ``delay_1lsb`` therefore holds each comparator's delay at 1 LSB of overdrive to at most 20.6 ns, which keeps any difference under one LSB and its gain change under 1/64 (1.6%), inside the 5% gain error row. The ramp's overdrive grows by one LSB in 20.6 ns, so a comparator that meets the row has fired within about one LSB of the ramp past its threshold.

The bench ``benches/delay.sp`` rests each input 1 LSB below its threshold and steps it to 1, 2, 4, 8, 16, 32 and 64 LSB above for 100 ns, one step every 300 ns after a first period that charges the input comparators' boost capacitors, with the LSB taken as 16/36 VDD / 64 at each corner's VDD. The reset comparator's steps and those of the input comparator at the high end stop at 32 LSB, past which the ramp never goes. Three input comparators sit at 0.111, 0.333 and 0.556 VDD, and each auto-zeroes at the start of every period with PHI1 for 39 ns and PHI2 for 120 ns, as the top cell will drive them. Every output carries 25 fF, a gate of the counter, the phase logic or ``reset_delay`` with its wiring. The delay is the time from the step to the output crossing VDD/2, on a time step of 1 ns at most, which agreed with a 0.5 ns step within 0.1 ns. The rows ``delay_1lsb_ss_cold`` and ``delay_1lsb_ff_hot`` hold the same limit at the crossings ss, -40 C, 1.62 V and ff, 125 C, 1.62 V. Each row takes one run of about 45 s. The figures of the extracted netlists in the following table come from the sign-off run named in section 7, in ns. CMP is the slowest of the three input levels.

=================== ========= ============ ============ ============ ============
Corner              Overdrive WIN_L        WIN_H        Reset        CMP
=================== ========= ============ ============ ============ ============
tt                  1 LSB     24.7 ns      16.9 ns      16.8 ns      12.9 ns
tt                  8 LSB     9.4 ns       8.4 ns       8.2 ns       4.2 ns
ss_hot              1 LSB     29.4 ns      24.1 ns      23.8 ns      17.3 ns
ss_hot              8 LSB     10.9 ns      11.3 ns      11.0 ns      5.3 ns
ff_cold             1 LSB     21.1 ns      12.2 ns      12.4 ns      10.3 ns
ff_cold             8 LSB     8.2 ns       6.2 ns       6.2 ns       3.3 ns
ss, -40 C, 1.62 V   1 LSB     29.8 ns      27.2 ns      26.0 ns      16.2 ns
ff, 125 C, 1.62 V   1 LSB     24.4 ns      21.0 ns      20.8 ns      14.3 ns
=================== ========= ============ ============ ============ ============

The threshold comparators miss the row at 1 LSB in every figure above 20.6 ns. The locked list of open items admits no row for them, so ``signoff run`` fails on ``delay_1lsb`` and on its two crossing rows until the delay is mended. Their first stage's outputs carry about 25 fF of wiring each in the extraction, and its gain gm R sets a time constant R C of 5 to 7 ns, of which the step spends about one before the second pair switches. The second stage's output then swings with its tail current, 2 uA, into 40 to 50 fF. The current row leaves no room for a larger tail, so the delay is the part of this design that is short of its target. At 8 LSB every delay is under 13.2 ns.

The bench ``benches/window.sp`` measures the trip offset of each threshold comparator with the kit's mismatch. The thresholds come from ``threshold_ladder`` and the bias from ``bias_mirror`` with 5 uA. Each input rises from 0 V at the ramp's slope, 0.34 VDD a us, to 20 mV below its nominal threshold, and then at 8 mV/us through it, so that a delay of 30 ns adds 0.24 mV. The trip offset is INP less INN when OUT rises through VDD/2. The rows ``window_low``, ``window_high`` and ``reset_offset`` hold the mean's magnitude plus three sigma of 40 samples to at most 12 mV at tt, ss_hot and ff_cold, all at 1.62 V, and the rows ending in ``_ff_hot`` do the same at ff, 125 C, 1.62 V. The limit comes from the gain error row: the delay row takes one LSB (1.6%) of its 5%, and the two window comparators share the remaining 3.4% of the 0.444 VDD window, about 12.4 mV each at 1.62 V. The reset comparator moves only the period and gets the same 12 mV. A sample whose comparator never trips leaves its figure unmeasured, which fails the row. The figures of the extracted netlists in the following table come from ``signoff sim signoff/ramp_adc.toml window -j 2`` on 2026-12-22. They are in mV.

========== ========== ====== ====== ============
Corner     Comparator Mean   Sigma  Mean+3sigma
========== ========== ====== ====== ============
tt         WIN_L      0.34   1.64   5.25
tt         WIN_H      0.53   2.72   8.68
tt         Reset      0.65   2.68   8.68
ss_hot     WIN_L      0.36   1.72   5.52
ss_hot     WIN_H      0.06   2.96   8.93
ss_hot     Reset      0.21   2.93   8.99
ff_cold    WIN_L      0.27   1.58   5.01
ff_cold    WIN_H      0.93   2.49   8.39
ff_cold    Reset      0.95   2.53   8.55
ff, 125 C  WIN_L      0.10   1.70   5.21
ff, 125 C  WIN_H      -0.03  2.73   8.23
ff, 125 C  Reset      0.13   2.64   8.06
========== ========== ====== ====== ============

The same bench prints each cell's current, its supply current with the current that it takes from bias_mirror, below the threshold and once tripped. The rows ``window_low_current``, ``window_high_current`` and ``reset_current`` hold the first at most 12 uA at tt and 1.8 V. The run above gave 11.26 uA for ``comparator_p`` and 11.46 and 11.47 uA for the two ``comparator_n`` below the threshold, and 11.72, 10.77 and 10.85 uA once tripped. At 1.98 V ``comparator_n`` draws 13.3 uA at ff and -40 C and 18.0 uA at ff and 125 C below the threshold, in a deck outside CI that steps its input as the delay bench does. There its second stage's output rests near the first inverter's threshold, and the long channels of ``cmp_long_buffer`` hold that inverter's share to a few uA. The bench takes 161 runs, 28 minutes with ``-j 2`` (about 55 CPU-minutes). Its samples at tt, ss_hot and ff_cold can share the runs of ``benches/offset.sp``, whose rows sample the same corners at 1.62 V, which leaves 40 runs for the crossing.

3 Input comparator offset
-------------------------

The bench ``benches/offset.sp`` runs ``input_comparator`` with the kit's mismatch: a first auto-zero, the end of a ramp at V_SAW_R, the auto-zero under test with PHI1 for 20 ns and PHI2 for 100 ns, then a ramp fast to 20 mV below VIN and at 50 mV/us through it. The offset is SAW at CMP's rising edge less VIN. VIN is stepped to 0.111, 0.333 and 0.556 VDD with alterparam inside one run, so the three rows share each sample's mismatch. The ramp's rate adds to the mean: a ramp of 10 mV/us lowered three samples at tt by 1.25 to 1.34 mV (runs not in CI).

The figures in the following table come from ``signoff sim signoff/ramp_adc.toml offset --at vdd=1.62`` at each corner on 2026-12-21, at revision 26023b5, 40 seeds each, as the rows sample them. They are in mV, and each row's limit is 10 mV on the mean's magnitude plus three sigma.

======== ====== ====== ====== ===========
Corner   Level  Mean   Sigma  Mean+3sigma
======== ====== ====== ====== ===========
tt       low    2.70   0.91   5.42
tt       mid    2.68   0.89   5.35
tt       high   2.79   0.92   5.55
ss_hot   low    3.38   0.92   6.14
ss_hot   mid    3.21   0.93   5.99
ss_hot   high   3.20   0.93   5.98
ff_cold  low    2.74   1.00   5.74
ff_cold  mid    2.67   0.99   5.64
ff_cold  high   2.94   1.02   6.01
======== ====== ====== ====== ===========

``make mc`` runs the same bench with 500 seeds at each corner outside CI and writes the report "Input comparator offset over many seeds", which names its run. In its runs of 2026-12-21 the worst figure of 500 seeds was 4.99 mV at tt, 5.61 mV at ss_hot and 5.35 mV at ff_cold, with sigmas of 0.72 to 0.81 mV.

4 Hand sizing
-------------

``python -m auctile.sizing`` prints the comparator pairs from the gm/ID tables in ``auctile/tables`` at the currents that the bias gives them, the residual offset of ``input_comparator`` after auto-zero and the offset of the two threshold comparators. The pairs are listed in the following table.

================================== ========== ========= ===== ======= =======
Pair                               W/L a side ID a side gm/ID gm      sigma
================================== ========== ========= ===== ======= =======
``input_comparator``, first stage  8/0.5 um   8 uA      19.0  152 uS  3.05 mV
``input_comparator``, second stage 4/0.5 um   6 uA      17.7  106 uS  5.05 mV
``comparator_p``                   16/1 um    3 uA      15.8  47.5 uS 2.07 mV
``comparator_n``                   8/1 um     1.53 uA   21.6  33.1 uS 1.98 mV
================================== ========== ========= ===== ======= =======

The sigma is the threshold term of the pair alone. For ``input_comparator`` the second stage's sigma with its PMOS mirror is 6.33 mV, the first stage's gain is 36.9 and the coupling ratio is 0.54, which predict 0.32 mV at VIN against the 0.89 to 1.02 mV of the samples above. That miss is listed in the tests.

For the threshold comparators, the input offset sigma adds three parts: the input pair, the loads' mismatch (the kit's 2.06% over the square root of a unit's area, for the chain of a side) times the pair's current over its gm, and the second stage's offset over the first stage's gain gm R. The second stage's offset is its pair's and its mirror's, the latter scaled by the mirror's gm over the pair's. The currents follow from the bias units, and the current of each cell's own unit on VBP (0.5/0.5 um, two fingers) from the tables at the gate voltage of bias_mirror's unit. The parts are listed in the following table, in mV, with the sample sigmas of the window bench's 40 samples (section 2).

================ ========== ===== ============ ======== ================
Cell             First pair Loads Second stage By hand  Samples
================ ========== ===== ============ ======== ================
``comparator_p`` 2.07       0.20  0.62         2.17     1.58 to 1.72
``comparator_n`` 1.98       0.17  1.64         2.57     2.49 to 2.96
================ ========== ===== ============ ======== ================

The hand figure lies within a factor of 1.38 of every sample sigma, which ``tests/test_sizing.py`` checks against the recorded samples in ``tests/cases/sizing/threshold_sigma.csv`` within 1.5. The second stages' offsets at their own inputs are 7.6 mV (``comparator_p``) and 11.2 mV (``comparator_n``), divided by gains gm R of 12.3 and 6.9.

The least current a side of the input comparator's first stage for the delay row, from the capacitance of its output node in the extraction and the stage's gain, is 3.3 uA. That estimate covers the first stage alone.

C_SAW from I T / dV is 3.296 pF for I_SAW = 2 uA, T = 1.78 us and dV = 1.08 V. The loads on ``vsaw`` are 200 fF of saw_cap's wiring in the extraction, 71 fF of ``comparator_p``'s gate and 82 fF of the two ``comparator_n`` gates by the tables, and 31 fF of the coupling capacitor in series with X, which leave 2.91 pF to draw. The 16 drawn units give 3.30 pF, and the ramp's bench will show the period that follows.

6 Leakage of the stored auto-zero
---------------------------------

Between the end of PHI2 and the trip, X and REF float for up to 1.7 us. O1 rests near VDD before the trip, so the switches on X and REF then see most of VDD with no gate drive. The cell before this repair had minimum-length switches there. The offset bench's deck was run at ff and 1.62 V, nominal, on the extracted cell of revision 2231b0d and on the cell of this datasheet (ngspice on the decks that ``signoff sim`` wrote, outside CI, on 2026-12-22). The old cell's VAZ was the V_SAW_H tap. The figures are listed in the following table. REF's drift is its change from 30 ns after PHI2 to the trip in the conversion at the high end, which includes what the coupling from O1 moves it.

======== ====== ======== ======== ======== ==================
Cell     Temp   Low      Middle   High     REF drift at high
======== ====== ======== ======== ======== ==================
2231b0d  125 C  +1.6 mV  -8.0 mV  -14.0 mV +106.7 mV
2231b0d  -40 C  +2.4 mV  +2.1 mV  +2.1 mV  +6.2 mV
repaired 125 C  -0.8 mV  -1.0 mV  -1.2 mV  -5.3 mV
repaired -40 C  +1.2 mV  +1.2 mV  +1.2 mV  -4.8 mV
======== ====== ======== ======== ======== ==================

In the repaired cell REF's move is nearly the same at both temperatures, so its leakage accounts for about 0.5 mV of it, and the offset moves by 0.4 mV from the low end to the high end at 125 C. By hand, 4 fingers of the hold switch at 4 pA each over 1.65 us move REF's 158 fF by 0.17 mV, and REF's error reaches VIN divided by the gain from VIN to O1 (section 4).
