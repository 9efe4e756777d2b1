"""Deck assembly and log reading of the model bench."""

import os
from pathlib import Path

import numpy as np
import pytest

from model import bench, spice

CASES = Path(__file__).parent / "cases"


def test_expand_inlines_project_files():
    print("checking that a deck loses its title and .end and inlines its includes")
    lines = spice.expand(CASES / "model_deck.spice", root=CASES)
    text = "\n".join(lines)
    assert "Model deck case" not in text
    assert ".param part=1" in text
    assert "R1 a 0 1k" in text
    assert ".end\n" not in text + "\n" and not any(line.strip() == ".end" for line in lines)
    assert "$ROOT" not in text


def test_expand_leaves_cells_to_the_netlist():
    print("checking that the cells' own netlists are not read")
    lines = spice.expand(CASES / "model_deck.spice", root=CASES)
    assert not any(line.lower().startswith(".include") for line in lines)
    assert any("comes from the sign-off netlist" in line for line in lines)


def test_expand_circuit_only_drops_control():
    print("checking that circuit_only keeps the circuit and drops the control block")
    lines = spice.expand(CASES / "model_deck.spice", root=CASES, circuit_only=True)
    text = "\n".join(lines)
    assert "R1 a 0 1k" in text
    assert ".control" not in text and "echo" not in text


def test_expand_missing_file_fails():
    print("checking that a missing include fails")
    with pytest.raises(OSError):
        spice.expand(CASES / "no_such_deck.spice", root=CASES)


def test_control_block_pads_single_values():
    print("checking that a vector of one is padded to two, and negative values stand alone")
    lines = spice.control_block({"run_amp": [1.5], "run_vctrl": [-1, -1, 0.2]}, {"xi_start": 0.49})
    assert "let run_amp = vector(2)" in lines
    assert "let run_amp[0] = 1.5" in lines
    assert "let run_amp_count = 1" in lines
    assert "let run_vctrl[1] = -1" in lines and "let run_vctrl[2] = 0.2" in lines
    assert "let run_vctrl_count = 3" in lines
    assert "let xi_start = 0.49" in lines


def test_records_read_values():
    print("checking two dipole records")
    log = (CASES / "model_log.txt").read_text()
    found = spice.records(log, "model_dipole", ("code", "vctrl", "im", "swing", "rd", "xd"))
    assert len(found) == 2
    assert found[0]["rd"] == -52.0
    assert found[1]["code"] == 31 and found[1]["swing"] == pytest.approx(0.331)


@pytest.mark.parametrize(
    "tag, keys, message",
    [
        ("model_detector", ("source", "swing", "push"), "reads 'garbled'"),
        ("model_range", ("top", "replica"), "'replica' is missing"),
        ("model_loop_zero", ("code", "vctrl", "vpk"), "not finite"),
    ],
)
def test_records_refuse_garbled_lines(tag, keys, message):
    print(f"checking that a bad {tag} line is refused")
    log = (CASES / "model_log.txt").read_text()
    with pytest.raises(spice.SpiceError, match=message):
        spice.records(log, tag, keys)


def test_expect_counts_records():
    print("checking that a missing record fails")
    log = (CASES / "model_log.txt").read_text()
    with pytest.raises(spice.SpiceError, match="3 were expected"):
        spice.expect(log, "model_dipole", ("code",), 3)
    with pytest.raises(spice.SpiceError, match="0 records"):
        spice.expect(log, "model_reference", ("code",), 1)


def test_worst_figures_both_orders():
    print("checking the worst margin, residue and swing error in both orders")
    forward = bench.worst_figures([52.0, 47.5, 60.1, 49.0], [1.2, 3.1], [0.33, 0.35], 0.34)
    backward = bench.worst_figures([49.0, 60.1, 47.5, 52.0], [3.1, 1.2], [0.35, 0.33], 0.34)
    assert forward == backward
    assert forward[0] == 47.5
    assert forward[1] == 3.1
    assert forward[2] == pytest.approx(100 * 0.01 / 0.34)


def test_bench_needs_signoff_environment(monkeypatch):
    print("checking that the bench refuses to run outside signoff")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SpiceError, match="not set"):
        bench.corner_from_environment()


def test_bench_needs_every_cell(monkeypatch, tmp_path):
    print("checking that a netlist without the loop cell is refused")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ducaro_amp XI XO\n.ends\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="has no ducaro_alc"):
        bench.corner_from_environment()


