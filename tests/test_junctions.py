"""Junction areas on every device, and a known answer for the per-fin figures."""

import re
import subprocess
from collections import defaultdict

import pytest

from flexreach import spice

CIRCUITS = spice.ROOT / "circuits"
INCLUDE = CIRCUITS / "junction.inc"
DEVICE = re.compile(r"^(N\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([^$;]*)", re.IGNORECASE)

# zero-bias junction capacitances that BSIM-CMG 107 takes when a card sets none (BSIM-CMG
# technical manual, model parameter list: CJS 5e-4 F/m^2, CJSWS 5e-10 F/m); the kit's cards set none
AREA_FARADS = 5e-4
PERIMETER_FARADS = 5e-10


def per_fin():
    found = dict(re.findall(r"^\.param\s+(fin_area|fin_perimeter)=(\S+)", INCLUDE.read_text(), re.MULTILINE))
    return float(found["fin_area"]), float(found["fin_perimeter"])


def devices(text):
    """Devices of each subcircuit: name, drain, source, nfin and their parameters."""
    blocks = re.findall(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    for cell, body in blocks:
        found = []
        for line in body.splitlines():
            match = DEVICE.match(line)
            if match:
                name, drain, _, source, _, _, rest = match.groups()
                settings = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", rest))
                found.append({"name": name, "drain": drain, "source": source,
                              "nfin": settings["nfin"].strip("{}"), "settings": settings})
        yield cell, found


def junction_fins(value, kind):
    """The fin count a junction parameter is written for, or 0 for a junction left off."""
    if value == "0":
        return "0"
    match = re.fullmatch(rf"\{{(?:(.+)\*)?fin_{kind}\}}", value)
    if not match:
        raise ValueError(f"junction {value} is not written from fin_{kind}")
    return match.group(1) or "1"


def test_every_device_carries_its_junctions():
    count = 0
    for path in sorted(CIRCUITS.glob("*.sp")):
        for cell, found in devices(path.read_text()):
            drains = defaultdict(list)
            for device in found:
                drains[device["drain"]].append(device)
            for device in found:
                count += 1
                where = f"{path.name} {cell} {device['name']}"
                settings = device["settings"]
                assert {"asej", "adej", "psej", "pdej"} <= settings.keys(), where
                assert junction_fins(settings["adej"], "area") == device["nfin"], where
                assert junction_fins(settings["pdej"], "perimeter") == device["nfin"], where
                source = (junction_fins(settings["asej"], "area"), junction_fins(settings["psej"], "perimeter"))
                if source == ("0", "0"):
                    # a stacked node, counted once on the drain of the device below
                    below = drains[device["source"]]
                    assert len(below) == 1 and below[0]["nfin"] == device["nfin"], where
                else:
                    assert source == (device["nfin"], device["nfin"]), where
    assert count > 200


def test_junction_reader_rejects_a_bare_figure():
    with pytest.raises(ValueError):
        junction_fins("1.6e-15", "area")
    assert junction_fins("{8*fin_area}", "area") == "8"
    assert junction_fins("{fin_perimeter}", "perimeter") == "1"


def drain_capacitance(tmp_path, nfin, junctions):
    """Drain capacitance of one nmos_lvt at tt, 27 C, all terminals at 0 V, from a 1 GHz AC run."""
    extra = (f"asej={{{nfin}*fin_area}} adej={{{nfin}*fin_area}} "
             f"psej={{{nfin}*fin_perimeter}} pdej={{{nfin}*fin_perimeter}}") if junctions else ""
    deck = "\n".join([
        "* drain capacitance of one device",
        f".include {spice.PDK_ROOT / 'asap7/models/ngspice/7nm_TT.pm'}",
        f".include {INCLUDE}",
        ".temp 27",
        "Vd d 0 dc 0 ac 1",
        f"N1 d 0 0 0 nmos_lvt l=20n nfin={nfin} {extra}",
        ".control",
        "ac lin 1 1e9 1e9",
        "let cdrain = -imag(i(vd))/(2*pi*1e9)",
        "print cdrain",
        ".endc",
        ".end",
    ]) + "\n"
    folder = tmp_path / f"n{nfin}_{int(junctions)}"
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {spice.OSDI}\n")
    (folder / "cdrain.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "cdrain.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    match = re.search(r"^cdrain\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and match, result.stdout[-2000:] + result.stderr[-2000:]
    return float(match.group(1))


@pytest.mark.parametrize("nfin", [8, 100])
def test_junctions_add_the_per_fin_figure(tmp_path, nfin):
    area, perimeter = per_fin()
    expected = nfin * (AREA_FARADS * area + PERIMETER_FARADS * perimeter)
    added = drain_capacitance(tmp_path, nfin, True) - drain_capacitance(tmp_path, nfin, False)
    assert added == pytest.approx(expected, rel=0.10, abs=0)
    assert not added == pytest.approx(2 * expected, rel=0.10, abs=0)
