ramp_adc datasheet
==================

ramp_adc is a 6-bit single-slope ADC of SKY130 1.8 V devices whose ramp is the sawtooth clock loop of a converter controller. The counter counts a fixed clock CLK_CNT of 194 MHz from the V_SAW_L crossing to the crossings of VIN and V_SAW_H, and the code is 64 N_IN / N_W. This datasheet covers the parts that are built. The datasheet of the whole block is listed under ``plan:`` in ``signoff/pending``.

1 Comparators
-------------

Three comparator cells mark the crossings of the ramp. They are listed in the following table.

==================== ================================== ================ ================= =========
Cell                 Input pair                         Use              Current at 1.8 V  Area
==================== ================================== ================ ================= =========
``comparator_p``     PMOS, 24/1 um a side, 7.3 uA tail  WIN_L at V_SAW_L 11.5 uA           2,805 um2
``comparator_n``     NMOS, 16/1 um a side, 4 uA tail    WIN_H, the reset 10.5 uA           2,994 um2
``input_comparator`` NMOS, 8/0.5 um a side, auto-zeroed CMP at VIN       23.2 uA           11,062 um2
==================== ================================== ================ ================= =========

Each current is the cell's supply current with the current that it takes from bias_mirror, averaged over one period of ``benches/current.sp`` at tt and 1.8 V (section 5). The areas are signoff's figures. Both come from the sign-off run of section 7. Every output is buffered by two inverters, so the load on an output does not reach the gain stages.

``comparator_p`` and ``comparator_n`` are continuous-time comparators of two stages. The first stage is the input pair with res_high_po loads, one chain from XL to XR whose middle is the common node XM. The second stage is an NMOS pair with a PMOS mirror, which drives the inverters of ``cmp_low_buffer``. The first stage's gain gm R divides the second stage's offset and lets the second pair steer most of its tail at 1 LSB, and the resistors neither saturate nor need a bias, so that the first stage answers a step without a recovery tail. XM carries no difference, so its level sets where XL and XR sit without changing the gain. Their figures by hand (section 4) are listed in the following table.

================ =============================== ========== ========= ============ ============
Cell             XM to                           R a side   Gain gm R First tail   Second tail
================ =============================== ========== ========= ============ ============
``comparator_p`` VSS through an NMOS diode       103 kOhm   6.1       7.3 uA       4.9 uA
``comparator_n`` VDD through 70.8 kOhm, switched 155 kOhm   6.9       4 uA         5 uA
================ =============================== ========== ========= ============ ============

In ``comparator_p`` XL and XR sit the diode's V_GS plus 0.38 V above VSS, 0.94 to 1.11 V over the corners at 1.62 V in a deck outside CI. That keeps the PMOS input pair saturated at ff and 125 C with its gates at V_SAW_L, and because the diode is an NMOS device like the second pair, the second tail keeps its drain voltage at every corner. In ``comparator_n`` XL and XR sit 0.54 to 0.63 V below VDD. At -40 C and 1.62 V the PMOS mirror's diode takes most of VDD, and the drop across the common resistor keeps the second pair's diode side saturated there. At 1.98 V the same drop keeps the second pair's tail under O2, which the buffer trips near 0.74 V. With 9 units of common resistor the pair's output side left saturation there, and the trip moved by -12.0 mV at ss, 125 C and 1.98 V with the inputs at 1.0 V. With the 13 units of 4.5 um drawn (70.8 kOhm) it moves by -2.9 mV, and by less than 1 mV at 1.62 V (DC sweeps of the schematic at tt, ss and ff, outside CI, on 2026-12-23). The second pairs are 0.25 um long. At 0.15 um the drain-induced shift of V_T between the output and the diode side moved the trip by up to 7 mV at ff, -40 C and 1.62 V.

``cmp_low_buffer``'s first inverter switches near 0.6 V, above the second stage's resting output at every corner, so the second stage's output swings less before the decision. At ff, -40 C and 1.98 V that output rests near the threshold in ``comparator_n``, which then draws 13.6 uA below the threshold in the deck outside CI. Both cells still trip at tt and 1.4 V, where a step of 1 LSB took 19.0 ns (``comparator_p``) and 21.3 ns (``comparator_n``) in that deck, and every sample of the offset bench's runs at 1.4 V tripped (section 3).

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

VAZ is a ladder tap of its own at 1.05 V, one unit above V_SAW_H. There the PMOS halves of the auto-zero switch (X to O1) and of the hold switch (O1 onto REF) still conduct at ss, -40 C and 1.62 V, where neither half of a transmission gate conducts at 1.0 V. Each switch has an NMOS half whose gate falls as the PMOS gate rises, so that their overlap charges mostly cancel. O1 rests near VDD before the trip, so these switches sit off with no gate drive, and at ff and 125 C a PMOS of 0.42 um fingers or of minimum length then leaks from 0.2 to 12 nA. The PMOS halves have 1 um fingers, 0.3 um long, which leak about 4 pA a finger there.