def line_reads():
    from model.ducaro_model import DipoleRead

    return [DipoleRead(16, 0.40, 2e-3, 0.32, -40.0, -1500.0), DipoleRead(16, 0.46, 2e-3, 0.31, -64.0, -1490.0)]


def test_propose_from_a_line_in_vctrl():
    print("checking the first step from two reads at one current")
    vctrl, im = bench.propose(line_reads(), 0.33, 50.0, 0.75)
    assert vctrl == pytest.approx(0.40 + 10 / 24 * 0.06, rel=1e-9)
    im_a, im_b = 2e-3 * 0.33 / 0.32, 2e-3 * 0.33 / 0.31
    assert im == pytest.approx(im_a + (vctrl - 0.40) / 0.06 * (im_b - im_a), rel=1e-9)


def test_propose_stays_inside_the_range():
    print("checking that a step is held inside the VCTRL range")
    reads = line_reads()
    reads[1].rd = -42.0
    vctrl, _ = bench.propose(reads, 0.33, 50.0, 0.75)
    assert vctrl == pytest.approx(0.46 + 0.15)
    vctrl, _ = bench.propose(reads, 0.33, 50.0, 0.50)
    assert vctrl == pytest.approx(0.48)


def fake_corner(tmp_path):
    return bench.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_dipole_session_reads_a_raised_current(monkeypatch, tmp_path):
    print("checking that a run with a current step gives two reads, in any order")
    log = "\n".join(
        [
            "model_range: top 0.716 replica 0.47",
            "model_dipole: code 0 vctrl 0.44 im 0.00153182 swing 0.31 rd -88.3 xd -494.1 centre 0.405",
            "model_dipole: code 0 vctrl 0.44 im 0.00171564 swing 0.35 rd -80.1 xd -490.0 centre 0.401",
            "model_dipole: code 31 vctrl 0.26 im 0.00231195 swing 0.37 rd -7.0 xd -315.2 centre 0.298",
        ]
    )
    decks = []
    monkeypatch.setattr(bench.spice, "run", lambda folder, deck, label: decks.append(deck) or log)
    runs = [(31, 0.26, 2.31195e-3, 0.0), (0, 0.44, 1.531823e-3, 0.12)]
    reads, top, start = bench.dipole_session(fake_corner(tmp_path), runs, (0.4, 0.45), 1)
    assert top == 0.716
    assert [(r.code, r.vctrl) for r in reads] == [(0, 0.44), (0, 0.44), (31, 0.26)]
    assert reads[1].im == pytest.approx(1.531823e-3 * 1.12, rel=1e-4)
    assert start == (0.298, 0.26)
    assert "let run_code[0] = 0" in decks[0] and "let run_step[0] = 0.12" in decks[0]


def test_dipole_session_refuses_a_read_not_asked_for(monkeypatch, tmp_path):
    print("checking that a read at another current is refused")
    log = "\n".join(
        [
            "model_range: top 0.716 replica 0.47",
            "model_dipole: code 0 vctrl 0.44 im 0.00163 swing 0.31 rd -88.3 xd -494.1 centre 0.405",
        ]
    )
    monkeypatch.setattr(bench.spice, "run", lambda folder, deck, label: log)
    with pytest.raises(spice.SpiceError, match="not asked for"):
        bench.dipole_session(fake_corner(tmp_path), [(0, 0.44, 1.53e-3, 0.0)], (0.4, 0.45), 1)


def test_reference_balance_between_two_runs(monkeypatch, tmp_path):
    print("checking the transistor balance where the loop current changes sign")
    log = "\n".join(
        [
            "model_reference: run 0 im 0.00200 swing 0.357 push -5.6e-09 rd -59.3 xd -390 centre 0.40",
            "model_reference: run 1 im 0.00187 swing 0.330 push 6e-09 rd -69.7 xd -392 centre 0.39",
            "model_reference: run 2 im 0.00197 swing 0.350 push -4e-09 rd -62.7 xd -391 centre 0.38",
        ]
    )
    monkeypatch.setattr(bench.spice, "run", lambda folder, deck, label: log)
    record, read = bench.reference(fake_corner(tmp_path))
    assert record["swing"] == pytest.approx(0.330 + 0.020 * 0.6, rel=1e-9)
    assert record["im"] == pytest.approx(0.00187 + 0.0001 * 0.6, rel=1e-9)
    assert record["centre"] == 0.38
    assert (read.code, read.vctrl, read.im, read.rd) == (16, bench.REFERENCE_VCTRL, 0.00197, -62.7)
    monkeypatch.setattr(bench.spice, "run", lambda folder, deck, label: log.splitlines()[0])
    with pytest.raises(spice.SpiceError, match="1 records printed where 3"):
        bench.reference(fake_corner(tmp_path))


