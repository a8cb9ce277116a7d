# auctile

auctile is a library of SKY130 1.8 V layout primitives for analog blocks. Each cell is described by one YAML file in `cells/`, from which auctile writes a SPICE subcircuit with its own netlister and a GDS layout with its own tiler, drawn in klayout.db from the PDK's layer rules. The library is proved on `ramp_adc`, a 6-bit single-slope ADC whose ramp is the sawtooth clock loop of a converter controller.

## 1 Cells

The cells built so far are listed in the following table.

| Cell | Primitive | Contents |
|---|---|---|
| `pair_n` | diffpair | NMOS input pair of `comparator_n`, ABBA with end dummies, p-tap ring |
| `pair_p` | diffpair | PMOS input pair of `comparator_p`, ABBA with end dummies, n-well ring |
| `bias_mirror` | mirror | PMOS mirror of the bias, 23 units of 1 uA and two dummies in a 5 x 5 common-centroid map, dummy ring, n-well ring. Its group S feeds the cascode bias of `saw_source` |
| `saw_cap` | cap_array | C_SAW, 13 MIM units of 10 x 10 um in a 3 x 5 map with two dummies inside and its dummy ring, p-tap ring |
| `reset_delay` | inverter_chain | reset one-shot, six stages of which two are starved from VBP, driver and the reset switch on SAW, p-tap ring |
| `threshold_ladder` | ladder | 24 res_high_po units of 3.33 kOhm under the controller's reference VREF with taps VL (4 units), VH (20), VAZ (21) and VR (22), R_B of 12 units, end dummies, n-well ring |
| `ladder_switch` | diffpair | PMOS power-down switch from VREF to the ladder's top, its well on VREF |
| `comparator_p` | composite | PMOS-input comparator for V_SAW_L, `pair_p` into the res_high_po loads `cmp_p_load` over the NMOS diode of `cmp_p_bias`, a second stage of `cmp_p_pair2`, `cmp_p_mirror` and `cmp_p_bias`, and `cmp_low_buffer` |
| `comparator_n` | composite | NMOS-input comparator for V_SAW_H and V_SAW_R, `pair_n` into the res_high_po loads `cmp_n_load` under the switched common resistor `cmp_n_common`, a second stage of `cmp_n_pair2`, `cmp_n_mirror` and `cmp_n_bias`, and `cmp_low_buffer` |
| `in_boost` | composite | clock boosts of the input switches (`in_boost_*`, `in_gate_*`, `in_top_*`) with the input mux `in_mux`, so that the lifted gates and top plates stay inside it |
| `input_comparator` | composite | auto-zeroed input comparator, the `in_*` cells, among them the coupling capacitor `in_coupling`, the hold capacitor `in_reference` and `in_boost`, with `cmp_buffer` |
| `bias_pair`, `bias_load`, `bias_follower` | diffpair | PMOS input pair of the bias OTA, its NMOS mirror load with the PD inverter's pull-down and a gate capacitor on VG, and the NMOS follower |
| `bias_start_n`, `bias_start_p`, `bias_start_w` | diffpair | start-up sense and injector, power-down pull-downs, the VBP park and PD inverter pull-up, and the weak start-up pull-up |
| `bias` | composite | reference current: the OTA forces the ladder's VL across its R_B chain through the follower into `bias_mirror`, with start-up and power-down |
| `saw_mirror`, `saw_cascode`, `saw_bias_p`, `saw_bias_n` | mirror, diffpair | the two I_SAW units with their dummy ring, their cascodes, and the cascode bias (a long PMOS diode on an NMOS sink fed from `bias_mirror`) |
| `saw_source` | composite | cascoded PMOS source of I_SAW |
| `saw_loop` | composite | the sawtooth clock loop: `threshold_ladder` with `ladder_switch`, `bias`, `saw_source`, `saw_cap`, `comparator_n` as the reset comparator at VR, and `reset_delay` |

The comparators are described in the ramp_adc datasheet, section 1 (Comparators), and the loop in its section 8 (Sawtooth loop). The parts of the design that are not built yet are listed under `plan:` in `signoff/pending`.