The VIN and ramp switches pass up to 1.0 V, so their NMOS gates are clock-boosted. A capacitor of four 4 x 4 um MIM units is charged to VDD while its switch is off. When the switch's enable rises, the capacitor's bottom plate is pulled onto the node that the switch passes, and its top plate onto the switch's gate, which then sits about 0.85 VDD above that node and follows it. No oxide sees more than VDD. The PMOS devices on the top plate sit in an n-well on that plate, and the gate is discharged through an NMOS whose gate stays at VDD. The lifted gates and top plates swing by more than VDD while X and REF float, so their cells sit in the top row of the layout and their nets in the top channels. In the extraction they couple no more than 0.2 fF to X or REF. The first pair, its load and the switches sit in one row, so that O1 keeps a channel of its own, 2.5 fF from X.

The coupling ratio k, the coupling capacitor over all of X's capacitance, is 0.44 by hand (section 4). X sits at VAZ after the auto-zero and moves by k (SAW - VIN), lowest at the start of a ramp with VIN at 1.0 V and highest at V_SAW_R with VIN at 0.2 V. The range of X was measured in nominal runs of the extracted offset bench outside CI at revision 0da3a0c on 2026-12-23, on the deck that ``signoff sim`` wrote for each condition with ``--samples 0``, as the least and greatest v(xin.x) after the second fall of PHI2. It is listed in the following table, against the 0.2 V that X must keep inside both rails.

================== ========= =========== ===========
Corner             X lowest  X highest   VDD - 0.2 V
================== ========= =========== ===========
tt, 1.40 V         0.56 V    1.37 V      1.20 V
tt, 1.62 V         0.57 V    1.37 V      1.42 V
ss, 125 C, 1.62 V  0.59 V    1.38 V      1.42 V
ff, 125 C, 1.62 V  0.58 V    1.38 V      1.42 V
ss, -40 C, 1.62 V  0.57 V    1.36 V      1.42 V
ff, -40 C, 1.98 V  0.56 V    1.36 V      1.78 V
================== ========= =========== ===========

At tt and 1.4 V the top of X (1.37 V) lies above VDD - 0.2 V (1.20 V), because VAZ stays at 1.05 V while VDD falls. The stretch rows of the input comparator's offset at 1.4 V still held in the sign-off run of section 7, at 4.91 to 5.03 mV against 10 mV (section 3).

The ports of ``input_comparator`` are listed in the following table.

========= ========= ========================================================================================================
Port      Direction Function
========= ========= ========================================================================================================
VIN       in        input, sampled on the coupling capacitor every period, so its source must settle that charge within PHI2
SAW       in        the ramp, compared with the sample once PHI2 is low
VAZ       in        level of X in auto-zero, the ladder's tap at 1.05 V
PHI1      in        first stage auto-zero, high for at least 39 ns
PHI2      in        sampling, high from PHI1's rise to at least 81 ns after its fall
IREF      in        4 uA from bias_mirror into its NMOS bias
CMP       out       high once SAW is above the sampled VIN
VDD, VSS  supply
========= ========= ========================================================================================================

In ``ramp_adc`` PHI1 is meant to be SAW_RE, whose narrowest pulse in the sign-off run of section 7 was 39.8 ns (ss_hot), and PHI2 to end on a bias-tracked delay after SAW_RE falls, at least 81 ns after it and 50 ns before the earliest V_SAW_L crossing, about 240 ns after the reset at low R and C and -40 C. The benches give PHI1 39 ns and PHI2 120 ns, the shortest hold. This wiring belongs to ``phase_logic``, which is listed under ``plan:`` until it is built.

2 Comparator delay
------------------

The counter counts CLK_CNT, 256 periods over the nominal window of 1.32 us, so one LSB of the ramp lasts 4 periods, 20.6 ns, at every corner. A comparator's delay on the ramp adds to the count that starts or ends on its edge. The delay of WIN_L cancels where N_IN and N_W share it, but a difference of two comparators' delays does not. The difference of CMP and WIN_L shifts every code by its share of 20.6 ns, and the difference of WIN_H and WIN_L changes the gain by its share of the 1.32 us window. The derived row ``delay_1lsb`` therefore holds each comparator's delay at 1 LSB of overdrive to at most 20.6 ns, which keeps any difference under one LSB and its gain change under 1/64 (1.6%), inside the 5% gain error row. The ramp's overdrive grows by one LSB in 20.6 ns, so a comparator that meets the row has fired within about one LSB of the ramp past its threshold.

