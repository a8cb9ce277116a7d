.. ----------------------------------------------------------------------
.. design_review.rst: review table of the ramp ADC plan
.. ----------------------------------------------------------------------

ramp_adc design review
======================

``ramp_adc`` is a SKY130 1.8 V, 6-bit single-slope ADC whose ramp is the
500 kHz sawtooth of a converter controller and whose counter forms each code
as the ratio of two counts of one ramp (the architecture, section 2.1). The
design review of the architecture records one review of the plan, made before
any design work and against the specification alone.

The cells of ``saw_loop`` and the three comparators are built so far, with
the loader, netlister, tiler, the layout checker ``auctile check``, the
reset, offset, delay, current, ramp, startup, stability, loop current and
input range benches and sign-off by ``signoff`` (drc, lvs, pex and their rows) in CI. The sweep cells
of ``tests/cases/sweep`` are signed off with them. A test or run that does
not exist yet is marked planned.

1 Findings of the design review
-------------------------------

The following table holds findings 1 to 11 of the design review of the
architecture, each with the fix now in the plan and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - With a fixed CLK_CNT the window follows R_B with temperature. At
       ff_cold it is 62.2 counts and code 62 is 0.2 LSB wide (DNL -0.8 LSB).
       At ss_hot it is 67.9 counts, so at 1.62 V inputs from 0.85 to 0.90 V
       read 63 without FLAG_H or wrap to 0 to 4, a gain error of +6%.
     - High
     - The counter counts N_IN and N_W (V_SAW_L to V_SAW_H) on a fixed
       194 MHz clock and returns min(63, floor(64 N_IN / N_W)). The counting
       loop models it at every corner and scores a missing code as -1 LSB.
     - The counting loop's tests in tests/test_counting.py (a 62.2-count
       window fails the DNL row at every clock phase), and the ramp bench
       on the extracted ``saw_loop`` at tt, ss_hot and ff_cold (rows dnl,
       inl and period). The counter misses a code at 62 counts, where the
       finding's figure was a narrow code 62 (section 9, case 4).
   * - 2
     - signoff reads one GDS per cell and a GDS cannot reference another
       file, so a composite cell extracts without its sub-cells' devices and
       fails LVS. The whole hierarchy in one file exceeds 50 KB, as does a
       ring of single contacts (about 240 KB for the top cell's 660 um ring).
     - High
     - Each cell file holds its own shapes and references, with contact rows
       as arrayed references. make merges a complete GDS per listed cell for
       sign-off.
     - The tiler writes one file per cell and merges a complete layout per
       listed cell. tests/test_tiler.py fails on a cell file over 50 KB and
       on a merged file with an undefined reference.
   * - 3
     - Every ngspice start loads the kit's library in about 5.5 s. Row 4 at
       three levels as a sampled condition, its 1.4 V stretch row and the
       half_width_input fault take 1,080 starts, 94 CPU-minutes of loading
       (47 minutes on 2 cores) before any full-block bench.
     - High
     - The three input levels share one run per sample, three conversions
       in one transient. The 1.4 V offset rows sample tt only. CI is held to 100 CPU-minutes,
       counted in runs. The binding offset rows list all three corners.
     - signoff prints each check's time, and the datasheet's verification
       section records the totals with the run that made them.
   * - 4
     - The budget used +5% and -4% for res_high_po where the model gives
       +6.2% and -2.9% against 27 C, and C_SAW was sized without the load
       on ``vsaw`` (about 3%).
     - Medium
     - Coefficients corrected (the architecture, section 3.3). C_SAW is
       sized with the extracted load on ``vsaw``.
     - tests/test_peer.py, the hand period and slope of
       ``auctile.sizing`` against the compiled loop's schematic ramp,
       within 10%. C_SAW's unit count comes from the sizing with the
       extracted load (section 9, case 2).
   * - 5
     - PD forces the bias's zero-current state, so an ungated start-up
       injector stays on (at least 1 uA against the 100 nA stretch row). A
       minimum-length pfet_01v8 at ss, 125 C leaks 5.2 nA per um, which
       allows only about 19 um of such width parked off.
     - Medium
     - The start-up branch is gated by PD. Every device parked off with full
       VDD across it is stacked or has L of at least 0.5 um.
     - Planned: the supply bench's ipd_na at every corner. The crossings
       study's loop_powerdown at ff, 125 C, 1.98 V (doc/crossings.rst).
   * - 6
     - With V_B at 0.45 V the bias branch needs 1.40 V at ff_cold and 1.4 V,
       so the follower drops out and the period reaches about 2.5 us. An
       NMOS pair under a PMOS diode load saturates only up to 0.83 V at
       1.4 V, below V_SAW_R (0.856 V).
     - Medium
     - V_B is tap 4 (0.2 V at 1.8 V), R_B 12 ladder units (40 kOhm), with a
       PMOS-input OTA. The NMOS pairs are folded into current-source loads.
     - The ramp bench's 1.4 V stretch rows and the startup row at tt,
       ss_hot and ff_cold.
   * - 7
     - The locked list admitted only its own and ``tool:`` rows, and signoff
       drops a row under which nothing fails, so a period miss found outside
       CI could not be listed.
     - Medium
     - The locked list admits ``crossings:`` rows, which signoff does not
       read, each naming its crossing and figure.
     - The crossings study's report (doc/crossings.rst) and
       tests/test_crossings.py, which fails on a ``crossings:`` row whose
       crossing is not in it.
   * - 8
     - A ring left off its supply is still closed around every gate, so the
       checker and DRC pass, LVS passes because the ring's net holds no
       device, and extraction sees no wells.
     - Medium
     - The checker also proves that every ring is joined in metal to its
       cell's VDD or VSS port.
     - The checker's ring_strapped rule (traced through licon, li and metal,
       section 3, case 6), and the planted fault
       unstrapped_ring (a signoff fault whose command is the checker).
   * - 9
     - signoff merges series resistors and does not compare their bodies. A
       tap drawn one unit off passes LVS while the gain moves 6.25%, and a
       tap shorted to its next unit node drops that unit as a dummy and
       passes too.
     - Medium
     - The checker compares every res_high_po body's W and L and the unit
       count between named taps with the netlist.
     - The checker's resistor_bodies rule (test_check.py, against edited
       netlists and layouts of threshold_ladder), and the planted faults
       moved_ladder_tap (checker) and shorted_ladder_tap (lvs). signoff's
       lvs failed on the moved tap too (section 4, case 1).
   * - 10
     - The thresholds scale with VDD, so at 1.62 V an input of 0.95 V reads
       63 with FLAG_H. The offset rows' 1.0 V common mode lay above V_SAW_R
       (0.99 V at 1.62 V), and with k = 0.65 the floating node fell to
       0.135 V, inside the 0.2 V margin.
     - Medium
     - The ladder hangs from the controller's reference VREF, so the range
       is 0.2 to 1.0 V at every VDD, and the offset rows use its ends and
       middle. k is at most 0.66 with V_AZ placed from the node's bound.
     - The offset rows at three levels and the input_range rows. The node's
       range was measured outside CI (datasheet, section 1).
   * - 11
     - The starved-inverter pulse widens about 9% from ff_cold to ss_hot
       while the switch's on-resistance triples. Sized for 5 tau at ff_cold,
       the switch gives 1.8 tau at ss_hot and a ramp bottom near 0.17 V
       against V_SAW_L (0.18 V), so a count start can be lost.
     - Medium
     - The switch gives 5 tau within the narrowest pulse at ss_hot (W about
       10 um).
     - The reset bench's derived row reset_pulse, the pulse over the
       discharge of C_SAW to exp(-5), at least 1 at every corner (9.7 at
       ss_hot in the sign-off run of 2026-12-21).