A primitive's `pattern` is either an explicit map of rows or a named pattern. `ABBA` builds one common-centroid row from the groups' unit counts, and `interdigitated` (mirror arrays only) spreads each group evenly along one row. One group may have an odd count, and it takes the centre. In an explicit map every group's centroid must lie at the array's centre in both directions, so a map of an even number of rows holds no group of odd count. Arrays of more than one row get a tap strip between rows, so that every diffusion stays within latch-up reach of a tap contact.

An NMOS array sits on VSS in a p-tap ring and a PMOS array in an n-well ring on VDD. A PMOS diffpair may instead have its well on any of its port nets, for devices whose diffusions rise above VDD, such as those on the top plate of a bootstrapped switch's capacitor, or that hang from a lower supply, such as the ladder's switch on VREF. The rail is then the body of every device, the net of the ring and the gate net of the end dummies, and it may also be the common source or a drain. A unit gated by the rail is refused in every array, because it would never turn on and the layout checker could not tell its gates from the dummies'.

The loader accepts the ranges of the MOS arrays (diffpair and mirror) in the following table and refuses anything else with the file, the field and the reason.

| Field | Range |
|---|---|
| `unit.w` | 0.42 to 10 um, on the 5 nm grid |
| `unit.l` | 0.15 to 10 um, on the 5 nm grid |
| `unit.fingers` | even, 2 to 16 |
| `dummies` | 1 or 2 |
| `pattern` | up to 16 units a row, one row for a diffpair, up to 16 rows for a mirror |
| `groups` | up to 4 for a diffpair, each gated by a net other than the rail |
| `ring`, `rail` | `ptap` with VSS for nfet_01v8, `nwell` with VDD for a pfet_01v8 mirror, `nwell` with any port net for a pfet_01v8 diffpair |

A `cap_array` places cap_mim_m3_1 units on one grid with 1.5 um between plates. Each group's top plates are strapped on met4 through the channels between rows, every bottom plate lies on one met3 sheet, and each dummy's top plate is tied down to the VSS met3 beside it. A signal bottom sheet lies inside a met3 frame on VSS and is led out by a 0.4 um met3 strip, which carries its label, through a slot in the frame's top side. The slot takes the column gap left of the map, widened to 3.2 um so that the strip keeps Magic's 1.34 um (capm.11) from the dummy plates on both sides. The loader accepts the ranges in the following table.

| Field | Range |
|---|---|
| `unit.w`, `unit.l` | 2 to 30 um, on the 5 nm grid |
| `pattern` | up to 8 units a row and 8 rows, common-centroid, `.` for a dummy inside the map when the bottom net is VSS |
| `groups` | 1 or 2, each with its own top net, all on one bottom net |
| `dummies` | 1 or 2 rings |
| `ring`, `rail` | `ptap` and `VSS` |

A `ladder` places equal res_high_po units upright in one row per chain, joined in series by li at alternating ends, with end dummies on the rail. A tap at position k is the node k units above the chain's bottom net. A unit's W is the poly width under the poly resistor marker (66/13) and its L is the marker's length, as Magic extracts them. A chain may end in a PMOS power-down switch at its top, which needs an n-well ring, and the resistors then share that well. The loader accepts the ranges in the following table.

| Field | Range |
|---|---|
| `unit.w` | 0.35, 0.69, 1.41, 2.85 or 5.73 um |
| `unit.l` | 0.51 to 20 um, on the 5 nm grid |
| `chains` | 1 to 4, each of 1 to 64 units, with up to 8 taps at distinct positions |
| `switch` | one a cell, w 0.42 to 10 um a finger, l 0.5 to 2 um, an even count of 2 to 8 fingers |
| `dummies` | 1 or 2 at each end of a row |
| `ring`, `rail` | `ptap` with VSS, or `nwell` with VDD |

An `inverter_chain` draws its NMOS pull-downs in one row and its PMOS pull-ups in an n-well above them, with an n-tap strip joined to the well supply, all inside one p-tap ring. A starved stage's pull-up shares its diffusion with a PMOS current source biased from the starve gate, so the node between them holds no contact. Only odd stages may be starved, so only the falling edge of the output is delayed. The last stage is the driver, and an optional NMOS switch with its source on the rail is gated by the output. `starve` and `switch` may be left out. The loader accepts the ranges in the following table.

