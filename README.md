# Rickl

Rickl is a Python library of SKY130 layout primitives and the RF-harvesting blocks built from them. The first blocks are the zero-threshold NMOS voltage multiplier (`rectifier`) and the power-on and wake-up detector (`detector`) of a passive UHF tag. Every layout is drawn by the project's own klayout.db code and every schematic is an xschem schematic, and LVS compares the two. The rectifier's schematic, symbol and layout are all written from one parameter file under cells/sizes/.

The library so far holds the native diode, the guard ring, the MiM capacitor array, the poly-resistor string and the PNP array, each with a reference cell, and the rectifier built from the first three:

| Cell | Contents | Ports |
|---|---|---|
| `native_diode` | sky130_fd_pr__nfet_03v3_nvt, two 3 um fingers at l = 0.9 um, gates strapped to the drain, with its own substrate tap | `a`, `k`, `b` |
| `native_diode_ring` | `native_diode` inside the p-tap guard ring | `a`, `k`, `vss` |
| `mim_array` | four 11 um x 11 um sky130_fd_pr__cap_mim_m3_1 units in parallel, about 1 pF | `top`, `bot` |
| `poly_string` | 60 straight sky130_fd_pr__res_xhigh_po segments of 0.35 um x 58.75 um in series, one R1 of the detector's divider (about 26 MOhm), with a tap after 10 segments, inside the p-tap guard ring | `p`, `n`, `t10`, `vss` |
| `pnp_array` | 3 x 3 sky130_fd_pr__pnp_05v5 units of 0.68 um inside the p-tap guard ring, the centre unit on `e1` and the eight around it on `e8` | `e1`, `e8`, `b`, `c` |
| `mos_<model>` | one fingered transistor of each model that the detector uses (nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt, nfet_05v0_nvt, nfet_g5v0d10v5, pfet_g5v0d10v5), with its own body tap | `d`, `g`, `s`, `b` |
| `rectifier` | the 15-stage zero-threshold multiplier, built from the cells above inside one guard ring, from cells/sizes/rectifier.toml | `rf`, `out`, `vss` |
| `detector` | the power-on and wake-up detector: PNP reference and poly divider on the rail, two comparators of 1.8 V devices on a clamped local supply, output stage on the rail, schematic and layout written from `Detector()`, inside one guard ring | `vdd`, `valid`, `vss` |

Each block also has a Verilog-A model under veriloga/ for system simulation, with parameter sets fitted to extracted runs (user guide, Behavioural models).

cells/sizes/rectifier_s21.toml gives a 21-stage rectifier for a higher rail and cells/sizes/rectifier_s5.toml a 5-stage one. `make size SIZE=rectifier_s21` writes every view of such a file under build/sizes/rectifier_s21/.

## Commands

```
make
make test
```

`make` checks that the tools are installed and builds every view: the rectifier's generated schematic in build/xschem, the xschem netlists in build/netlist, the layouts in build/gds, the LEF abstracts in build/lef, the views of the other rectifier sizes in build/sizes and the compiled models in build/osdi. `make test` runs the unit tests, the project's own checks and then `signoff run` on every configuration in signoff/. The user guide's Sign-off section lists its steps. These targets write under build/ only, and CI fails when they leave the committed tree changed. After you change a schematic, a parameter file or a layout, run `make views`, which copies the built netlists into cells/, the generated schematics and symbols into xschem/ and the LEF abstracts into lef/, and commit them. The rebuilt check of `signoff run` then compares each committed view with a fresh build.

## Tools

The flow needs the SKY130 PDK under `$PDK_ROOT` (sky130A), xschem, Magic, Netgen, ngspice, KLayout with its Python module, OpenVAF (`openvaf`) and `signoff`. `signoff` is the project's sign-off: it runs DRC, LVS, extraction and the specification table over corners. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in signoff/pending, which CI prints.

The Python package depends on `klayout` and `numpy` from PyPI, and the tests on `pytest`. Install it from the checkout, with the test dependencies:

```
python3 -m pip install -e ".[test]"
```

That command installs into whichever python3 comes first on your path. A virtual environment keeps the package and its dependencies apart, and pip then fetches klayout, numpy and pytest from PyPI:

```
python3 -m venv .venv
. .venv/bin/activate
python -m pip install -e ".[test]"
```

Where `$PYTHON_EXE` names the tools' own Python, which already holds the klayout module, `$PYTHON_EXE -m venv --system-site-packages .venv` gives an environment that uses that klayout instead. Activate the environment in every shell that runs make or signoff, because the Makefile and the benches call python3.

The benches, the Makefile and the signoff configurations read files relative to the project root (benches/, cells/, signoff/), so they run from a checkout, not from an installed copy of the package.

## Documents

The user guide is doc/user_guide.rst. The project's table of the design review's findings is doc/design_review.rst, and doc/studies/ holds the short studies behind design decisions.