2 Cases of the second review
----------------------------

A second review of the plan raised the two cases in the following table.
Nothing was simulated for either case, and their figures are the review's own
estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 44 34 18

   * - No.
     - Case
     - Rule in the plan
     - Status
   * - 1
     - The counter takes N_W from the WIN_L and WIN_H edges, but the
       counting loop uses the exact V_SAW_L and V_SAW_H crossings of
       ``vsaw``, so gain_error_pct stays near 0 whatever the window
       comparators do (the architecture, sections 2.1 and 7). If WIN_H
       (folded NMOS input) lags WIN_L (PMOS input) and CMP by 70 ns, N_W
       spans 1.39 us instead of 1.32 us, a gain error of about 5%, and an
       input at V_SAW_H reads 60. Their random offsets add to this, and no
       bench samples them.
     - gain_error_pct comes from the extracted WIN_L, WIN_H and CMP edges,
       with inputs near both ends of the window. A mismatch run of both
       window comparators adds their offsets to the gain figure.
     - Not built yet. Listed in signoff/pending under ``plan:`` as
       plan:case:gain_from_edges.
   * - 2
     - The input comparator auto-zeroes only during the reset pulse, whose
       one width rule is 5 tau of the reset switch (the architecture,
       sections 2.2, 3.5 and 3.6). A 5 ns pulse meets it (3.3 pF, about
       300 ohm), yet the preamplifier output starts near a rail and needs
       about 8 ns to slew 100 fF by 0.8 V at 10 uA before it settles. Row 4
       leaves the auto-zero time to the bench, so an offset bench allowing
       100 ns can pass at 10 mV while the assembled ADC misses it.
     - One minimum auto-zero time is set by the hand sizing of the input
       comparator (a later step). The reset row requires it of the extracted
       reset pulse at every corner, and the offset bench gives the auto-zero
       no longer time.
     - The offset and delay benches give the auto-zero PHI1 of 39 ns, under
       the narrowest reset pulse, and PHI2 until 81 ns after it (section 6,
       finding 14). The cell that drives them is listed under ``plan:`` as
       plan:cell:phase_logic.

3 Cases of the library's repair
-------------------------------

