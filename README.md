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
| `make signoff` | `signoff run signoff/ramp_adc.toml` |
| `make update-netlists` | copies the built netlists to `netlist/` |
| `make clean` | removes `build/` |

Built files go to `build/`. The netlists in `netlist/` are generated and committed, and sign-off holds them equal to the ones just built.