| Field | Range |
|---|---|
| `nmos`, `pmos` | w 0.42 to 2 um, l 0.15 to 1 um, 2 or 4 fingers |
| `starve` | w 0.42 to 2 um, l 0.5 to 2 um, 2 or 4 fingers |
| `stages` | an even count from 2 to 8, each of 1 to 8 units |
| `switch` | w 0.42 to 10 um, l 0.15 to 1 um, 2 or 4 fingers |
| `ring`, `rail`, `supply` | `ptap`, the ring's net and the well tap's net |

A `composite` places instances of other described cells in rows and routes their nets in channels. The rows are written top row first and stacked bottom-up, with a channel below, between and above them. The instances of a row are placed left to right and bottom-aligned, and each keeps its own guard ring, so the composite draws no device and no ring. A pin is the met3 or met4 label of a sub-cell port. It escapes on its own layer straight up or down into a channel, up unless its net already uses the channel below, changes down to met2 in a landing band beside the row, and meets its net's met3 track. A met4 pin steps down to met3 through a via3 first, and a channel side with no met4 pin has no via3 step. Tracks are ordered so that a met2 vertical from the row below never overlaps one from the row above, and within that order nets whose met3 spans keep 0.4 um apart share a track, filled from the left. Each channel is as tall as its tracks. A net in more than one channel gets a met2 trunk left of the rows. The netlist holds one instance line per instance, and the sub-cells' subcircuits come from their own netlists.

Neighbours in a row keep the least gap that the rules ask between their nearest shapes, taken layer by layer from each sub-cell's sides, and rows across an empty channel do the same. The rules used are listed in the following table. A layer outside the table keeps 1.34 um from itself.

| Layers | Spacing | Rule |
|---|---|---|
| nwell to nwell | 1.27 um | nwell.2a, wells on any nets |
| diff or tap to diff or tap | 0.27 um | difftap.3 |
| diff or tap to nwell | 0.34 um | difftap.9, taps included |
| nsdm to nsdm, psdm to psdm | 0.38 um | nsdm.1, psdm.1 |
| poly, npc, li | 0.21, 0.27, 0.17 um | poly.2, npc.2, li.3 |
| met1, met2 | 0.28 um | m1.3ab, m2.3ab |
| met3, met4, stubs included | 0.4 um | m3.3cd, m4.5ab |
| capm to capm, capm to met3 | 0.84, 0.5 um | capm.2a, capm.11 |
| MIM bottom plate to met3 | 1.34 um | capm.2b_a, at Magic's value |
| rpm to rpm | 0.84 um | rpm.2 |
| pin to pin | 0.8 um | landings of one side |

A composite may hold composites, so a block is a hierarchy of rows. Every port of a composite is brought to a met3 pin on an edge and labelled there, once. A port with a track in the channel above the top row leaves at the x of one of its own landings up to the top edge, one in the channel below the bottom row leaves down to the bottom edge, and any other port runs up its trunk to the top edge. A holder lands on these pins as on any other. Cells are linked and drawn in dependency order, whatever their names. A composite reports the net of the p-tap rings below it, so that its holder's substrate rule sees through it, and that net must be one of its ports, because Magic extracts an unlabelled substrate as node 0 and its resistance extraction then fails. The loader accepts the ranges in the following table.

| Field | Range |
|---|---|
| `instances` | cells of any primitive, composites included, every port of the sub-cell mapped once, 128 sub-cell ports in all at most, no composite holding itself through others |
| `rows` | 1 to 8, each of 1 to 8 instances, every instance in exactly one row |
| nets | upper-case names of up to 32 characters, each joining two pins or more unless it is a port |
| p-tap rails | one net for every p-tap ring below the composite, because they share the substrate, and that net a port |
| n-well rails | any net, because the gap keeps wells 1.27 um apart |
| `apart`, `spaced` | optional, each a list of pairs of non-empty lists of the cell's nets, no net in both lists of a pair |
| `local` | optional, a non-empty list of the cell's nets |