Random legal descriptions, built on the landed library and run through
``signoff run --only drc,lvs,pex`` and ``auctile check``, came out clean in 21
of 30 cells, and a second reading of the checker and loader found rules whose
tests could not fail. The nine cases in the following table were mended at
their cause, and no rule was eased. The sweep cells named in the last column
are listed in the ``[library]`` of ``signoff/ramp_adc.toml``, so that every
CI run takes them through lock, drc, lvs and pex. The tests are in
``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - Units 0.50 to 0.575 um wide drew no source or drain contacts, because
       a licon span equal to the mcon size came out a rounding error short,
       and a contact row of no contacts was skipped without a word.
     - Contacts are fitted in whole grid steps. A contact row that cannot
       fit raises an error naming the cell and the place.
     - test_tiler.py (every width on the grid from 0.42 to 10 um against a
       hand count, a row that cannot fit); sweep cells sweep_w042,
       sweep_w050, sweep_w0545, sweep_w0575, sweep_w0625, sweep_w063,
       sweep_w097 and sweep_w131, one at each step of the contact count.
   * - 2
     - Wide arrays whose only taps were the ring failed Magic's LU.2 and
       LU.3 (diffusion within 15 um of a tap contact).
     - Every array of more than one row has a tap strip in each gap between
       rows, as wide as the ring, contacted along its length and joined in
       li to both sides of the ring. The strips span the full row, so a wide
       row needs no strip between columns. The tiler refuses a row farther
       than 14 um from a tap contact, and the loader's maxima (unit width
       10 um, sixteen units a row and rows a map) keep every legal
       description inside that. A strip that floats in metal still passes
       drc, lvs and pex, which see it on the substrate or well node, so the
       checker's strips_strapped rule traces every tap inside the ring to
       the rail through licon, li and metal.
     - test_tiler.py (the reach just inside and past 14 um, the worst row
       in both orders, and a square grow from the tap contacts of the drawn
       arrays); test_check.py (a strip held at one end, a floating strip);
       the planted fault floating_tap_strip; sweep cells sweep_lu_n3x3,
       sweep_lu_n3x5, sweep_lu_p2x4 and sweep_lu_p3x3 (the four arrays of
       the failing runs) and sweep_rows16.
   * - 3
     - A port that no group uses was accepted and left without a label, so
       lvs and pex failed.
     - The loader refuses a port that is not the source, the rail, the
       mirror's gate or a group's gate or drain.
     - tests/cases/loader/unused_port.yaml.
   * - 4
     - A second line of ``about`` became a live SPICE line.
     - The loader refuses a line break in ``about``.
     - tests/cases/loader/multi_line_about.yaml and folded_about.yaml.
   * - 5
     - A list or mapping given as a key crashed the duplicate-key loader
       with a raw TypeError.
     - It is refused as a YAML error with its line and column.
     - tests/cases/loader/unhashable_key.yaml and unhashable_group.yaml.
   * - 6
     - ring_strapped accepted a strap through poly or diffusion.
     - The strap is traced through tap, licon, li, mcon, met1 to met4 and
       their vias only. The message says "not joined to VSS through licon,
       li and metal". The dummy rules still follow poly and source/drain
       diffusion, each joined only through licon.
     - test_check.py (a strap through a dummy gate's poly, a strap through
       diffusion into a dummy row).
   * - 7
     - ring_implant accepted an n-well split between ring and array.
     - Every gate must lie in the merged well polygon that touches the ring.
     - test_check.py (a 0.4 um slot all round inside the ring fails, the
       same slot bridged by 5 nm passes).
   * - 8
     - Edits of check.py left every checker test passing. Of the nine
       planted edits, seven pass every test of the checker as it landed
       before this repair, the left-side-only edit was caught already, and
       the rail-label edit does not apply to that checker.
     - Tests reach each rule with unequal values in both orders, with a
       second, empty tap loop placed before and after the ring, with a
       broken ring unit on every side of the dummy ring, with a broken end
       column on each side and with a rail label on a floating shape.
     - The planted faults checker_*.patch, each an edit of check.py that
       ``make test-check`` must fail, run by signoff in every CI run.
   * - 9
     - Cell files could not name their placement as the specification does.
     - ``pattern: ABBA`` builds one common-centroid row, half of every group
       in passes forward and back and then its mirror image.
       ``pattern: interdigitated`` (mirror arrays only) spreads each group's
       half evenly and mirrors it. A group of odd count takes the centre,
       and the loader refuses a second one, naming it.
     - test_loader.py (generated rows, both orders of the groups, the
       refusals); sweep cells sweep_w042 and sweep_abba_centre (ABBA),
       sweep_w131 and sweep_l4 (interdigitated).

The same work found three more kinds of description that the loader
accepted and the library could not draw right. Each is refused now with the
file and the field. A mirror whose source is not its rail would put its dummy
ring on a signal net, because ring units share their outer columns with the
source, and the checker fails it. A group whose drain is the source would
short every unit. Sizes had no upper bound, and the loader's maxima (unit
width and length 10 um, sixteen fingers, two dummies, sixteen units a row and
sixteen rows a map, four groups a diffpair) now bound the latch-up reach and
the size of every cell file. The largest descriptions (tests/cases/tiler) are
drawn in the tests, where every cell file stays under 50 KB, but are not
signed off. A bare port name such as ON, which YAML reads as a boolean, was
already refused, and the message now asks for quotes.

4 Cases of the capacitor, ladder and inverter chain cells
---------------------------------------------------------

