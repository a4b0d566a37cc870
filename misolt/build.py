"""Builds the primitive sweep: one GDS, netlist and intent file per cell."""

import argparse
import sys
from pathlib import Path

from misolt import devices, kit as kitmod, sweeps
from misolt.blocks import ota_folded
from misolt.layout import caparray, diffpair, guardring, mirror, mos, mosrow, ota, shapes, tgate


def primitive_devices(kit):
    """Device variants of the swept transmission gates, guard rings, pairs and mirrors."""
    wanted = set()
    for nmos_width, pmos_width, length, fingers in sweeps.TGATES.values():
        wanted.update(tgate.needed_devices(nmos_width, pmos_width, length, fingers))
    for _, _, kind, _ in sweeps.GUARDRINGS.values():
        wanted.update(guardring.needed_devices(kind, kit))
    for device, finger_width, length, _, _ in sweeps.DIFFPAIRS.values():
        wanted.update(diffpair.needed_devices(device, finger_width, length))
    for parameters in sweeps.MIRRORS.values():
        wanted.update(mirror.needed_devices(*parameters))
    for name in sweeps.OTA_CELLS:
        wanted.update(ota.needed_devices(name))
    return wanted


def draw_devices(out_dir):
    """Draws every device variant of the sweep in one KLayout run."""
    kit = kitmod.load()
    wanted = primitive_devices(kit)
    for capacitors, width, length in sweeps.all_arrays().values():
        wanted.update(caparray.needed_devices(capacitors, width, length, kit))
    paths = devices.ensure(wanted, f"{out_dir}/devices", kit)
    print(f"{len(paths)} device variants in {out_dir}/devices")


def build_caparrays(out_dir, names=None):
    for name, (capacitors, width, length) in sweeps.all_arrays().items():
        if names and name not in names:
            continue
        intent = caparray.build(name, capacitors, width, length, out_dir=out_dir,
                                device_dir=f"{out_dir}/devices")
        print(f"{name}: {intent['cols']} x {intent['rows']} active cells, "
              f"{intent['width_um']} x {intent['height_um']} um")


def build_guardrings(out_dir, names=None):
    for name, (inner_width, inner_height, kind, width) in sweeps.GUARDRINGS.items():
        if names and name not in names:
            continue
        intent = guardring.build(name, inner_width, inner_height, kind, width=width, out_dir=out_dir,
                                 probe=True, device_dir=f"{out_dir}/devices")
        print(f"{name}: {kind} ring {intent['width']} um wide, {intent['width_um']} x {intent['height_um']} um")


def build_tgates(out_dir, names=None):
    for name, (nmos_width, pmos_width, length, fingers) in sweeps.TGATES.items():
        if names and name not in names:
            continue
        intent = tgate.build(name, nmos_width, pmos_width, length, fingers, out_dir=out_dir,
                             device_dir=f"{out_dir}/devices")
        print(f"{name}: {intent['width_um']} x {intent['height_um']} um")


def build_diffpairs(out_dir, names=None):
    for name, (device, finger_width, length, fingers, pattern) in sweeps.DIFFPAIRS.items():
        if names and name not in names:
            continue
        intent = diffpair.build(name, device, finger_width, length, fingers, pattern, out_dir=out_dir,
                                device_dir=f"{out_dir}/devices")
        print(f"{name}: {device} {fingers} x {finger_width} um a side, {pattern}, "
              f"{intent['width_um']} x {intent['height_um']} um")


def build_mirrors(out_dir, names=None):
    """Builds the swept mirrors and writes their gate table into out_dir/views."""
    intents = []
    for name, parameters in sweeps.MIRRORS.items():
        if names and name not in names:
            continue
        intent = mirror.build(name, *parameters, out_dir=out_dir, device_dir=f"{out_dir}/devices")
        intents.append(intent)
        n, m = intent["ratio"]
        print(f"{name}: {intent['device']} {n}:{m}, {intent['width_um']} x {intent['height_um']} um")
    if not names:
        folder = Path(out_dir) / "views"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "mirror_table.csv").write_text(mirror.table(intents))


def build_otas(out_dir, names=None):
    """Draws the OTA cells of the sweep and their bias cell, and writes the other OTA schematics."""
    for name in ota_folded.cells():
        if names and name not in names:
            continue
        if name in sweeps.OTA_CELLS:
            intent = ota.build(name, out_dir=out_dir, device_dir=f"{out_dir}/devices")
            print(f"{name}: {len(intent['gate_fingers'])} gate fingers, {intent['width_um']} x {intent['height_um']} um")
        else:
            ota_folded.write(out_dir, {name})
            print(f"{name}: schematic only")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build")
    parser.add_argument("--devices-only", action="store_true", help="draw the device variants and stop")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        draw_devices(args.out)
        if not args.devices_only:
            names = set(args.cells)
            build_caparrays(args.out, names)
            build_guardrings(args.out, names)
            build_tgates(args.out, names)
            build_diffpairs(args.out, names)
            build_mirrors(args.out, names)
            build_otas(args.out, names)
    except (caparray.CapArrayError, guardring.GuardRingError, tgate.TGateError, diffpair.DiffPairError,
            mirror.MirrorError, ota_folded.OtaError, ota.OtaLayoutError, mosrow.MosRowError, mos.MosError, shapes.DrawError,
            kitmod.KitError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