A composite may keep nets apart, for nodes that float or sit at a high impedance beside nets that swing. Each entry of `apart` is a pair of net groups, and no channel carries a net of both. Each entry of `spaced` is a pair of net groups whose nets never run on neighbouring tracks where their spans overlap, and whose trunks keep an empty slot between them. A net that would run beside one of the other group waits for a later track, and a track left empty that way stays as a spacer. The nets listed under `local` stay in one channel with no trunk, and a port among them must have its pin in the channel of its edge. `input_comparator` keeps X and REF out of every channel of the nets that swing or switch while they hold, O1, O2, VAZ and IREF off the clocks' tracks and trunks, and O1 and O2, which set its delay, local.

The checks against the sub-cells run once every cell file is read. They also refuse a pin with no clear way up or down, such as the signal bottom sheet of a `cap_array` inside its VSS frame, and two nets whose tracks would each have to lie below the other, because the router draws no doglegs.

The sweep cells in `tests/cases/sweep` span these ranges and are signed off with the design's cells. Among them `sweep_nest_two` holds two composites, `sweep_nest_deep` is three levels deep, `sweep_a_nest` holds a composite whose name sorts after its own, and `sweep_nest_cap` has a composite beside a `cap_array` in one row. The layout checker's composite rule follows the hierarchy into every composite below the one checked.

`python -m auctile.floorplan CELL --steps N --seed S` searches the row order of a described composite by annealing from its own rows, a fixed count of steps from a fixed seed, and prints the best rows with their box. The rows of `comparator_p`, `in_boost` and `input_comparator` are the best it found (seed 1 and 3,000 steps for `comparator_p`, the same at revision 3267846 for `in_boost`, and seed 5 and 3,000 steps for `input_comparator` under its `apart`, `spaced` and `local` rules), and for `comparator_n` it found none better than the rows it has.

### 1.1 Area of the composites

The comparators' boxes before and after the composite repair are listed in the following table, in um2. Each box is signoff's area figure. The earlier figures come from the sign-off run at revision 62fb125 and the later ones from the sign-off run at revision d6f982d on 2026-12-22, except the rows of `comparator_n` and `saw_loop`, which come from the sign-off run at revision 23580d0 on 2026-12-23. The ratio is the box over the sum of the boxes of the cell's own instances, and for `input_comparator` and `saw_loop`, which hold composites, the sum of their primitive cells' boxes is given too. The targets are those of the composite repair.

| Cell | Before | Box | Instances | Ratio | Primitive cells | Target |
|---|---|---|---|---|---|---|
| `comparator_p` | 3,261 | 2,805 | 1,562 | 1.80 | 1,562 | 1,700 |
| `comparator_n` | 3,532 | 2,994 | 1,954 | 1.53 | 1,954 | 3,000 |
| `in_boost` | | 3,557 | 1,985 | 1.79 | 1,985 | |
| `input_comparator` | 15,693 | 11,062 | 6,107 | 1.81 | 4,535 | 6,000 |
| `bias` | | 5,708 | 2,834 | 2.01 | 2,834 | |
| `saw_source` | | 1,622 | 838 | 1.93 | 838 | |
| `saw_loop` | | 26,175 | 16,989 | 1.54 | 12,292 | |

The loop's cells were first built at revision 17b64f6, with row orders from `python -m auctile.floorplan` (seed 1, 2,000 to 3,000 steps), and their boxes are those of the sign-off run of the ramp_adc datasheet, section 7. The architecture's target of about 4,000 um2 for the bias, the I_SAW source, bias_mirror, the delay chain and the phase logic is not met: `bias` alone takes 5,708 um2, of which bias_mirror is 1,611 um2.

`comparator_n` meets its target. `comparator_p` and `input_comparator` do not, and `input_comparator`'s box is 1.81 times its instances' boxes against 1.8, so they are listed in `signoff/pending`. The instances of `comparator_p` alone take 92% of its target, and the primitive cells of `input_comparator` 76% of its own. The best rows of `input_comparator` found without the rules that keep X, REF, O1, O2, VAZ and IREF away from the nets that swing came to 9,367 um2 at revision 3267846, and failed the offset rows (ramp_adc design review, section 8).

## 2 Hand checks

The ladder and C_SAW are simulated in ngspice at tt from the netlists in `netlist/` and compared with hand figures from the PDK's typical parameters in `tests/test_handcheck.py`, within 2%. A unit of res_high_po is taken as the body's sheet resistance (325 ohm/sq) over its effective width and length plus the head resistance (345.8 ohm um over the effective width plus 0.156 um). A cap_mim_m3_1 unit is taken as 2 fF/um2 of plate area plus 0.15 fF/um of perimeter. The figures in the following table come from one run of these decks on 2026-12-23, after the ladder was hung from VREF, in ngspice 45 with the PDK's combined model library. Each chain's top is held at 1.2 V and the ring at 1.8 V.