Building saw_cap, threshold_ladder and reset_delay raised the cases in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Case
     - Action
     - Covered by
   * - 1
     - Finding 9 expects a tap drawn one unit off to pass LVS. With the tap
       VH one unit up, signoff's lvs failed on threshold_ladder, because it
       compared the merged series lengths (38 um against 40.375 um).
     - The checker's resistor_bodies rule stays the check of every body and
       of the units between taps, because lvs does not compare single
       bodies.
     - The fault moved_ladder_tap, whose command is the checker. The lvs
       result was seen in one ``signoff run --only lvs,drc`` on the patched
       copy.
   * - 2
     - The first form of resistor_bodies compared each drawn body with the
       set of the netlist's sizes, so one netlist unit of another length
       passed.
     - Bodies are counted per size against the netlist.
     - test_check.py (one unit 2.4 um long in the netlist).
   * - 3
     - Magic's extraction of saw_cap gives 200 fF of wiring on SAW. The
       met4 to met3 area coupling over the 1,600 um2 of top plates (84 aF
       per um2) accounts for about 134 fF of it, an estimate by hand, while
       the capm between them shields that field. The extracted load on
       ``vsaw`` may read high by that much.
     - Recorded for the hand sizing of C_SAW against the extracted load.
       The loop's extraction now gives 240 fF of wiring on ``vsaw``, which
       the sizing takes as it is.
     - tests/test_peer.py, the hand period and slope against the
       schematic ramp (section 9, case 2).
   * - 4
     - In power-down VBP sits at VDD, so the starve devices of reset_delay
       are off and stages 1 and 3 cannot drive high, and SAW_RE is not
       parked low. The loop current bench at tt shows SAW_RE parked high
       (section 9, case 8).
     - SAW_RE must be parked low in power-down.
     - Listed in signoff/pending under ``plan:`` as
       plan:case:powerdown_reset, to be held by the supply bench.
   * - 5
     - The starved stage delay is 23.5 ns on the extracted reset_delay
       against 10.2 ns on its schematic at tt, mostly coupling of the
       starved nodes to nets that swing the other way.
     - The reset row is judged on the extracted netlist. The hand check of
       the stage delay (C VDD / 2 I, within a factor of 1.4) is made on the
       schematic.
     - test_chain.py (the stage delay against the hand figure); the reset
       row at every corner.
   * - 6
     - Random legal descriptions from fixed seeds (30 cap arrays, 25
       ladders and 25 inverter chains), run through ``signoff run --only
       drc,lvs,pex`` and ``auctile check``, all built and passed lvs and
       pex. drc failed on 9 chains whose starve gate is an odd number of
       grid steps long, because its contacts sat 2.5 nm off the grid.
     - The starve gate contacts are snapped to the grid.
     - test_tiler.py (every vertex of every cell and sweep cell on the
       grid); sweep cell sweep_chain_starve_odd.
   * - 7
     - In the same probe the checker failed with a TypeError on 2 ladders,
       where the run from a switched chain's top tap to the switch's drain
       ends open and the tap's name sorted before another end.
     - Open ends sort after every port name.
     - test_check.py (the reduced ladder); sweep cell sweep_lad_tap_low.

The new rules of the checker have planted edits of check.py, as the older
rules have (section 3, case 8). Each is a signoff fault whose command is
``make test-check``: checker_mim_top_plates_only (bottom plates of the dummy
ring left unchecked), checker_resistor_sizes_as_set (body sizes compared as a
set), checker_runs_through_taps (runs of resistors carried through a tap)
and checker_well_taps_on_the_ring (well taps traced to the ring).

5 Cases of the comparators
--------------------------

Building comparator_p, comparator_n and input_comparator with their
benches raised the cases in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Case
     - Action
     - Covered by
   * - 1
     - An auto-zero that ends with the reset pulse (about 40 ns in the
       sign-off run of 2026-12-21) is too short for a single-phase design:
       in schematic runs of such a design outside signoff, started from the
       end of a ramp, offsets of 5 to 18 mV remained with 20 to 40 ns of
       auto-zero.
     - The auto-zero has two phases. PHI1 (meant to be SAW_RE) sets the
       floating node, and PHI2 (meant to last until WIN_L rises) samples
       the first stage's output onto REF, which holds the PHI1 switches'
       charge, and a second stage compares the output with REF.
     - The offset rows, with PHI1 of 20 ns and PHI2 of 100 ns in the bench
       as built then (39 ns and 120 ns since the repair of section 7). The
       cell that drives them is listed as plan:cell:phase_logic.
   * - 2
     - Every floating node (X and the sampled reference) moved with the
       wiring that ran beside it in the composite's channels: 2.8 fF from
       the second stage's output to X shifted the trip by several mV, and
       the first schematic designs lost a factor of 3 in speed after
       extraction.
     - The floorplan keeps the second stage's output out of the channels
       that X and REF use, and the first stages hold their gain low enough
       to leave saturation within a few ns.
     - The offset and delay rows on the extracted netlists.
   * - 3
     - An RC extraction of input_comparator held over 10,000 resistors and
       of bias_mirror over 4,000, and one offset sample ran for minutes.
     - The comparators and bias_mirror are extracted with C only, since
       their nodes sit at 10 kOhm and more or carry bias alone.
     - The [[cell]] entries of the sign-off configuration, with the reason.
   * - 4
     - The half-width input device of the fault half_width_input unbalances
       the first stage by about 25 mV, which the auto-zero stores.
     - The miss is listed as ramp_adc:faults:half_width_input, and the
       layout-only form half_width_input_layout is caught by lvs.
     - The faults of the sign-off configuration.
   * - 5
     - The hand sizing predicts 0.32 mV of offset sigma at the input after
       auto-zero, and the 40 samples of each offset row gave 0.89 to 1.02 mV.
       A ramp of 10 mV/us moved three samples alike, so the spread does not
       come from the ramp's rate.
     - Listed as a miss in test_sizing.py. The source is not found yet.
     - test_residual_sigma_against_forty_seeds (expected to fail).
   * - 6
     - With the extracted loads on vsaw (200 fF of saw_cap's wiring and 94 fF
       of comparator inputs) the hand sizing asks 3.00 pF of C_SAW, and the
       16 units draw 3.30 pF.
     - C_SAW is sized with the loop's extracted wiring and the loads of
       ``ramp_adc``, 13 units (section 9, case 2).
     - tests/test_sizing.py, the period row.
   * - 7
     - The comparators draw 18, 21 (each of two) and 32 uA at 1.8 V, 92 uA
       in all against 51 uA in the plan's budget, which leaves the block at
       about 126 uA against the 150 uA row.
     - Recorded for the supply bench.
     - The supply_current row, pending until its bench is built.
   * - 8
     - At 1.4 V (the stretch rows, tt), sample 4 of 40 gave no trip within
       the bench's 20 mV either side of VIN at any level, so the three
       stretch offset rows were not measured. The other samples were not
       looked at.
     - Listed as plan:case:offset_1v4 until the comparator repair
       (section 7, case 5), after which every sample tripped at 1.4 V.
     - The stretch rows of the sign-off run of 2026-12-21.
   * - 9
     - The comparators are drawn on 2,381 um2 (comparator_p), 4,300 um2
       (comparator_n, used twice) and 8,558 um2 (input_comparator), 19,539
       um2 for the four against 6,000 um2 in the plan's area budget, mostly
       in the composites' channels and the 2 um gaps between guard rings.
       With the other cells and the factor of 1.6 for routing the block would
       exceed the 40,000 um2 row.
     - Listed as plan:case:comparator_area, for compacter floorplans and
       shared guard rings before the top cell.
     - The area row, pending until the top cell is drawn.
   * - 10
     - Runs of the offset deck outside signoff without its start-up file
       (ngbehavior=hsa) gave other offsets than signoff's for the same deck
       and seed.
     - The figures of this section's last column, the datasheet and the
       readme come from signoff or were rerun with its start-up file. The
       design runs before that, case 1's among them, were not.
     - None, a working note.

