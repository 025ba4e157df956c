# sail-sizer

sail-sizer sizes column-parallel delta-sigma ADCs on IHP SG13G2 with the 1.2 V sg13_lv devices. It sweeps its own gm/ID tables in ngspice, sizes the OTAs from them, writes their SPICE netlists, draws their layouts through the kit's PCells and writes their LEF. Its first product is one column slice of a single-bit second-order CIFF modulator in a 10 um pitch; this release holds the slice's two OTA cells, its two switched-capacitor integrators around them, and the loop's coefficients and capacitors, chosen with a behavioural model of the modulator.

## Prerequisites

| Item | Use |
|---|---|
| Python 3.11 with `venv` (Debian's `python3.11-venv`) | the project's environment in `.venv`, which `make` builds with pip from PyPI, KLayout's Python module and hdl21 among its packages |
| ngspice 45 with OSDI support | every simulation; it loads the PSP models that the kit compiles for it |
| the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) | the models in `ihp-sg13g2/libs.tech/ngspice`, the kit's `.spiceinit`, and the PCells of `ihp-sg13g2/libs.tech/klayout` |
| `signoff`, KLayout, Magic, Netgen and `patch` | the sign-off, with its DRC, LVS, extraction and planted faults |

`.ci/run` installs `python3.11-venv` where it is missing and stops when one of the tools is not on the path.

## Use

On a machine with the prerequisites, from the repository's root:

```
make
```

builds the project's Python environment, the gm/ID tables, the OTA sizing, the loop, the netlists, the layouts, the LEF, the merged extracted netlists that the sign-off simulates and the OTA benches' loads taken from them, and prints the OTAs' predicted figures against ngspice on their schematics at every corner. On a clean clone with 8 cores, `make views` took 163 s in the CI run of commit 2b21594, of which the sweep of the tables took 101 s; limited to 2 cores it took 703 s at commit 213cd79, when the sizing took most of the time after the sweep. In the CI run of commit c7f549d, `sail-sizer check` took 24 s on one core. `make WORKERS=N` caps the parallel runs of every command at N.

```
make test
```

runs the tests in parallel, one pytest-xdist worker for each core that the process may use, or `WORKERS` of them.

```
make studies
```

compares the loop model with the reference paper and redraws the plots of `doc/studies.rst`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `make signoff` runs `signoff run signoff/slice.toml` on what `make` has built. Only a run whose last line is SIGNOFF PASS is signed off. The items that are not met or not built yet are listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `sail_sizer/` | the tool |
| `targets/` | the targets of the sizing |
| `benches/` | ngspice benches |
| `signoff/` | the sign-off configuration, the specification and the pending list |
| `design/`, `netlists/`, `lef/` | generated views, committed so that the build can be compared with them |
| `doc/` | the reference manual |
| `tests/` | pytest, with own inputs in `tests/cases`, copied documents in `tests/fixtures` and planted faults in `tests/faults` |

`make accept` copies the views just built over the committed ones.
