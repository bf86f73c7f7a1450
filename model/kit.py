"""Files of the process kit, found under PDK_ROOT."""

import os
from pathlib import Path

KIT = "asap7"


class KitMissing(RuntimeError):
    pass


def root(kit=KIT):
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitMissing("PDK_ROOT is not set: point it at the folder that holds the process kits")
    folder = Path(base) / kit
    if not folder.is_dir():
        raise KitMissing(f"kit {kit} is not under PDK_ROOT ({base})")
    return folder


def path(*parts, kit=KIT):
    """A file of the kit, which must exist."""
    found = root(kit).joinpath(*parts)
    if not found.exists():
        raise KitMissing(f"{'/'.join(parts)} is missing from kit {kit} under PDK_ROOT")
    return found


def models(corner, kit=KIT):
    """The ngspice model card of a process corner (tt, ss or ff)."""
    return path("models", "ngspice", f"7nm_{corner.upper()}.pm", kit=kit)


def osdi(kit=KIT):
    return path("models", "osdi", "bsimcmg.osdi", kit=kit)


def cell_netlist(kit=KIT):
    return path("netlist", "asap7sc7p5t_28_L.sp", kit=kit)


def prepare(folder, corner="tt"):
    """A folder in which a hand deck finds the kit: .spiceinit loads the device models and kit_models.sp holds the corner's card."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {osdi()}\nset num_threads=1\n")
    (folder / "kit_models.sp").write_text(f".include {models(corner)}\n")
    return folder



def junctions(fins):
    """Source and drain junction areas and perimeters of a device with this many fins, as the circuits write them."""
    return (f"asej={fins * 7.29e-16:.4g} adej={fins * 7.29e-16:.4g} "
            f"psej={fins * 5.4e-08:.4g} pdej={fins * 5.4e-08:.4g}")


if __name__ == "__main__":
    import sys

    prepare(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "tt")