6 Findings 12 to 14 of the review of the revision
-------------------------------------------------

The design review of the architecture records a second review, of the plan
as revised after the comparators were built. The following table holds its
findings 12 to 14, each with the fix as built and the row or run that covers
it. Findings 15 and 16 belong to the loop and the top cell.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 12
     - With VIN at 0.556 VDD (0.90 V) at ss, -40 C and 1.62 V, neither half
       of a transmission gate conducts, so CMP's delay at 1 LSB was about
       90 ns at the top of the input range, and the auto-zero switch on X
       at VAZ (0.90 V) has the same limit.
     - High
     - The VIN and ramp switches are NMOS with clock-boosted gates, about
       0.85 VDD above the node that they pass. VAZ moved to a ladder tap of
       its own, now at 1.05 V, where the PMOS halves of
       the auto-zero and hold switches conduct at ss and -40 C, so these
       two switches need no boost.
     - The row delay_1lsb_ss_cold, which steps the input comparator at
       each end and the middle of the input range.
   * - 13
     - The off channels of minimum-length switches on X and REF leak nA at
       ff and 125 C while O1 rests at a rail, and the stored auto-zero
       drifts.
     - High
     - The PMOS halves on X and REF are 0.3 um long with 1 um fingers,
       about 4 pA a finger with no gate drive at ff and 125 C. The NMOS
       halves see at least 0.3 V of negative gate drive. O1's swing is
       left unclamped, since at that leakage it needs no clamp.
     - The offset rows at ff, 125 C, 1.62 V (offset_low_ff_hot,
       offset_mid_ff_hot, offset_high_ff_hot) and the drift of section 7,
       case 3.
   * - 14
     - PHI2 released at the V_SAW_L crossing puts the comparator's delay on
       the lowest levels and a VIN-dependent step on the ramp inside the
       window.
     - Medium
     - The benches end PHI2 120 ns after the reset starts, 81 ns after a
       PHI1 of 39 ns, which is the earliest end that the plan allows, and
       well before the earliest V_SAW_L crossing (about 240 ns). CMP held
       low while PHI2 is high belongs to phase_logic.
     - The offset and delay benches. phase_logic is listed under ``plan:``
       as plan:cell:phase_logic.

7 Cases of the comparator repair
--------------------------------

