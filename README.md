# auctile

auctile is a library of SKY130 1.8 V layout primitives for analog blocks. Each cell is described by one YAML file in `cells/`, from which auctile writes a SPICE subcircuit with its own netlister and a GDS layout with its own tiler, drawn in klayout.db from the PDK's layer rules. The library is proved on `ramp_adc`, a 6-bit single-slope ADC whose ramp is the sawtooth clock loop of a converter controller.

## 1 Cells

The cells built so far are listed in the following table.

| Cell | Primitive | Contents |
|---|---|---|
| `pair_n` | diffpair | NMOS input pair of `comparator_n`, ABBA with end dummies, p-tap ring |
| `pair_p` | diffpair | PMOS input pair of `comparator_p`, ABBA with end dummies, n-well ring |
| `bias_mirror` | mirror | PMOS mirror of the bias, 25 units of 1 uA in a 5 x 5 common-centroid map, dummy ring, n-well ring |

The parts of the design that are not built yet are listed under `plan:` in `signoff/pending`.

A primitive's `pattern` is either an explicit map of rows or a named pattern. `ABBA` builds one common-centroid row from the groups' unit counts, and `interdigitated` (mirror arrays only) spreads each group evenly along one row. One group may have an odd count, and it takes the centre. Arrays of more than one row get a tap strip between rows, so that every diffusion stays within latch-up reach of a tap contact.

The loader accepts the ranges in the following table and refuses anything else with the file, the field and the reason.

| Field | Range |
|---|---|
| `unit.w` | 0.42 to 10 um, on the 5 nm grid |
| `unit.l` | 0.15 to 10 um, on the 5 nm grid |
| `unit.fingers` | even, 2 to 16 |
| `dummies` | 1 or 2 |
| `pattern` | up to 16 units a row, one row for a diffpair, up to 16 rows for a mirror |
| `groups` | up to 4 for a diffpair |

The sweep cells in `tests/cases/sweep` span these ranges and are signed off with the design's cells.

## 2 Setting up and running

The project needs the SKY130 PDK under `$PDK_ROOT`, KLayout, Magic, Netgen and ngspice, and the sign-off command `signoff`, which judges what the project builds. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

On a fresh machine, the first command below sets up the Python environment and builds every view, and the second passes the tests.

```
make
make test
```

Further targets are listed in the following table.

| Target | Action |
|---|---|
| `make check` | layout checker on the merged layouts (guard rings, dummies) |
| `make test-check` | the layout checker's tests alone, the command of its planted faults |
| `make signoff` | `signoff run signoff/ramp_adc.toml` |
| `make update-netlists` | copies the built netlists to `netlist/` |
| `make clean` | removes `build/` |

Built files go to `build/`. The netlists in `netlist/` are generated and committed, and sign-off holds them equal to the ones just built.
