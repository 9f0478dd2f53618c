"""The gates that benches define under their own names are the devices of cells/tg.sp."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def devices(path, subckt):
    """Device lines of one subcircuit, comments and blank lines left out."""
    found, inside = [], False
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            ports = words[2:]
        elif words[0].lower() == ".ends":
            if inside:
                return ports, found
            inside = False
        elif inside:
            found.append(" ".join(words))
    raise AssertionError(f"{path}: no subcircuit {subckt}")


def test_integ1_bench_gates_are_tg():
    assert devices("benches/integ1.sp", "k5gate") == devices("cells/tg.sp", "tg")


def test_clkgen_bench_gates_are_tg():
    assert devices("benches/clkgen.sp", "loadgate") == devices("cells/tg.sp", "tg")


def test_adc_network_gates_are_tg():
    assert devices("benches/adcgate.sp", "adcgate") == devices("cells/tg.sp", "tg")


def test_reader_finds_a_changed_device(tmp_path):
    bench = (ROOT / "benches/integ1.sp").read_text().replace("w=4 l=0.15", "w=5 l=0.15", 1)
    copy = tmp_path / "integ1.sp"
    copy.write_text(bench)
    changed = devices(copy, "k5gate")
    assert changed != devices("cells/tg.sp", "tg")