A review of the comparators outside the three signed-off corners, made on
revision 2231b0d with ``signoff sim`` on the extracted cells, raised cases 1
to 6 of the following table. Cases 7 to 17 were found while mending them.
The figures marked as outside CI come from ``signoff sim`` runs or from
ngspice runs of the decks that signoff wrote, on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Case
     - Action
     - Covered by
   * - 1
     - CMP was slow at the top of the input range when cold: 90.7 ns at
       1 LSB at ss, -40 C, 1.62 V with VIN at 0.556 VDD, because the NMOS
       ramp switch stopped following the ramp.
     - Clock-boosted VIN and ramp switches (section 6, finding 12). The
       delay bench steps the input comparator at 0.2, 0.6 and 1.0 V.
     - delay_1lsb and delay_1lsb_ss_cold.
   * - 2
     - With mismatch at ff, 125 C, 1.62 V the window and reset comparators
       tripped late or never, since a first stage of gain 3.5 divided a
       common-source second stage's mismatch by little.
     - Both comparators were redrawn with res_high_po loads about a
       common node, wider input pairs, a second differential stage of
       0.25 um pairs and an output buffer of low threshold, and sized from
       their offset with the second stage counted (datasheet, section 4).
       At 1 LSB they take at most 17.4 ns, and every sample trips.
     - The rows window_low_offset, window_high_offset and reset_offset at
       tt, ss_hot and ff_cold, and the same rows ending in ``_ff_hot``.
   * - 3
     - The offset bench tripped the input comparator 0.5 to 0.8 us after
       PHI2 on a ramp of 50 mV/us, not as the top cell will. Timed as the
       top, the old cell at ff, 125 C, 1.62 V tripped 8.0 and 14.0 mV
       early in the middle and at the high end (nominal, outside CI), and
       REF drifted by 107 mV over the high end's ramp. The new cell gave
       -1.0 and -1.2 mV in the same deck, and REF moved by 5.3 mV, of
       which 4.8 mV also showed at -40 C, so that its leakage accounts for
       about 0.5 mV.
     - The bench converts at the three levels in a row with PHI1 of 39 ns
       and PHI2 of 120 ns, reaches each level at the loop's slope and
       creeps through it at 40 mV/us. VAZ comes from the ladder's tap.
       The switches on X and REF were mended (finding 13).
     - The offset rows and their crossing rows at ff, 125 C, 1.62 V.
   * - 4
     - The four comparators drew 85.2 uA over a period at tt and 1.8 V
       against 56 uA in the plan.
     - The input comparator's stages take 12 and 6 uA, and the threshold
       comparators were resized. The sign-off run gave 55.9 uA: 11.5 uA
       for comparator_p, 10.6 uA for each comparator_n and 23.1 uA for
       the input comparator.
     - comparator_current, at most 60 uA at tt, 1.8 V, from
       ``benches/current.sp``.
   * - 5
     - At tt and 1.4 V sample 4 did not trip, and the stretch rows gave
       12.0 to 18.0 mV over samples 1 to 5.
     - Mended by the new input comparator.
     - The stretch rows offset_low_1v4, offset_mid_1v4 and
       offset_high_1v4.
   * - 6
     - A clean-clone CI took 31.5 minutes on two cores, most of the faults'
       time in the 120 runs of half_width_input for a fault that is a
       listed miss.
     - half_width_input is judged on offset_mid_nominal, one nominal run
       at tt, with a limit of 10 mV less three sigma of tt's samples
       (5.7 mV). The auto-zero still stores the half-width device's
       imbalance. In the sign-off run the fault moved that figure from
       0.62 to 0.71 mV, so it stays listed as ramp_adc:faults:half_width_input, and its layout
       form is caught by lvs.
     - The CI time in the datasheet's verification section.
   * - 7
     - An operating point does not charge a boost capacitor, so an
       auto-zero that starts from it left CIN at 0.54 V with VIN at
       0.90 V at -40 C, and the input comparator at the high end never
       tripped at 1 LSB.
     - Each bench runs one conversion, or one period, before the first
       that it measures.
     - The offset and delay benches.
   * - 8
     - The PMOS half of a switch leaks with no gate drive at ff and 125 C:
       11.7 nA at 1 x 0.15 um, 200 pA at 0.42 x 0.25 um, 17 pA at
       2 x 0.25 um, 4 pA at 1 x 0.3 um and about 1 pA at 1 x 0.5 um, each
       with 1 V across it (ngspice op, outside CI).
       A first draw with 0.42 um fingers let REF drift 10.7 mV over the
       high end's ramp.
     - 1 um fingers, 0.3 um long (finding 13).
     - The offset rows at ff, 125 C, 1.62 V.
   * - 9
     - The X switch's charge moved O1 by up to 250 mV after PHI1, into the
       range where the PMOS hold switch does not conduct at -40 C, so REF
       held the wrong level (offsets of -2.4 to -5.5 mV at -40 C and
       1.62 V, nominal, outside CI).
     - NMOS halves whose gates fall as the PMOS gates rise cancel most of
       the overlap charge. O1 now moves by 20 to 170 mV.
     - The offset rows at ff_cold.
   * - 10
     - Wiring from O1 to X (6.7 fF where both shared a channel) and the X
       side's gate-drain overlap act as a Miller capacitance, which held
       the gain from VIN to O1 near 3.7 where the first stage and the
       coupling ratio alone give about 16. The old hand model missed the
       samples' sigma by a factor of three for that reason.
     - The first pair, its load and the switches sit in one row, so O1
       keeps a channel of its own (2.5 fF to X). The hand model divides
       the gain by the Miller factor.
     - tests/test_sizing.py, the residual sigma against the samples of
       each offset row.
   * - 11
     - A common-source stage behind the second stage, tried to cancel the
       second stage's systematic offset, made the offset at a slow ramp
       worse (+8 mV, nominal), because the Miller capacitance of its gate
       slowed the node before it.
     - Not kept.
     - None, a design run.
   * - 12
     - At a 10 ns time step the creeping ramp moves 0.4 mV a step, and the
       trip points fell on that grid. Against a 1 ns step, a 10 ns step
       moved the input comparator's offsets by at most 0.05 mV in one
       sample, and a 5 ns step by up to 0.16 mV.
     - The offset bench keeps 10 ns, which holds each sample within a
       step's 0.4 mV.
     - None, a working note.
   * - 13
     - reset_delay as the reset comparator's load stalled the simulator
       while the comparator's output was held high for 100 ns.
     - Every output of the delay bench carries 25 fF, a gate of the
       counter, the phase logic or reset_delay with its wiring.
     - The delay bench.
   * - 14
     - The delay bench's time step of 5 ns gave delays up to 1.5 ns short
       of a 0.5 ns step.
     - 1 ns at most, within 0.1 ns of 0.5 ns.
     - The delay rows.
   * - 15
     - In comparator_n's second stage, pairs 0.15 um long moved the trip by
       up to 7 mV at ff, -40 C and 1.62 V (nominal, outside CI), because
       the drain-induced shift of V_T differs between the output and the
       diode side.
     - The second pairs of both threshold comparators are 0.25 um long.
     - The window and reset offset rows at ff_cold.
   * - 16
     - The boost capacitors and the switches on X and REF took the input
       comparator from 8,558 to 15,693 um2, so the four comparators now
       take 26,018 um2 against 6,000 um2 in the area budget.
     - plan:case:comparator_area names the new figure. The packing of
       composites comes before the top cell.
     - The area row, pending until the top cell is drawn.
   * - 17
     - The layout checker's ring_strapped asks that every label of a
       floating well's rail reach the ring, but not that no other port
       does, so a ring of sweep_well_boost joined to VDD as well as to TOP
       passes it. LVS compares against a netlist that keeps TOP and VDD
       apart, so it should see the short, but that edit was not run
       through LVS.
     - Not mended. The case stands as a listed miss.
     - tests/test_check.py, the xfail case of a floating ring also
       strapped to a drain.

