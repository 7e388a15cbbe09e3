import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "xschem"))
import symbols  # noqa: E402

XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"


def netlist(schematic, folder, library=None):
    """Netlist a schematic with xschem into folder and return the SPICE text."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    tcl = "set undo_type memory; set top_is_subckt 1"
    if library:
        tcl += f"; append XSCHEM_LIBRARY_PATH :{library}"
    output = folder / (Path(schematic).stem + ".spice")
    run = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--tcl", tcl, "--rcfile", str(XSCHEMRC),
         "-o", str(folder), "-N", output.name, str(schematic)],
        capture_output=True, text=True, env=dict(os.environ, HOME=str(home)), timeout=120)
    assert run.returncode == 0, run.stderr
    assert output.exists(), f"xschem wrote no netlist of {schematic}"
    return output.read_text()


def instance_nets(text, cell):
    """The nets of the single instance of cell in a netlist."""
    lines = [line.split() for line in re.sub(r"\n\+", " ", text).splitlines()]
    found = [words[1:-1] for words in lines if words and words[0].lower().startswith("x") and words[-1] == cell]
    assert len(found) == 1, f"{len(found)} instances of {cell}"
    return found[0]


def check_order(symbol_text, ports):
    if symbols.symbol_pins(symbol_text) != ports:
        raise AssertionError(f"symbol pins {symbols.symbol_pins(symbol_text)} against ports {ports}")


def ip_ports():
    return symbols.subckt_ports((ROOT / "spice/lofem.spice").read_text(), "lofem")


def test_ip_instance_follows_the_spice_top(tmp_path):
    text = netlist(ROOT / "tests/cases/place_lofem.sch", tmp_path, library=ROOT / "xschem")
    assert instance_nets(text, "lofem") == ip_ports()
    assert f".include {ROOT / 'spice/lofem.spice'}" in text


def test_ip_symbol_pins_in_port_order():
    check_order((ROOT / "xschem/lofem.sym").read_text(), ip_ports())


def test_swapped_symbol_pins_are_refused(tmp_path):
    # xschem itself reorders the pins by name from the included .subckt, so the netlist of a
    # swapped copy is still right and only the symbol's own order shows the slip.
    text = (ROOT / "xschem/lofem.sym").read_text()
    lines = text.splitlines()
    pins = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
    lines[pins[0]], lines[pins[1]] = lines[pins[1]], lines[pins[0]]
    swapped = "\n".join(lines) + "\n"
    with pytest.raises(AssertionError):
        check_order(swapped, ip_ports())

    library = tmp_path / "library"
    library.mkdir()
    definition = f'spice_sym_def=".include {ROOT / "spice/lofem.spice"}"'
    (library / "lofem.sym").write_text(re.sub(r"^spice_sym_def=.*$", definition, swapped, flags=re.M))
    shutil.copy(ROOT / "tests/cases/place_lofem.sch", tmp_path)
    netlisted = netlist(tmp_path / "place_lofem.sch", tmp_path, library=library)
    assert instance_nets(netlisted, "lofem") == ip_ports()


@pytest.mark.parametrize("leaf", symbols.LEAVES)
def test_leaf_symbol_pins_in_schematic_order(leaf, tmp_path):
    ports = symbols.subckt_ports(netlist(ROOT / f"xschem/{leaf}.sch", tmp_path), leaf)
    check_order((ROOT / f"xschem/{leaf}.sym").read_text(), ports)


def test_committed_symbols_are_current(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "xschem/symbols.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    for written in sorted(tmp_path.glob("*.sym")):
        assert written.read_text() == (ROOT / "xschem" / written.name).read_text(), written.name


def test_unknown_subckt_is_an_error():
    with pytest.raises(symbols.SymbolError):
        symbols.subckt_ports(".subckt other a b\n.ends\n", "lofem")
