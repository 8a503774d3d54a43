import os
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kanfilt.limits.toml"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
# the kit's GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44),
}


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(name, mismatch=False, seed=1):
    corner = corners()[name]
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [
        f".param MC_MM_SWITCH={int(mismatch)}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {pdk}/continuous/parameters_fet_{process}.spice",
        f".include {pdk}/continuous/parameters_res_{res}.spice",
        f".include {pdk}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {pdk}/continuous/models_{part}.spice")
    lines += [
        f".include {pdk}/corners/{process}.spice",
        f".include {pdk}/corners/{process}/specialized_cells.spice",
        f".include {pdk}/rescap/{rescap}.spice",
        f".include {pdk}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def run(deck, folder, timeout=600, name="run", done=None):
    # done names a file that the deck writes last, so a run cut short fails too
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors or (done and not (folder / done).exists()):
        shown = errors[0] if errors else f"exit {result.returncode}"
        raise RuntimeError(f"ngspice failed in {folder / name}.sp: {shown}")
    return result.stdout