The bench ``benches/delay.sp`` rests each input 1 LSB below its threshold and steps it to 1, 2, 4, 8, 16, 32 and 64 LSB above for 100 ns, one step every 300 ns after a first period that charges the input comparators' boost capacitors, with the LSB taken as 0.8 V / 64, 12.5 mV, at every VDD. The input comparator at the high end stops at 8 LSB, which is V_SAW_R, where the ramp stops, and WIN_H and the reset comparator stop at 32 LSB, because 64 LSB would take them past the lowest VDD. Three input comparators sit at 0.2, 0.6 and 1.0 V, and each auto-zeroes at the start of every period with PHI1 for 39 ns and PHI2 for 120 ns, as the top cell will drive them. Every output carries 25 fF, a gate of the counter, the phase logic or ``reset_delay`` with its wiring. The delay is the time from the step to the output crossing VDD/2, on a time step of 1 ns at most, which agreed with a 0.5 ns step within 0.1 ns. The rows ``delay_1lsb_ss_cold`` and ``delay_1lsb_ff_hot`` hold the same limit at the crossings ss, -40 C, 1.62 V and ff, 125 C, 1.62 V. Each row takes one run of 36 to 47 s. The figures of the extracted netlists in the following table come from the sign-off run of section 7, in ns. CMP is the slowest of the three input levels.

=================== ========= ============ ============ ============ ============
Corner              Overdrive WIN_L        WIN_H        Reset        CMP
=================== ========= ============ ============ ============ ============
tt                  1 LSB     15.8 ns      13.5 ns      13.5 ns      14.4 ns
tt                  8 LSB     7.7 ns       5.4 ns       5.4 ns       6.1 ns
ss_hot              1 LSB     18.1 ns      17.1 ns      17.1 ns      16.0 ns
ss_hot              8 LSB     8.4 ns       6.7 ns       6.7 ns       6.6 ns
ff_cold             1 LSB     13.6 ns      10.6 ns      10.7 ns      12.9 ns
ff_cold             8 LSB     6.8 ns       4.4 ns       4.4 ns       5.6 ns
ss, -40 C, 1.62 V   1 LSB     16.9 ns      17.1 ns      17.1 ns      15.8 ns
ff, 125 C, 1.62 V   1 LSB     16.1 ns      15.7 ns      15.8 ns      13.3 ns
=================== ========= ============ ============ ============ ============

The input comparator's delay at 1 LSB changes by at most 0.11 ns across its three input levels (ss_hot), under 0.01 LSB, so its delay adds no INL. WIN_L, the slowest, takes 18.1 ns at ss_hot against 17.2 ns in the cell before the composite repair. At ss, -40 C and 1.62 V WIN_H and the reset comparator are the slowest, at 17.1 ns. The threshold comparators' first stages have gains gm R of 6.1 and 6.9 (section 4), which let their second pairs steer most of the tail at 1 LSB.

The crossings of the transistor corners with the kit's resistor and capacitor corners run in the crossings study outside CI (saw_loop crossings, section 3, made by ``make crossings`` at revision 23580d0 on 2026-12-23). The slowest comparator's delay at 1 LSB at each crossing, all at 1.62 V, is listed in the following table. None reached the row's 20.6 ns, so no row was added for them.

=========== ======= ================ ==================
Transistors Temp    Passives         Slowest at 1 LSB
=========== ======= ================ ==================
ss          -40 C   high R, high C   18.2 ns (WIN_H)
ss          -40 C   low R, low C     17.4 ns (WIN_L)
ss          125 C   high R, high C   18.8 ns (reset)
ss          125 C   low R, low C     18.8 ns (WIN_L)
ff          -40 C   high R, high C   16.8 ns (WIN_H)
ff          -40 C   low R, low C     15.2 ns (WIN_L)
ff          125 C   high R, high C   17.5 ns (reset)
ff          125 C   low R, low C     16.7 ns (WIN_L)
=========== ======= ================ ==================

3 Comparator offset
-------------------

The bench ``benches/offset.sp`` runs the four comparators with the kit's mismatch, as the top cell will drive them. The thresholds and VAZ come from ``threshold_ladder`` through its own impedance, and the comparators' bias currents from ideal sources of bias_mirror's values (a test holds the two equal), which saves the mirror's devices in the bench's 200 runs. A first auto-zero from the operating point and the end of a ramp at V_SAW_R charge the boost capacitors. Three conversions follow, at 0.2, 0.6 and 1.0 V, so that the three offset rows share each sample's mismatch. Each reset holds PHI1 for 39 ns and PHI2 for 120 ns. Each ramp rises from the reset at the loop's slope, 1.1 V in 1.81 us, to 15 mV below the level and then creeps through it at 40 mV/us to 15 mV above, so that each trip comes at the time that the real ramp reaches its level, and a delay of 10 ns adds under 0.4 mV. VIN moves to the next level while the ramp switch holds the coupling capacitor. The input comparator's offset is SAW at CMP's first rise after PHI2 less VIN. In the same conversions the ramp creeps through V_SAW_L (at the low end), V_SAW_R (after the middle) and V_SAW_H (at the high end), and each threshold comparator's offset is SAW at its output's rise less its tap. A comparator that does not trip voids the sample's run, which fails its rows. One run takes about 8 s of a core. VIN comes from an ideal source, so the drop of the input's average current across a source's resistance adds to these offsets.

