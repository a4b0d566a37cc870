"""Hand figures of the mirror bench from the small-signal parameters of its devices.

We run the reference mirror's devices as kit devices at tt, read gm, gmb and
gds of the output cascode and gds of the output mirror device at the middle
of the step from the IREF node's voltage to the upper output point, and form
the cascode's output resistance ro_c + ro_m + (gm_c + gmb_c) ro_c ro_m. The
ratio error at the upper point is then the voltage step from the IREF node
over that resistance and the output current. A DC sweep of the same deck gives
the large-signal figures to hold them against.
"""

from pathlib import Path

from misolt.measure import mirror, ngspice, run_main

CORNER = ("tt", 3.3, 27)
RUN_FOLDER = Path("build/hand/mirror")


class HandError(ValueError):
    pass


def deck(parameters, vout, corner=CORNER):
    device, width, length, fingers, cascode_width, cascode_length, cascode_fingers, (n, m) = parameters
    if device != "nmos":
        raise HandError(f"the hand check takes an NMOS mirror, not {device}")
    unit = f"w={width:g}u l={length:g}u ng={fingers}"
    cascode = f"w={cascode_width:g}u l={cascode_length:g}u ng={cascode_fingers}"
    lines = ["* mirror hand check: devices of the reference mirror at one output voltage",
             *ngspice.kit_header(*corner),
             f"IREF VDD IREF {mirror.IREF_A * 1e6:g}u",
             "VDD VDD 0 {vdd}",
             f"BCASC VCASC 0 V = V(IREF) + {mirror.CASCODE_MARGIN_V:g}",
             f"VOUT OUT 0 {vout:.6g}",
             ]
    lines += [f"XCR{i + 1} IREF VCASC X1 0 sg13_hv_nmos {cascode}" for i in range(n)]
    lines += [f"XCO{i + 1} OUT VCASC X2 0 sg13_hv_nmos {cascode}" for i in range(m)]
    lines += [f"XR{i + 1} X1 IREF 0 0 sg13_hv_nmos {unit}" for i in range(n)]
    lines += [f"XO{i + 1} X2 IREF 0 0 sg13_hv_nmos {unit}" for i in range(m)]
    # the plain mirror's output device, for its own resistance
    lines += ["IPLAIN VDD PREF " + f"{mirror.IREF_A * 1e6:g}u"]
    lines += [f"XPR{i + 1} PREF PREF 0 0 sg13_hv_nmos {unit}" for i in range(n)]
    lines += [f"XPO{i + 1} OUT PREF 0 0 sg13_hv_nmos {unit}" for i in range(m)]
    probe = lambda name, what: f"@n.{name}.nsg13_hv_nmos[{what}]"
    lines += [".control", "set num_threads=1", "op",
              "print v(iref)",
              f"print {probe('xco1', 'gm')} {probe('xco1', 'gmb')} {probe('xco1', 'gds')} {probe('xco1', 'ids')}",
              f"print {probe('xo1', 'gds')} {probe('xpo1', 'gds')} {probe('xpo1', 'ids')}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, m):
    names = ("v(iref)", "gm", "gmb", "gds_c", "ids_c", "gds_m", "gds_p", "ids_p")
    found = {}
    keys = {"v(iref)": "v(iref)", "@n.xco1.nsg13_hv_nmos[gm]": "gm", "@n.xco1.nsg13_hv_nmos[gmb]": "gmb",
            "@n.xco1.nsg13_hv_nmos[gds]": "gds_c", "@n.xco1.nsg13_hv_nmos[ids]": "ids_c",
            "@n.xo1.nsg13_hv_nmos[gds]": "gds_m", "@n.xpo1.nsg13_hv_nmos[gds]": "gds_p",
            "@n.xpo1.nsg13_hv_nmos[ids]": "ids_p"}
    for line in text.splitlines():
        key, _, value = line.partition(" = ")
        key = key.strip().lower()
        if key in keys:
            try:
                found[keys[key]] = float(value)
            except ValueError:
                raise HandError(f"{key} = {value!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise HandError(f"the hand run printed no {missing[0]}")
    for name in names:
        if found[name] <= 0:
            raise HandError(f"{name} = {found[name]} is not positive")
    # the output devices stand m units in parallel; the probes read one
    for name in ("gm", "gmb", "gds_c", "ids_c", "gds_m", "gds_p", "ids_p"):
        found[name] *= m
    return found


def hand_figures(op, vout_high=mirror.VOUT_HIGH):
    ro_c, ro_m = 1 / op["gds_c"], 1 / op["gds_m"]
    rout = ro_c + ro_m + (op["gm"] + op["gmb"]) * ro_c * ro_m
    step = vout_high - op["v(iref)"]
    return {
        "rout_mohm": rout / 1e6,
        "rout_plain_mohm": 1 / op["gds_p"] / 1e6,
        "ratio_error_high_pct": step / (rout * op["ids_c"]) * 100,
    }


def schematic(cell, parameters):
    """The mirror as kit devices, in the cell's port order, for the large-signal run outside signoff."""
    _, width, length, fingers, cascode_width, cascode_length, cascode_fingers, (n, m) = parameters
    unit = f"w={width:g}u l={length:g}u ng={fingers}"
    cascode = f"w={cascode_width:g}u l={cascode_length:g}u ng={cascode_fingers}"
    lines = [f".subckt {cell} IREF IOUT VCASC RAIL"]
    lines += [f"XR{i + 1} X1 IREF RAIL RAIL sg13_hv_nmos {unit}" for i in range(n)]
    lines += [f"XO{i + 1} X2 IREF RAIL RAIL sg13_hv_nmos {unit}" for i in range(m)]
    lines += [f"XCR{i + 1} IREF VCASC X1 RAIL sg13_hv_nmos {cascode}" for i in range(n)]
    lines += [f"XCO{i + 1} IOUT VCASC X2 RAIL sg13_hv_nmos {cascode}" for i in range(m)]
    return "\n".join(lines + [".ends"]) + "\n"


def run(cell, parameters, folder=RUN_FOLDER):
    """Hand figures at tt and the bench's figures from the same devices swept, by name."""
    n, m = parameters[-1]
    first = ngspice.run(deck(parameters, mirror.VOUT_HIGH), folder / "start")
    middle = (parse(first, m)["v(iref)"] + mirror.VOUT_HIGH) / 2
    hand = hand_figures(parse(ngspice.run(deck(parameters, middle), folder / "middle"), m))

    bench = mirror.deck(cell, parameters).splitlines()
    text = "\n".join([bench[0], *ngspice.kit_header(*CORNER), schematic(cell, parameters), *bench[1:]]) + "\n"
    swept = mirror.figures(mirror.parse_log(ngspice.run(text, folder / "bench")), m / n)
    return hand, swept


def main():
    from misolt import sweeps
    cell = sweeps.MIRROR_REFERENCE
    hand, swept = run(cell, sweeps.MIRRORS[cell])
    for name, value in hand.items():
        print(f"hand_{name} = {value:.6g}")
        print(f"swept_{name} = {swept[name]:.6g}")


if __name__ == "__main__":
    run_main(main, HandError, mirror.MeasureError, ngspice.SpiceError, OSError)