8 Cases of the composite repair
-------------------------------

A study of the comparators' composites on revision 2231b0d (a clone, not
committed) raised cases 1 to 7 of the following table. Cases 8 to 13 were
found while mending them. The areas are signoff's figures of the sign-off
run named in the readme's composite section.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Case
     - Action
     - Covered by
   * - 1
     - A composite could not hold a composite, so ``saw_loop`` and
       ``ramp_adc`` could not be drawn.
     - Composites nest. Each port of a composite is brought to a met3 pin
       on its top or bottom edge and labelled there once, cells are linked
       and drawn in dependency order, and a composite reports the net of
       the p-tap rings below it. The layout checker's composite rule
       follows the hierarchy.
     - The sweep cells sweep_nest_two, sweep_nest_deep, sweep_a_nest and
       sweep_nest_cap (drc, lvs, pex, ``auctile check``), the nesting
       tests of tests/test_composite.py and the nested cases of
       tests/test_check.py. ``input_comparator`` holds ``in_boost``.
   * - 2
     - One net a track: the middle channel of comparator_n carried 13
       tracks.
     - Nets whose met3 spans keep 0.4 um apart share a track, filled from
       the left edge inside the order that the verticals ask. Each channel
       is as tall as its tracks.
     - tests/test_composite.py, the track cases just inside and just past
       the spacing, in both orders of the nets.
   * - 3
     - Every channel side had a 0.6 um via3 step.
     - A side without a met4 pin lands in met2 directly.
     - tests/test_composite.py, sweep_comp_cap against
       sweep_comp_two_rows.
   * - 4
     - Row orders had been chosen by hand.
     - ``python -m auctile.floorplan`` searches them by annealing, a fixed
       count of steps from a fixed seed. comparator_p and
       input_comparator take its rows, and for comparator_n it found none
       better.
     - tests/test_floorplan.py.
   * - 5
     - cmp_p_bias, cmp_n_bias and in_bias are single rows up to 40 um
       wide.
     - Not folded. Each has a group of odd count (3, 5 and 3 units), which
       no two-row map holds common-centroid. Three-row mirrors of the same
       devices, built outside CI from revision 43c1261, came out 22 to 43%
       narrower but 157 to 236% larger, because of the mirror's dummy rows
       and tap strips.
     - None, a design run.
   * - 6
     - The gap between instances was 2.0 um.
     - Each pair of neighbours keeps the least gap that the rules ask
       between their nearest shapes, layer by layer, and so do rows across
       an empty channel, the landing bands and the trunks.
     - tests/test_composite.py (the gaps of sweep_comp_wide8, the rule
       cases in both orders) and drc of every composite.
   * - 7
     - The readme allowed 2 to 8 switch fingers in a ladder, and the
       loader refused an odd count.
     - The readme says an even count of 2 to 8.
     - tests/cases/ladder/switch_fingers_odd.yaml.
   * - 8
     - A random draw of composites (seeds 2214 and 2215, ten each) gave
       six cells that the loader accepted and whose resistance extraction
       failed in pex, each holding a p-tap ring on a VSS that was no port.
       Magic names that net node 0.
     - The loader refuses a composite whose p-tap rail is no port, naming
       the field ports.
     - tests/test_composite.py with tests/cases/composite/inner_substrate.
   * - 9
     - The first searched rows of input_comparator put O2 on tracks beside
       X and REF (3.2 and 6.2 fF in the extraction). In the sign-off run of
       revision 3267846 the offsets reached 42 to 135 mV and CMP did not
       trip at the high level.
     - ``apart`` keeps X and REF out of every channel of the nets that
       swing or switch while they hold, and the rows were searched under
       it.
     - The apart cases of tests/test_composite.py and the offset rows.
   * - 10
     - With X and REF apart, the sign-off run of revision 233088e still
       failed the offset rows on 30 of 201 samples, where CMP rose at the
       release. O1 and O2 lay beside the clocks N3, P2, PHI1 and PHI1B
       (1.5 to 5.4 fF each), and the sample tt, 1.62 V, seed 3 met the
       rows once those six capacitors were taken out of its extracted
       netlist (outside CI). Keeping them off neighbouring tracks alone
       left O2 beside N3 and P2 on neighbouring trunks (5.9 and 5.0 fF)
       and VAZ beside PHI2 (8.7 fF), and four of twelve samples still
       failed.
     - ``spaced`` keeps O1, O2 and VAZ off the tracks and trunks beside
       the clocks and CMP, and VAZ off those beside O1 and O2.
     - The spaced cases of tests/test_composite.py and the offset rows.
   * - 11
     - With X and REF apart and the clocks spaced, the sign-off run of
       revision 8896f43 met the offset rows but failed delay_1lsb: CMP
       took 22.6 ns at 1 LSB at ss_hot and 24.1 ns at ss, -40 C, 1.62 V.
       O2 ran in two channels with a trunk (35 fF of wiring against 19 fF
       before the repair), and CMP's port ran up a trunk beside those of
       IREF and N3 (9.8 and 7.5 fF).
     - ``local`` keeps O1 and O2 in one channel with no trunk, IREF joins
       the nets spaced from the clocks and CMP, and the rows were searched
       under these rules. The buffer sits in the top row, so CMP leaves
       from the top channel.
     - The local cases of tests/test_composite.py and the delay rows.
   * - 12
     - comparator_p as a composite of its pair, mirror and buffer with a
       sub-composite of its second pair over its bias came to 3,158 um2,
       more than the flat rows.
     - Not kept.
     - None, a design run.
   * - 13
     - The comparators are larger than the targets of the composite
       repair (comparator_p 1,700 um2, comparator_n 3,000 um2,
       input_comparator 6,000 um2). comparator_p's instances alone take
       1,562 um2, and input_comparator's 4,535 um2, which leaves 9% and
       32% for channels and gaps.
     - Listed under ``plan:case:comparator_area`` with the figures.
     - The area table of the readme.

