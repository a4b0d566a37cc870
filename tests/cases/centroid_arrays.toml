# Arrays whose small capacitors have a whole and a trimmed unit as singles, most of them
# with three top nets, where the smallest net's capacitors stand only in the centre column.
# Each entry is built by tests/test_caparray_centroid.py and either passes the layout check
# (expect = "pass") or is refused with a CapArrayError naming the capacitor in refused.
# A capacitor is [name, ratio, top net, bottom net]; unit is [width, length] in um.

# The array that the generator once drew with C3's whole unit one row below its trimmed unit,
# 8.088 um off the centre against an allowance of 7.820 um.
[[array]]
name = "report_three_nets"
unit = [13.79, 13.79]
capacitors = [["C1", 25, "T2", "B1"], ["C2", 11.729, "T0", "B2"], ["C3", 1.934, "T1", "B3"]]
expect = "pass"

[[array]]
name = "centre_small_remainder"
unit = [12.0, 12.0]
capacitors = [["A", 7, "TA", "BA"], ["B", 4, "TB", "BB"], ["D", 1.3, "TD", "BD"]]
expect = "pass"

[[array]]
name = "centre_one_unit"
unit = [12.0, 12.0]
capacitors = [["A", 6, "TA", "BA"], ["B", 3, "TB", "BB"], ["D", 1, "TD", "BD"]]
expect = "pass"

[[array]]
name = "centre_enlarged_unit"
unit = [12.0, 12.0]
capacitors = [["A", 9, "TA", "BA"], ["B", 5, "TB", "BB"], ["D", 2.05, "TD", "BD"]]
expect = "pass"

[[array]]
name = "centre_tiny_remainder"
unit = [8.0, 8.0]
capacitors = [["A", 40, "TA", "BA"], ["B", 20, "TB", "BB"], ["D", 1.1, "TD", "BD"]]
expect = "pass"

[[array]]
name = "centre_two_capacitors"
unit = [12.0, 12.0]
capacitors = [["A", 10, "TA", "BA"], ["B", 6, "TB", "BB"], ["D", 1.5, "TD", "BD"], ["E", 1, "TD", "BE"]]
expect = "pass"

[[array]]
name = "centre_oblong_unit"
unit = [8.0, 16.0]
capacitors = [["A", 16, "TA", "BA"], ["B", 7.4, "TB", "BB"], ["D", 1.45, "TD", "BD"]]
expect = "pass"

# Four singles held to the centre column cannot all stand among the places nearest the centre.
[[array]]
name = "centre_four_singles"
unit = [12.0, 12.0]
capacitors = [["A", 12, "TA", "BA"], ["B", 6.5, "TB", "BB"], ["D", 1.2, "TD", "BD"], ["E", 1.7, "TD", "BE"]]
expect = "refused"
refused = "E"

# two top nets, odd and even counts of columns
[[array]]
name = "two_nets_odd_columns"
unit = [13.79, 13.79]
capacitors = [["A", 11.729, "TA", "BA"], ["B", 1.934, "TB", "BB"]]
expect = "pass"

[[array]]
name = "two_nets_even_columns"
unit = [12.0, 12.0]
capacitors = [["A", 5.3, "TA", "BA"], ["B", 1.934, "TB", "BB"]]
expect = "pass"

[[array]]
name = "two_nets_three_capacitors"
unit = [12.0, 12.0]
capacitors = [["A", 1.12, "TA", "BA"], ["B", 1.5, "TB", "BB"], ["D", 1.8, "TA", "BD"]]
expect = "pass"

# One top net on an even count of columns, whose central channel is narrower than the others.
# Counted in places K2's centroid lies within half a pitch, in um more than half the central pitch out.
[[array]]
name = "one_net_even_columns"
unit = [12.0, 12.0]
capacitors = [["K0", 1.153, "T0", "B0"], ["K1", 3, "T0", "B1"], ["K2", 2.069, "T0", "B2"], ["K3", 1, "T0", "B3"]]
expect = "refused"
refused = "K2"

# One capacitor built as a single enlarged unit draws no plate of the unit's own size, and its
# GDS once held that unused device cell as a second top cell, which the check refuses to read.
[[array]]
name = "single_enlarged_unit"
unit = [8.0, 8.0]
capacitors = [["A", 1.061, "TA", "BA"]]
expect = "pass"