The input comparator's rows hold the mean's magnitude plus three sigma of 40 samples to the specification's 10 mV at tt, ss_hot and ff_cold, all at 1.62 V. The rows ``offset_low_ff_hot``, ``offset_mid_ff_hot`` and ``offset_high_ff_hot`` do the same at ff, 125 C, 1.62 V, where the leakage of the stored auto-zero was worst (section 6). The figures of the extracted netlists in the following table come from the sample logs of the sign-off run of section 7. They are in mV. The stretch rows at tt and 1.4 V are listed with them.

============== ====== ====== ====== ============
Corner         Level  Mean   Sigma  Mean+3sigma
============== ====== ====== ====== ============
tt             low    0.55   1.24   4.28
tt             mid    0.51   1.20   4.13
tt             high   0.57   1.27   4.37
ss_hot         low    -0.46  1.22   4.11
ss_hot         mid    -0.53  1.19   4.11
ss_hot         high   -0.54  1.25   4.28
ff_cold        low    1.20   1.30   5.08
ff_cold        mid    1.06   1.30   4.95
ff_cold        high   1.06   1.33   5.04
ff, 125 C      low    -1.30  1.37   5.41
ff, 125 C      mid    -1.42  1.38   5.55
ff, 125 C      high   -1.55  1.36   5.62
tt, 1.4 V      low    1.25   1.24   4.97
tt, 1.4 V      mid    1.24   1.22   4.91
tt, 1.4 V      high   1.30   1.24   5.03
============== ====== ====== ====== ============

Every sample tripped at every level, at 1.4 V too. ``make mc`` runs the same bench with 500 seeds at each corner outside CI and writes the report "Input comparator offset over many seeds", which names its run. In its runs at revision 823e6d2 the worst figure of 500 seeds was 4.58 mV at tt, 4.03 mV at ss_hot and 5.38 mV at ff_cold. The input comparator has been re-routed since, in the composite repair, and those runs were not repeated.

A systematic offset shows without mismatch, so the row ``offset_mid_nominal`` holds the nominal offset in the middle at tt and 1.62 V to 5.7 mV, which one run decides. That is the 10 mV of the offset row less three sigma of tt's 40 samples in the middle in the sign-off run at revision 62fb125 (1.42 mV). The sign-off run of section 7 gave 0.61 mV. The planted fault ``half_width_input`` is judged on this row.

The limit of the threshold comparators' rows comes from the gain error row. The delay row takes one LSB (1.6%) of its 5%, and the two window comparators share the remaining 3.4% of the 0.8 V window, about 13.6 mV each. The rows were set to 12 mV when the window followed VDD and was 0.72 V wide at 1.62 V, and a derived row is never loosened. The reset comparator moves only the period, 12 mV of 1.1 V being 1.1%, and gets the same 12 mV. The rows ``window_low_offset``, ``window_high_offset`` and ``reset_offset`` hold the mean's magnitude plus three sigma of 40 samples to at most 12 mV at tt, ss_hot and ff_cold, all at 1.62 V, and the rows ending in ``_ff_hot`` do the same at ff, 125 C, 1.62 V. The figures of the same run are listed in the following table, in mV.

============== ========== ====== ====== ============
Corner         Comparator Mean   Sigma  Mean+3sigma
============== ========== ====== ====== ============
tt             WIN_L      1.95   1.75   7.20
tt             WIN_H      1.45   1.50   5.95
tt             Reset      1.63   2.21   8.26
ss_hot         WIN_L      1.63   1.87   7.22
ss_hot         WIN_H      0.83   1.65   5.78
ss_hot         Reset      1.07   2.34   8.10
ff_cold        WIN_L      2.04   1.68   7.09
ff_cold        WIN_H      1.78   1.38   5.93
ff_cold        Reset      1.92   2.13   8.32
ff, 125 C      WIN_L      1.13   1.84   6.65
ff, 125 C      WIN_H      0.44   1.56   5.12
ff, 125 C      Reset      0.70   2.31   7.64
tt, 1.4 V      WIN_L      4.19   1.75   9.45
tt, 1.4 V      WIN_H      2.48   1.45   6.83
tt, 1.4 V      Reset      2.63   2.19   9.19
============== ========== ====== ====== ============

A delay of 15 ns at the creep's 40 mV/us adds 0.6 mV to each mean. At 1.4 V, outside the specified range and under no row, WIN_L's figure is 9.45 mV.