# DC table lines of the loop block on a grid of 21 VPK by 11 VCTRL, with
# 400 nA per volt of VPK, 30 nS at VCTRL and the clamp shut
def table_lines(skip=None):
    lines = []
    for v in np.linspace(0.0, 0.5, 11):
        for vpk in np.linspace(0.1, 1.1, 21):
            vf = v
            push = 400e-9 * (0.5 - vpk) - 30e-9 * v
            lines.append(f"model_loop_table: vpk {vpk:.4f} vctrl {v:.4f} push {push:.6e} vf {vf:.6f}")
    if skip is not None:
        del lines[skip]
    return lines


def test_loop_table_grid():
    print("checking the loop table read back as VCTRL rows by VPK columns")
    records = spice.records("\n".join(table_lines()), "model_loop_table", ("vpk", "vctrl", "push", "vf"))
    vpk, vctrl, push, vf = bench.loop_table(records)
    assert vpk.shape == (21,) and vctrl.shape == (11,) and push.shape == (11, 21)
    assert push[0, 0] == pytest.approx(160e-9, rel=1e-6)
    assert push[10, 20] == pytest.approx(-240e-9 - 15e-9, rel=1e-6)


def test_loop_table_refuses_a_missing_point():
    print("checking that a table with a point missing fails")
    records = spice.records("\n".join(table_lines(skip=40)), "model_loop_table", ("vpk", "vctrl", "push", "vf"))
    with pytest.raises(spice.SpiceError, match="not a grid"):
        bench.loop_table(records)


def test_large_signal_adds_back_the_current_through_rz():
    print("checking the loop current besides RZ and the clamp's current from the held table")
    from model import ducaro_model as dm

    records = spice.records("\n".join(table_lines()), "model_loop_table", ("vpk", "vctrl", "push", "vf"))
    table = bench.loop_table(records)
    # Clamp drawing 7.5 nA at VF 0.47 V from VCTRL held at 0.5 V
    table[3][10, :] = 0.47
    table[2][10, :] -= (0.5 - 0.47) / 4e6
    items = [
        dm.Balance(16, 10.0, 0.20, 2e-3, 0.34, -400.0, 4000.0, -300.0, 150.0, 0.1),
        dm.Balance(16, 50.0, 0.40, 2e-3, 0.34, -400.0, 6000.0, -300.0, 150.0, 0.1),
    ]
    small = [(16, -1.0, 0.5, 0.45, -300.0, 0.2), (16, 0.20, 0.20, 0.20, -30.0, 0.3), (16, 0.40, 0.40, 0.40, -90.0, 0.4)]
    model = bench.large_signal(items, 0.34, (items[0], dm.Filter(4e6, 15e-12, 10e-9, 0.0)), small,
                               [(0.32, 0.48), (0.36, 0.52)], table)
    assert model.clamp == 0.45 and model.detector_rest == 0.2
    assert model.clamp_vf[-1] == pytest.approx(0.47) and model.clamp_push[-1] == pytest.approx(7.5e-9, rel=1e-6)
    assert dm.loop_current(model, 0.5, 0.5) == pytest.approx(-15e-9, rel=1e-6)
    assert dm.loop_current(model, 0.3, 0.1) == pytest.approx(80e-9 - 3e-9, rel=1e-6)


def test_line_pair_brackets_the_balance():
    print("checking that code 16's line takes reads on either side of -Rm")
    from model.ducaro_model import DipoleRead

    reads = [
        DipoleRead(16, 0.45, 1.79e-3, 0.30, -45.5, -390.0),
        DipoleRead(16, 0.26, 1.77e-3, 0.30, -4.7, -342.6),
        DipoleRead(16, 0.285, 1.71e-3, 0.29, -5.3, -341.6),
    ]
    pair = bench.line_pair(reads, 10.0)
    assert [r.vctrl for r in pair] == [0.45, 0.285]
    pair = bench.line_pair(reads[1:], 10.0)
    assert [r.vctrl for r in pair] == [0.285, 0.26]
