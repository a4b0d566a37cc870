# Misolt

Misolt is a Python library of layout primitives for switched-capacitor circuits on IHP SG13G2 at 3.3 V, and the blocks built from them. Each primitive gives two views from one parameter set: a layout, drawn in gdstk around devices that the kit's SG13_dev PCells draw in KLayout, and a SPICE schematic written from the circuit description. The first primitive is the ratioed cap_cmim array in common centroid with a dummy ring and a guard ring (`misolt.layout.caparray`); its datasheet is `doc/caparray.rst`. The transmission gate (`misolt.layout.tgate`, `doc/tgate.rst`), the guard ring (`misolt.layout.guardring`, `doc/guardring.rst`), the common-centroid differential pair (`misolt.layout.diffpair`, `doc/diffpair.rst`) and the cascode current mirror (`misolt.layout.mirror`, `doc/mirror.rst`) follow it. The filter's OTA and its bias cell are drawn from these primitives by `misolt.layout.ota` (`doc/ota_layout.rst`).

## Setting up and running

On a fresh machine of the project's kind (Python 3.11, KLayout, Magic, Netgen, ngspice 45 and the kit under `PDK_ROOT`):

    make          # virtual environment, every GDS and netlist into build/, then signoff on each configuration
    make test     # pytest and the layout checks on the built cells

`make` creates `.venv` with the pinned packages of `pyproject.toml` on its first run. `bash .ci/run` does the same as CI: it installs what it uses, runs `make test` and then `make`, and prints the wall time of each step and the pending list.

## Sign-off

The project needs `signoff`, the sign-off command on the machine. `make` runs `signoff run` on every configuration in `signoff/`, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also lists every part of the specification that is not built yet. `KNOWN_ISSUES.md` lists the places that break a rule of the kit while `signoff run` reports nothing there, under the names that a run of the kit's rules gives them; CI prints both lists. The locked limits in `signoff/*.limits.toml` are copies of the specification and are never edited here.

## Views

The tables in `views/` come out the same on every machine, whatever vector code paths numpy takes on its CPU. Every figure is rounded at the 13th significant digit of its scale before it is rounded to the digits that its view carries (`misolt.figures`), and the filter's capacitor ratios are rounded to nine significant digits where the capacitor table makes them, so the generator draws the same units everywhere. `tests/test_views_rebuild.py` rebuilds every view from inputs moved a few units in the last place, up and down, and compares it with the committed text, and its test that draws the primitives again fails unless `make devices` has filled `build/devices`.

## Layout

| Path | Content |
|---|---|
| misolt/kit.py | SG13G2 layers and rules, read from the kit's technology files |
| misolt/devices.py, misolt/klayout/ | the device runner and the script that `klayout -zz -r` runs |
| misolt/layout/ | gdstk primitives (caparray, guardring, tgate, diffpair, mirror), the OTA and bias cells (ota), the MOS wiring helpers (mos), the MOS row (mosrow) and the shared shapes (shapes). The capacitor array is a package of one module per step (units, placement, channels, ring, routes, shields, netlist) and the shared vias in boxes, which drawer ties together in build |
| misolt/circuit.py | netlist objects and the SPICE writer |
| misolt/blocks/ | the filter's two-stage OTA and its bias cell as schematics (`ota_folded`, `doc/ota_folded.rst`); their layouts are `misolt.layout.ota` (`doc/ota_layout.rst`), signed off on the extracted cells in `signoff/ota.toml` |
| misolt/filter/ | the LC prototype, BITAS sizing, SBLP1 recovery, scaling, the ideal z-model (`python -m misolt.filter.study`; note in `doc/bitas_sizing.rst`), the capacitor table, the switched network and its behavioural deck (`make behavioural`, outside CI; `doc/bitas_lowpass.rst`), the OTA targets (`python -m misolt.filter.ota`; `doc/ota_targets.rst`) and the OTAs' noise through the coupled phase networks (`python -m misolt.filter.ota_noise`; `doc/ota_noise.rst`), the noise total with the OTAs' own spectra (`make noise-total`, and `make noise-total-extracted` on the extracted cells; outside CI) and the coupled-settling study (`make coupled-settling`, outside CI; `doc/coupled_settling.rst`) |
| misolt/check/ | the layout checks (`python -m misolt.check` for the arrays, `misolt.check.diffpair`, `misolt.check.mirror` and `misolt.check.ota`), the MIM total of a configuration measured on the built GDS (`misolt.check.mim`), and the wide-line spacing of Metal1 to Metal5 on every built cell (`misolt.check.widespace`, rules M1.e, M1.f, Mn.e and Mn.f; the kit's deck, as `signoff run` runs it, reports neither M3.e nor M5.f between two wide lines: rows kitdrc:mn_e and kitdrc:mn_f of `signoff/pending`, and the two test inputs that show it in `KNOWN_ISSUES.md`), all run by `make check` |
| misolt/measure/ | post scripts of the benches, their hand checks and deck writers (the mirror's, the OTA's `ota` and its settling bench `ota_settle`) |
| misolt/measure/device_data.py | gm/Id, fT, gamma and flicker of sg13_hv_nmos and sg13_hv_pmos over current density at three corners, into `views/device_data.csv` (`make device-data`, outside CI; `doc/device_data.rst`) |
| benches/ | ngspice decks; benches/study/ holds study decks that are never signed off (`make study-prototype`) |
| signoff/ | configurations, the locked limits and the pending list |
| views/ | small generated views, committed with their generator (`make views-update`) |
| doc/ | datasheets and the design review |
| tests/ | pytest; tests/cases for our own inputs, tests/fixtures for files from elsewhere, tests/faults for planted patches |