The nominal offsets at the crossings of section 2 (one run each, the same decks outside CI, not repeated since) lay between -2.2 and +1.4 mV for the input comparator and between -0.5 and +2.7 mV for the threshold comparators.

4 Hand sizing
-------------

``python -m auctile.sizing`` prints the comparator pairs from the gm/ID tables in ``auctile/tables`` at the currents that the bias gives them, the residual offset of ``input_comparator`` after auto-zero and the offset of the two threshold comparators. The pairs are listed in the following table.

================================== ========== ========= ===== ======= =======
Pair                               W/L a side ID a side gm/ID gm      sigma
================================== ========== ========= ===== ======= =======
``input_comparator``, first stage  8/0.5 um   6 uA      19.8  119 uS  3.05 mV
``input_comparator``, second stage 4/0.5 um   3 uA      19.8  59.3 uS 5.05 mV
``comparator_p``                   24/1 um    3.67 uA   16.2  59.4 uS 1.69 mV
``comparator_n``                   16/1 um    2 uA      22.3  44.6 uS 1.30 mV
================================== ========== ========= ===== ======= =======

The sigma is the threshold term of the pair alone. For ``input_comparator`` the offset after auto-zero is the second stage's (its pair and its PMOS mirror, 6.53 mV) over the gain from VIN to O1. That gain is the first stage's gain (36.7) times the coupling ratio k (0.437), divided by the Miller factor 1 + A C_M / C_X, where C_M (4.5 fF) is the wiring from O1 to X and the X side's gate-drain overlap and C_X is X's whole capacitance. The gain is 5.18, and the offset sigma at VIN 1.26 mV, against 1.19 to 1.38 mV in the samples of section 3. The wiring figures come from the extraction of the cell at revision 62fb125. In the re-routed cell X carries 21.9 fF to nets other than O1 (19.3 fF before), O1 32.6 fF (33.2 fF) and O1 to X 2.54 fF (2.53 fF), from ``signoff extract`` at revision d763046. ``tests/test_sizing.py`` checks every offset row's sample sigma against it within a factor of 1.5.

For the threshold comparators, the input offset sigma adds three parts: the input pair, the loads' mismatch (the kit's 2.06% over the square root of a unit's area, for the chain of a side) times the pair's current over its gm, and the second stage's offset over the first stage's gain gm R. The second stage's offset is its pair's and its mirror's, the latter scaled by the mirror's gm over the pair's. The currents follow from the bias units, and for ``comparator_p`` from the current of its own unit on VBP (2/1 um, two fingers) from the tables at the gate voltage of bias_mirror's unit. The parts are listed in the following table, in mV, with the sample sigmas of section 3 at 1.62 V.

================ ========== ===== ============ ======== ================
Cell             First pair Loads Second stage By hand  Samples
================ ========== ===== ============ ======== ================
``comparator_p`` 1.69       0.31  1.07         2.02     1.68 to 1.87
``comparator_n`` 1.30       0.18  0.85         1.57     1.38 to 2.34
================ ========== ===== ============ ======== ================

The hand figure lies within a factor of 1.50 of every sample sigma, and farthest from the reset comparator's at ss_hot, which is 1.496 times the hand figure. ``tests/test_sizing.py`` checks the hand figure within 1.5 against the recorded samples in ``tests/cases/sizing/threshold_sigma.csv``. The second stages' offsets at their own inputs are 6.56 mV (``comparator_p``) and 5.87 mV (``comparator_n``), divided by gains gm R of 6.14 and 6.92.

The least current a side of the input comparator's first stage for the delay row, from the capacitance of its output node in the extraction and the stage's gain, is 2.48 uA, against 6 uA drawn. That estimate covers the first stage alone.

C_SAW from I T / dV is 3.296 pF for I_SAW = 2 uA, T = 1.78 us and dV = 1.08 V. The loads on ``vsaw`` are 240 fF of wiring in Magic's C extraction of ``saw_loop``, 159 fF of the two ``comparator_n`` gates and 104 fF of ``comparator_p``'s gate by the tables, and 19.4 fF of the coupling capacitor in series with X, which leave 2.77 pF to draw, 13 units of 10 x 10 um (2.68 pF). ``saw_loop`` itself holds the wiring and one ``comparator_n`` gate, so the loop alone runs faster than ``ramp_adc`` will. The hand period and slope of the loop with its own loads are 1.71 us and 0.668 V/us at tt and 1.8 V, against 1.595 us and 0.707 V/us on the compiled netlist's schematic (``tests/test_peer.py`` in its run of section 8.5, within 10%), which has no wiring, and 1.774 us and 0.647 V/us on the extracted loop (section 8).

5 Supply current
----------------