| Figure | Simulated | Hand | Deviation |
|---|---|---|---|
| 24-unit chain | 79,831 ohm | 79,927 ohm | -0.12% |
| R_B, 12 units | 39,916 ohm | 39,964 ohm | -0.12% |
| VL / VREF | 0.16667 | 0.16667 | 0.00% |
| VH / VREF | 0.83333 | 0.83333 | 0.00% |
| VAZ / VREF | 0.87500 | 0.87500 | 0.00% |
| VR / VREF | 0.91667 | 0.91667 | 0.00% |
| C_SAW, 13 units | 2.6786 pF | 2.6780 pF | +0.02% |

The power-down switch is the cell `ladder_switch`, outside the ladder, so the deck holds no switch and the taps fall on their hand ratios. The same tests run the netlists with every unit one grid step either side of 2% off its hand figure, and require the check to pass and to fail.

### 2.1 Input pair gm and offset

The gm/ID tables in `auctile/tables` come from ngspice sweeps at tt and 27 C of one nfet_01v8 and one pfet_01v8 of W = 5 um, nf = 1, at |VDS| = 0.6 V, and `make gmid` regenerates them. Each length keeps its longest run of rows in which gm/ID falls as |VGS| rises, because leakage flattens gm/ID at the lowest |VGS| and the pfet model has a shallow bump in it at 0.15 and 2 um. The rows kept are listed in each file's header. `auctile/sizing.py` reads a pair's gm/ID from the table at its current density and predicts gm as gm/ID times ID. `tests/test_sizing.py` compares that with ngspice's gm of one side of the input pair of `input_comparator` (4 instances of 2 by 0.5 um at 6 uA, VDS held at 0.6 V by a servo on the gate) within 15%. It compares the offset sigma from the kit's threshold mismatch, sqrt(2) sigma(VT), with 40 samples of the same pair in one op of the kit's tt_mm section (seed 40) within a factor of 1.5. The figures in the following table come from one run of `tests/test_sizing.py` on 2026-12-22, in ngspice 45 with the PDK's combined model library.

| Figure | Device | Simulated | Table or hand | Deviation |
|---|---|---|---|---|
| gm | nfet_01v8 | 117.55 uS | 118.62 uS | +0.9% |
| gm | pfet_01v8 | 82.68 uS | 83.68 uS | +1.2% |
| Offset sigma | nfet_01v8 | 3.042 mV | 3.049 mV | +0.2% |
| Offset sigma | pfet_01v8 | 4.258 mV | 4.141 mV | -2.7% |

### 2.2 Offset of the input comparator after auto-zero

`auctile/sizing.py` also predicts the offset sigma of `input_comparator` at its input: the second stage's offset sigma (its pair and its PMOS mirror, 6.53 mV) over the gain from VIN to O1. That gain is the first stage's gain from the tables (36.7) times the coupling ratio (0.437), divided by the Miller factor of the 4.5 fF from O1 onto X, 5.18 in all, which gives 1.26 mV. The 40 samples of each offset row in the sign-off run at revision 62fb125 on 2026-12-22 gave sigmas of 1.39 to 1.59 mV, at tt, ss_hot, ff_cold and ff at 125 C, all at 1.62 V. `tests/test_sizing.py` holds each of them within a factor of 1.5 of the hand figure, from the sigmas recorded in `tests/cases/sizing/offset_sigma.csv`.

## 3 Reset pulse

The bench `benches/reset.sp` biases `bias_mirror` with 5 uA, starts SAW at V_SAW_R (1.1 V) on `saw_cap`, and gives `reset_delay` a 2 ns input pulse, which stands for the shortest high time of the reset comparator. The pulse must outlast the discharge of C_SAW to V_SAW_R exp(-5), 0.7% of V_SAW_R, or the next ramp starts above VSS by more than that and the count start moves. The derived row `reset_pulse` therefore holds the pulse width over the time from the pulse's rising edge to that level at 1 or more at every corner. The figures of the extracted netlists in the following table come from `signoff sim signoff/ramp_adc.toml reset` on the cells of revision 0da3a0c, on 2026-12-23, with bias_mirror extracted with C only.

