"""Finding each OTA's devices in the noise totals, on the schematic and on an extraction"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import noise  # noqa: E402

EXTRACTED = """* flat extraction, OTA devices on the OTA's inner nets
.subckt integ1 vinp vinn o1p o1n g1p g1n cmc vbn vss vdd
X0 xota_tail g1p xota_foldp vss sky130_fd_pr__nfet_01v8_lvt w=8.335 l=0.35 m=12 mult=12
X14 o1p vbcp xota_foldp vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.35 m=16 mult=16
X25 vcm p2 xcmfb_rbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X1 s1p v1p sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
.ends integ1
"""

SCHEMATIC = """.subckt integ1 vinp vinn o1p o1n
xota g1n g1p o1p o1n cmc vbn vbp vbcn vbcp vdd vss ota
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_extracted_devices_on_inner_nets(tmp_path):
    pattern = noise.ota_pattern(write(tmp_path, EXTRACTED), 1)
    assert pattern.match("onoise_total.m.xi1.x0.msky130_fd_pr__nfet_01v8_lvt")
    assert pattern.match("onoise_total.m.xi1.x14.msky130_fd_pr__pfet_01v8")
    assert not pattern.match("onoise_total.m.xi1.x25.msky130_fd_pr__nfet_01v8_lvt")
    assert not pattern.match("onoise_total.m.xi1.x0.msky130_fd_pr__nfet_01v8_lvt.1overf")


def test_schematic_instance(tmp_path):
    pattern = noise.ota_pattern(write(tmp_path, SCHEMATIC), 1)
    assert pattern.match("onoise_total.m.xi1.xota.xpairp.msky130_fd_pr__nfet_01v8_lvt")
    assert not pattern.match("onoise_total.m.xi1.xs1.xn.msky130_fd_pr__nfet_01v8_lvt")


def test_integrator_from_the_deck_is_a_schematic(tmp_path):
    pattern = noise.ota_pattern(write(tmp_path, SCHEMATIC), 2)
    assert pattern.match("onoise_total.m.xi2.xota.xtail.msky130_fd_pr__nfet_01v8")


def test_integrator_without_an_ota_fails(tmp_path):
    text = ".subckt integ1 a b\nX3 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    with pytest.raises(noise.NoiseError):
        noise.ota_pattern(write(tmp_path, text), 1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.ota_pattern(tmp_path / "cells.spice", 1)


UNITS = {"ca": 89, "k1": 20, "k4": 20, "cb": 27, "k5": 15, "k6": 15, "k3": 1, "ce1": 24, "ce2": 8}


def test_ktc_samples_from_charge_islands():
    samples = noise.synth.ktc_samples(noise.synth.Biquad(UNITS))

    # switched branches, sampled at the end of both phases
    for branch in ("k1", "k4", "k5", "k6"):
        assert samples[branch] == {1: 1, 2: 1}, branch

    # CDS capacitors, sampled only when the short of S and G opens
    assert samples["ce1"] == {1: 1, 2: 0}
    assert samples["ce2"] == {1: 0, 2: 1}

    # capacitors that no edge moves
    for name in ("ca", "cb", "k3"):
        assert samples[name] == {1: 0, 2: 0}, name


def test_ktc_samples_without_cds():
    samples = noise.synth.ktc_samples(noise.synth.Biquad(UNITS, cds=False))
    assert "ce1" not in samples and "ce2" not in samples
    assert samples["k1"] == {1: 1, 2: 1}


@pytest.mark.parametrize("name, store", [("ce1", 1), ("ce2", 2)])
def test_cds_noise_lands_as_a_source_on_the_bottom_plate(name, store):
    # drive the bottom plate of C_E from vin in its storing phase, every other input at vcm
    model = noise.synth.Biquad(UNITS)
    caps = []
    for key, (units, top, bottom) in model.plates.items():
        if key == name:
            bottom = {**bottom, store: "vin"}
        else:
            bottom = {phase: "vcm" if node.lstrip("-") == "vin" else node for phase, node in bottom.items()}
        caps.append((units, top, bottom))
    model.caps = caps

    # step that source for one phase
    pulse = np.zeros(40)
    pulse[0] = 1.0
    silent = np.zeros(40)
    output, _ = model.run(pulse, silent) if store == 1 else model.run(silent, pulse)

    # drop the charge as the noise estimate does; integrator 2 stores in phi2, a period later
    landing = {island: charge * UNITS[name]
               for island, charge in noise.synth.NOISE_LANDING[name].items()}
    expected = noise.synth.charge_response(noise.synth.Biquad(UNITS), landing, 40)
    if store == 2:
        expected = np.concatenate([[0.0], expected[:-1]])
    assert np.allclose(output, expected, atol=1e-12)