The bench ``benches/current.sp`` runs the four comparators over one 2 us period of the loop at tt and 1.8 V, with the reset pulse as PHI1, PHI2 until 81 ns after it and the ramp to V_SAW_R at the loop's slope, with VIN in the middle of the input range. Each comparator draws from VDD through an ammeter of its own, and bias_mirror's outputs to it pass through ammeters too, so both parts of its current are counted. The row ``comparator_current`` holds the sum, averaged over the period, to at most 60 uA. The figures of the sign-off run of section 7 are listed in the following table.

========== ==================== ==========
Comparator Cell                 Current
========== ==================== ==========
WIN_L      ``comparator_p``     11.5 uA
WIN_H      ``comparator_n``     10.5 uA
Reset      ``comparator_n``     10.5 uA
CMP        ``input_comparator`` 23.2 uA
All four                        55.8 uA
========== ==================== ==========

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

The repaired rows were measured on the cell at revision 62fb125, before the composite repair re-routed it, and were not repeated. In the repaired cell REF's move is nearly the same at both temperatures, so its leakage accounts for about 0.5 mV of it, and the offset moves by 0.4 mV from the low end to the high end at 125 C. By hand, 4 fingers of the hold switch at 4 pA each over 1.65 us move REF's 158 fF by 0.17 mV, and REF's error reaches VIN divided by the gain from VIN to O1 (section 4).

7 Verification
--------------

The figures of sections 1 to 5, 8 and 9 come from one run of ``signoff run signoff/ramp_adc.toml`` at revision 23580d0 on 2026-12-23, which took 7.3 minutes on eight cores. Its verdict was SIGNOFF OPEN. All 118 cells were rebuilt, and drc (61 s), lvs (40 s) and pex (53 s) passed on all of them. 29 of the 31 spec rows passed in 379 s, and the two rows that failed (supply_current and area, whose bench and layout are not built) and the fault ``half_width_input`` are open items of ``signoff/pending``. The fault checks caught 21 of 22 faults in 59 s, ``extra_mirror_unit`` among them with a period of 1.21 to 1.22 us.

The runs of each bench in that sign-off are listed in the following table. The CPU time is the sum over the bench's run folders, from the first file written to the last.

============ ===== ========= ====================================================
Bench        Runs  CPU time  Runs of
============ ===== ========= ====================================================
offset       201   1,638 s   40 samples at five conditions, one nominal
current      1     8 s       tt
delay        5     204 s     three corners and two crossing rows
startup      3     280 s     three corners, eight cases a run
ramp         6     86 s      three corners at their VDD and at 1.4 V
reset        3     53 s      three corners
loop_current 3     32 s      three corners
stability    3     3 s       three corners, AC
input_range  6     366 s     three corners at 1.62 V and at 1.98 V
============ ===== ========= ====================================================

The last clean-clone CI measured before these benches (``taskset -c 0,1 bash .ci/run`` with an empty HOME, at revision 7824c3d on 2026-12-22) took 40.3 minutes on two cores against 60 minutes allowed, with spec at 1,770 s and faults at 445 s as signoff printed them.

8 Sawtooth loop
---------------

