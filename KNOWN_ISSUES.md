# Known issues

Places that break a rule of the kit and that `signoff run` does not report, each under the name that a run of the kit's rules gives it (configuration:check:cell/rule). An item stays here for as long as it can be seen in a run from a clean checkout.

Both items below are in test inputs, not in a cell of the library or of a block. The tests draw them to break the rule on purpose: each asks whether the kit's DRC deck, as `signoff run` runs it, reports that rule, and each is an expected failure because the deck reports nothing there. Drawing these inputs to the rule would take away the only test of that question, so the breaks stay, and with them these two items. `kit_drc` in `tests/conftest.py` writes the configuration `CELL_drc.toml`, which gives the name its first part. The project's own wide-line check, `python -m misolt.check.widespace` (in `make check`), reports each of the two at the place given here, and `tests/test_widespace.py` holds it to those places. The tool's side of each stands in `signoff/pending` as `kitdrc:mn_e` and `kitdrc:mn_f`.

- `mn_e_case_drc:drc:mn_e_case/M3.e`: two Metal3 lines, both 1 µm wide, stand 0.21 µm apart over a run of 5 µm, where rule M3.e asks 0.24 µm beside a line wider than 0.39 µm over a run of more than 1 µm. One place, at (1.105, 17.5). The input is written by `tests/cases/wide_lines.py` with `narrow=1.0`, for `test_kit_drc_reports_mn_e_between_two_wide_lines` in `tests/test_widespace.py`. The deck does report M3.e for a 0.2 µm line 0.21 µm beside a 1 µm line (`test_kit_drc_reports_mn_e_beside_one_wide_line`, same cell name), so that run of the same name is no miss.
- `mn_f_case_drc:drc:mn_f_case/M5.f`: two Metal5 plates, both 13.2 µm wide, stand 0.3 µm apart over a run of 13.2 µm, where rule M5.f asks 0.6 µm beside a line wider than 10 µm over a run of more than 10 µm. One place, at (13.35, 6.6). The input is written by `tests/cases/mn_f_wide_plates.py`, for `test_kit_drc_reports_mn_f_on_the_case` in `tests/test_check.py`.