9 Cases of the sawtooth loop
----------------------------

Finding 15 of the review of the revision and the cases met while building
``saw_loop`` are listed in the following table. The figures come from the
sign-off run named in section 7 of the datasheet unless a case names
another run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Case
     - Action
     - Covered by
   * - 1
     - Finding 15: ``bias`` and bias_mirror sit inside ``saw_loop``, so
       the window and input comparators of ``ramp_adc`` would have no
       tail or reference current.
     - ``saw_loop`` brings out VBP, ITL, ITH and ITI. The loop's benches
       end ITL, ITH and ITI in 0.6 V sources, and the loop current row
       takes their currents out.
     - lvs of ``saw_loop``. lvs and the benches of ``ramp_adc`` are
       planned.
   * - 2
     - With 16 units of C_SAW the extracted loop ran at 2.14 us at tt (C
       extraction), 2.22 us with wiring resistance, and its window held
       291 counts. The wiring on ``vsaw`` is 240 fF in the loop.
     - ``auctile.sizing`` sizes C_SAW with the loop's extracted wiring and
       the gates and coupling that ``ramp_adc`` adds, 2.77 pF, which is 13
       units. The loop alone runs at 1.77 us with 238 counts, and
       ``ramp_adc`` is expected near 1.9 us.
     - tests/test_sizing.py (saw_cap draws the sized count), the period
       row.
   * - 3
     - An RC extraction of ``saw_loop`` holds 17,875 resistors, and 3 us
       of the ramp took over 7 minutes.
     - ``saw_loop``, ``bias`` and ``saw_source`` are extracted with C
       only. On the 13-unit loop at tt the RC extraction ran 1.1% slower
       (1.787 against 1.768 us) with the same DNL and INL within 0.02 LSB
       (ngspice on the ramp deck outside CI).
     - None in CI. The figures are recorded here.
   * - 4
     - The counter's clock runs free of the ramp. A 62.2-count window
       holds 62 or 63 clock edges by phase, and with 63 every code is one
       count wide, so one phase can pass a window that fails at another.
       With 62 edges the counter as built misses code 31 (DNL -1 LSB)
       rather than narrowing code 62.
     - The counting loop scores eight clock phases spread over one period
       and reports the extremes.
     - tests/test_counting.py.
   * - 5
     - A cascode bias from a PMOS diode into a resistor would draw about
       2 uA in power-down.
     - The diode's current is sunk by an NMOS mirror fed from group S of
       bias_mirror, which PD turns off with the reference.
     - The loop_powerdown stretch row at every corner.
   * - 6
     - A start-up pull-up gated by PD with L = 8 um made a row 123 um
       long.
     - The weak pull-up hangs from PDB and is gated by VG, so it is off
       in power-down and nearly off once the follower conducts.
     - The startup row, eight cases at each corner.
   * - 7
     - Without a capacitor on VG the schematic loop had 50 to 54 degrees
       of phase margin at the corners.
     - Group D of bias_load is a gate capacitor on VG, its drain tied to
       VSS by the composite. The extracted margin is 66.7 to 67.6 degrees.
     - The bias_phase_margin row.
   * - 8
     - In power-down the reset comparator's output rests high at tt, so
       SAW_RE is parked high, not low, and holds C_SAW at 0 V.
     - Open. The starved stages of reset_delay cannot drive high with VBP
       at VDD, so a PD gate in reset_delay or a PD input on
       ``comparator_n`` is needed.
     - ``plan:case:powerdown_reset``.
   * - 9
     - reset_delay draws and netlists the pull-ups of its starved stages
       at the starve width (1.5 um) where its description gives 0.84 um.
       The peer netlist, written from the description, ran 0.16% faster.
     - Open. Layout and netlist agree, so lvs passes.
     - ``plan:case:starved_pullup_width``, tests/test_peer.py.
   * - 10
     - The period misses its row at every low R and C crossing (1.29 to
       1.45 us) and at ff, 125 C, 1.62 V with high R and C (2.42 us). The
       period at high R and C is 1.66 times that at low R and C, against
       the row's 1.5, so no choice of C_SAW alone fits both.
     - Listed under ``crossings:`` in signoff/pending. The remedy is a
       bias whose R_B is a switched MIM unit clocked from CLK_CNT.
     - doc/crossings.rst, tests/test_crossings.py.
   * - 11
     - The window followed VDD, so inputs from 0.90 to 1.0 V read 63 at
       1.62 V and 0.20 to 0.22 V read 0 at 1.98 V.
     - The ladder hangs from VREF through ladder_switch, and
       comparator_n's common resistor grew to 70.8 kOhm.
     - The input_range rows.
   * - 12
     - The comparators have no PD input, and in power-down
       input_comparator alone draws microamps at ff and 1.98 V against the
       block's 100 nA stretch row.
     - Open. Each comparator needs a PD input.
     - ``plan:case:powerdown_comparators``.