``saw_loop`` is the sawtooth clock loop. I_SAW from ``saw_source`` charges C_SAW (``saw_cap``, 13 MIM units of 10 x 10 um) on ``vsaw`` until the reset comparator (``comparator_n``, its inputs on ``vsaw`` and the ladder's VR) fires. The one-shot of ``reset_delay`` then discharges C_SAW through its switch, and its pulse SAW_RE is the converter clock. ``threshold_ladder`` hangs from the controller's reference VREF through the PMOS switch ``ladder_switch``, whose well sits on VREF, and draws 15 uA from it. ``bias`` forces the ladder's VL tap (V_B, 0.2 V) across the ladder's R_B chain (12 units) through an NMOS follower into the reference of bias_mirror, so I_REF is V_B / R_B, 5 uA, and I_SAW is two fifths of it. Thresholds and current follow VREF and not VDD, so the input range is 0.2 to 1.0 V at every supply, and the period follows R_B C_SAW. The range's ends scale with VREF, so each 1% of error in VREF moves the top of the range by 10 mV, 0.8 LSB. The ports of ``saw_loop`` are listed in the following table.

========= ========= ====================================================================
Port      Direction Function
========= ========= ====================================================================
VDD, VSS  supply    1.62 to 1.98 V
VREF      in        1.2 V from the controller's reference, 15 uA into the ladder while running
PD        in        power-down, active high
SAW_RE    out       reset pulse, the converter clock
VSAW      out       the ramp, labelled in the top cell
VL, VH    out       ladder taps V_SAW_L (0.2 V) and V_SAW_H (1.0 V)
VR, VAZ   out       ladder taps V_SAW_R (1.1 V) and the auto-zero level (1.05 V)
VBP       out       gate of bias_mirror, for the comparators' own mirrors
ITL       out       6 uA, first-stage tail of the window low comparator
ITH       out       2 uA, reference of the window high comparator
ITI       out       4 uA, tail of the input comparator
========= ========= ====================================================================

8.1 Bias and I_SAW
~~~~~~~~~~~~~~~~~~

The OTA's PMOS pair (``bias_pair``, 2/1 um, four fingers a side) works near V_B, where its 2 uA tail from bias_mirror stays saturated at 1.62 V, into an NMOS mirror load. The OTA senses R_B on its own port RS, apart from the follower's source RB, and the loop joins them at the ladder. A gate capacitor on the follower's gate VG (group D of ``bias_load``) sets the dominant pole. I_SAW's two units (``saw_mirror``, bias_mirror's unit of 1.5/1 um, two fingers, with a dummy ring) sit under PMOS cascodes (``saw_cascode``). The cascode gate VBC comes from a long PMOS diode (0.42/4 um) whose 2 uA is sunk by an NMOS mirror fed from group S of bias_mirror. In a schematic deck of the same source outside CI, the mirror units kept about 0.38 V across them at tt and 1.8 V, and at ss, 125 C and 1.62 V the output current moved by 0.11% from 0.2 to 1.1 V, an output resistance of about 470 MOhm and an Early voltage of about 800 V against the 7 V that the linearity budget asks.

The loop's phase margin comes from ``benches/stability.sp``. It breaks the loop between RB and RS with a 1 GH inductor, which closes it at DC so the operating point is the loop's own, and injects through a 1 F capacitor at RS. The row ``bias_phase_margin`` holds the margin at 45 degrees or more. The figures of the sign-off run of section 7 are listed in the following table.

========= ============ =============== =============
Corner    DC loop gain Unity gain      Phase margin
========= ============ =============== =============
tt        37.9 dB      12.5 MHz        67.7 deg
ss_hot    34.5 dB      9.6 MHz         67.7 deg
ff_cold   40.1 dB      15.6 MHz        67.2 deg
========= ============ =============== =============

8.2 Ramp
~~~~~~~~

``benches/ramp.sp`` starts the extracted loop with ``vsaw`` at 1.03 V, 70 mV under V_SAW_R, so the first reset comes within about 0.1 us, and records one whole ramp after it. The post script ``python3 -m auctile.counting`` runs the counter as built on the recorded ``vsaw``: a fixed 194 MHz clock counts from the VL crossing to each of 4,096 inputs across the window and to the VH crossing, the code is min(63, floor(64 N_IN / N_W)), and DNL and INL over codes 1 to 62 against the end-point line are printed as their extremes over eight clock phases. On the loop the window's edges are the simulated tap voltages. The gain error needs the comparators' edges and is printed on ``ramp_adc`` only. The figures of the sign-off run of section 7 are listed in the following table.

================ ======== ========== ====== ================= =================
Corner           Period   Slope      Window DNL               INL
================ ======== ========== ====== ================= =================
tt               1.774 us 0.647 V/us 240    -0.21 to 0.08 LSB -0.17 to 0.18 LSB
ss_hot           1.800 us 0.639 V/us 242    -0.22 to 0.06 LSB -0.14 to 0.21 LSB
ff_cold          1.788 us 0.637 V/us 243    -0.22 to 0.06 LSB -0.13 to 0.16 LSB
tt, 1.4 V        1.797 us 0.642 V/us 241    -0.22 to 0.08 LSB -0.15 to 0.20 LSB
ss, 125 C, 1.4 V 1.820 us 0.635 V/us 244    -0.24 to 0.06 LSB -0.13 to 0.22 LSB
ff, -40 C, 1.4 V 1.826 us 0.631 V/us 246    -0.22 to 0.05 LSB -0.16 to 0.19 LSB
================ ======== ========== ====== ================= =================

The window column is N_W in counts of CLK_CNT. With 240 to 246 counts a code is 3.75 to 3.84 counts wide, so the clock alone moves DNL by up to about 0.22 LSB, which is most of each DNL figure. The period stays within 4% over the corners because V_B, V_SAW_R and R_B come from one ladder. At the kit's passive extremes it does not (saw_loop crossings, section 4).

8.3 Start-up
~~~~~~~~~~~~

A start-up branch lifts the bias out of its zero-current state. While the follower's gate VG is low, a weak PMOS hung from PDB lifts SU, and an NMOS on SU pulls VBP down, which turns on the OTA's tail. Once the follower conducts, an NMOS gated by VG holds SU low. ``benches/startup.sp`` ramps VDD from 0 V in 1 us and in 10 us, with VREF following VDD up to 1.2 V and C_SAW at 0 V or charged to the final VDD and the reset comparator's outputs low or high, eight cases a corner. The figure is the time from VDD reaching its final value to the end of the first period within 20% of 2.0 us (``python3 -m auctile.startup``). The row ``startup`` allows five such periods, 10 us, because a controller that starts within a few periods of its supply loses no more than its first few codes. The figures of the sign-off run of section 7 are 3.10 to 3.19 us at tt, 3.03 to 3.20 us at ss_hot and 3.14 to 3.26 us at ff_cold.

8.4 Supply current and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/loop_current.sp`` runs the loop for two whole periods and then raises PD. The loop's current is its supply current and the ladder's current from VREF, less the bias currents that ITL, ITH and ITI deliver to the other comparators. The row ``loop_current`` holds it at tt to 56 uA, the budget of the ladder (15 uA), the bias (12 uA), I_SAW (2 uA), the reset comparator (12 uA) and the logic with the delay chain (15 uA). The stretch row ``loop_powerdown`` prints the power-down current at every corner against the block's 100 nA. The comparators have no power-down, and at ff and 1.98 V input_comparator alone draws microamps in power-down, so the block misses that stretch row. In power-down ``ladder_switch`` opens the ladder at its top, VBP is parked at VDD, VG and SU are held low, and every current of the loop stops. The reset comparator's output then rests high, so SAW_RE is parked high with C_SAW held at 0 V, not low as the block asks (``plan:case:powerdown_reset``). The figures of the sign-off run of section 7 are listed in the following table.

========= ============= ==============
Corner    Running       Power-down
========= ============= ==============
tt        38.5 uA       21.7 nA
ss_hot    37.6 uA       30.0 nA
ff_cold   38.6 uA       18.6 nA
========= ============= ==============

8.5 Peer netlist and crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/peer/saw_loop.sp`` is a netlist of the loop written by hand from the cell descriptions, without the compiler. ``tests/test_peer.py`` runs it and the compiled netlist at tt on the schematic, and their period and slope must agree within 1%. In its run at revision 23580d0 on 2026-12-23 the peer's period was 0.11% and its slope 0.01% below the compiled netlist's. The same test with one more I_SAW unit in the peer alone must fail, and in that run the extra unit shortened the period by 33%. The crossings of the binding range outside the signed-off corners are reported in saw_loop crossings, and each miss is listed under ``crossings:`` in ``signoff/pending``.

9 Input range
-------------

The input range is 0.2 to 1.0 V at every supply, because the ladder hangs from VREF (section 8). Its ends are where the code leaves 0 and where it reaches 63 with FLAG_H. Each end is the ramp's level at the edge of its window comparator less the lag of the input comparator, because the counter counts from WIN_L's edge to CMP's and to WIN_H's. The rows ``input_range_bottom_1v62`` and ``input_range_bottom_1v98`` hold the bottom to at most 0.2125 V, and ``input_range_top_1v62`` and ``input_range_top_1v98`` hold the top to at least 0.9875 V, one LSB of the specification's range outside 0.2 and 1.0 V. Each row runs at tt, 27 C, at ss, 125 C and at ff, -40 C, at its supply.

``benches/input_range.sp`` runs the extracted ``saw_loop`` with ``comparator_p`` as WIN_L, ``comparator_n`` as WIN_H and ``input_comparator``, wired as in ``ramp_adc``. PHI1 is SAW_RE, and PHI2 rises with SAW_RE and falls 81 ns after it, from XSPICE gates that stand in for the phase logic. Every comparator output and SAW_RE carries 25 fF and a kit inverter (sky130_fd_sc_hd__inv_1), and VIN comes through 10 kOhm with 2 pF at the pin. The lag is the ramp's level at CMP's first rise after PHI2 less VIN at the pin, with VIN 3 LSB under VH in the second whole ramp and 3 LSB over VL in the third. At ss, -40 C and 1.62 V the hold switch needs several auto-zeros after the start before REF settles, and with VIN held at the high end the lag there was 25.8, 11.3 and 10.3 mV in the first three ramps (a probe of the crossings study's deck at revision 8c5e279, outside CI). The first codes after the supply or PD rises can therefore read up to about one LSB high at the top of the range at that crossing, and the bench takes each end after its first ramp. One run takes 56 to 75 s of a core.

The rows' figures in the sign-off run of section 7 are listed in the following table, with the input comparator's lag at each end.

========= ======= ========= ========= ========== ==========
Corner    VDD     Bottom    Top       Lag, low   Lag, high
========= ======= ========= ========= ========== ==========
tt        1.62 V  0.2025 V  1.0010 V  11.0 mV    11.1 mV
ss_hot    1.62 V  0.2029 V  1.0009 V  11.4 mV    11.5 mV
ff_cold   1.62 V  0.2020 V  1.0016 V  10.4 mV    10.1 mV
tt        1.98 V  0.2014 V  0.9968 V  10.8 mV    11.0 mV
ss_hot    1.98 V  0.2017 V  0.9947 V  11.6 mV    11.7 mV
ff_cold   1.98 V  0.2010 V  0.9976 V  10.2 mV    10.3 mV
========= ======= ========= ========= ========== ==========