| Corner | Pulse | Discharge to exp(-5) | Ratio | SAW at the pulse's end |
|---|---|---|---|---|
| tt | 41.3 ns | 2.59 ns | 16.0 | -2.2 mV |
| ss_hot | 39.8 ns | 3.42 ns | 11.6 | -1.9 mV |
| ff_cold | 42.8 ns | 2.05 ns | 20.9 | -2.4 mV |

The pulse narrows by 7% from ff_cold to ss_hot, because the starved stages are set by the mirror's current, while the switch's discharge time grows by 67%.

## 4 Setting up and running

The project needs the SKY130 PDK under `$PDK_ROOT`, KLayout, Magic, Netgen and ngspice, and the sign-off command `signoff`, which judges what the project builds. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

On a fresh machine, the first command below sets up the Python environment and builds every view, and the second passes the tests.

```
make
make test
```

Further targets are listed in the following table.

| Target | Action |
|---|---|
| `make check` | layout checker on the merged layouts (guard rings, well taps, dummies, MIM dummy rings, resistor bodies and taps against `netlist/`, composites' own shapes) |
| `make test-check` | the layout checker's tests alone, the command of its planted faults |
| `make signoff` | `signoff run signoff/ramp_adc.toml` |
| `make update-netlists` | copies the built netlists to `netlist/` |
| `make mc` | the offset bench with 500 seeds at each corner at 1.62 V, outside CI, summed up in the report "Input comparator offset over many seeds" in `doc/` |
| `make crossings` | the loop's benches at the crossings of the binding range outside the signed-off corners, outside CI, with `signoff/crossings.toml`, reported in `doc/crossings.rst` |
| `make gmid` | regenerates the gm/ID tables in `auctile/tables` |
| `make clean` | removes `build/` |

Built files go to `build/`. The netlists in `netlist/` are generated and committed, and sign-off holds them equal to the ones just built.

### 4.1 Random composites

A held-out sample of composites is drawn, built and signed off outside CI by `auctile.draw`, for example:

```
python -m auctile.draw --seed 2214 --count 10 --out build/draw/2214
```

Each sample is drawn from `random.Random(seed)` alone, so a seed always gives the same cells. A cell `draw_SEED_INDEX` holds 2 to 8 instances of the primitive cells of `cells/` and `tests/cases/sweep` in 1 to 4 rows. The sweep cells over 1,900 um2 or 90 um on a side are left out. All p-tap rails are on VSS, each n-well rail is on VDD or another net, a net of one pin is a port, and the ports of one instance are on distinct nets. With `--nested`, ten more cells hold drawn composites: one holds two, one is three levels deep, one holds a composite whose name sorts after its own, and one has a composite beside a `cap_array` in a row. VSS is a port of every composite that holds a p-tap ring, as the loader asks. Signoff runs on `--jobs` cores, 4 at most.

Each drawn file is loaded on its own, with any drawn composites it holds. A refused file is moved to `refused/` with its message, and the rest are built with the design and sweep cells. If the build fails, each cell is built alone to find the one that fails. The folder is laid out as in the following table.

| Path | Contents |
|---|---|
| `cells/` | drawn descriptions that load |
| `refused/` | descriptions that the loader refused |
| `unbuilt/` | descriptions that load but do not build |
| `build/` | netlists and layouts of the library and the sample |
| `signoff.toml` | `kind`, `kit` and a `[library]` of the built cells |
| `signoff/` | report and logs of `signoff run --only drc,lvs,pex` |
| `check.log` | `python -m auctile check` on the built cells |
| `summary.json` | drawn, refused, clean and missed cells |

A composite's netlist holds its own instance lines only, and its sub-cells are not listed in the sample's configuration, so each cell's `schematic` names the netlists of every cell under it. signoff is run from the project root, where the configuration's paths start. Paths outside the project are written in full, and a configuration under `/tmp` is accepted. A cell that the loader accepts but that fails drc, lvs, pex or the layout checker, or whose build fails, is a miss, and the command then exits 1.
