"""Known answers of the logic bench's readers and pulse measure."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import logic_bench  # noqa: E402

CELL = """module cell (X, A, B);
\tspecify
\t\tif (B == 1'b0)
\t\t\t(posedge A => (X : A)) = (0.0,0.0);
\t\tifnone
\t\t\t(posedge A => (X : A)) = (0.0,0.0);
\t\t(B => X) = (0.0,0.0);
\tendspecify
endmodule
"""

SDF = r"""(DELAYFILE
 (SDFVERSION "3.0")
 (VOLTAGE 1.080::1.080)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 125.000::125.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT A u1.A (0.000:0.000:0.000))
    (INTERCONNECT u1.Y ready\$q.D (0.001:0.001:0.002) (0.001:0.001:0.002))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.044:0.046:0.048) (0.045:0.048:0.051))
   )
  )
 )
)
"""


def test_ifnone_edge_paths_are_dropped():
    stripped = logic_bench.strip_ifnone_edges(CELL)
    print("stripped the cell's ifnone edge path")
    assert "ifnone" not in stripped
    assert stripped.count("(posedge A => (X : A))") == 1
    assert "if (B == 1'b0)" in stripped and "(B => X)" in stripped


def test_ifnone_level_path_is_refused():
    with pytest.raises(ValueError):
        logic_bench.strip_ifnone_edges(CELL.replace("(posedge A => (X : A))", "(A => X)"))
    with pytest.raises(ValueError):
        logic_bench.strip_ifnone_edges("")


def test_sdf_keeps_cell_delays_and_inner_wires():
    tidy = logic_bench.tidy_sdf(SDF)
    print("tidied the SDF")
    assert "IOPATH A Y (0.044:0.046:0.048) (0.045:0.048:0.051)" in tidy
    assert r"INTERCONNECT u1.Y ready\$q.D (0.001:0.001:0.002)" in tidy
    for gone in ("INTERCONNECT A ", "VOLTAGE", "PROCESS", "TEMPERATURE"):
        assert gone not in tidy
    assert tidy.count("(") == tidy.count(")")


def test_port_wires_within_the_limit_are_dropped():
    slow = SDF.replace("(0.000:0.000:0.000))", "(0.007:0.007:0.008))")
    tidy = logic_bench.tidy_sdf(slow, port_wire_limit_ns=0.01)
    assert "INTERCONNECT A " not in tidy and "INTERCONNECT u1.Y" in tidy
    empty_top = SDF.replace("    (INTERCONNECT u1.Y ready\\$q.D (0.001:0.001:0.002) (0.001:0.001:0.002))\n", "")
    assert '"top"' not in logic_bench.tidy_sdf(empty_top)


def test_sdf_with_a_long_port_wire_or_garbled_is_refused():
    with pytest.raises(ValueError):
        logic_bench.tidy_sdf(SDF.replace("(0.000:0.000:0.000))", "(0.010:0.012:0.015))"))
    with pytest.raises(ValueError):
        logic_bench.tidy_sdf("DELAYFILE (CELL")
    with pytest.raises(ValueError):
        logic_bench.tidy_sdf(SDF.replace("IOPATH", "PORT"))


def test_figures_are_read():
    text = "step: one\nchecks = 12\nfailures = 0\nfailures = 3\nclk_delay_ns = 0.310\n"
    figures = logic_bench.read_figures(text, ["checks", "failures", "clk_delay_ns"])
    assert figures == {"checks": 12, "failures": 3, "clk_delay_ns": 0.31}


def test_garbled_figures_are_refused():
    with pytest.raises(ValueError):
        logic_bench.read_figures("failures = none\n", ["failures"])
    with pytest.raises(ValueError):
        logic_bench.read_figures("checks = 12\nfailures 0\n", ["checks", "failures"])


def test_pulse_measure_reads_a_late_rise(tmp_path):
    # Delay each CLK rise by a tenth of a period, so that every pulse is 40 %
    # high and 60 % low.
    rtl = (ROOT / "logic" / "ducaro_ctrl.sv").read_text()
    inner = rtl.replace("module ducaro_ctrl (", "module ducaro_ctrl_inner (")
    design = tmp_path / "late_rise.sv"
    design.write_text(inner + (CASES / "ctrl_late_rise.sv").read_text())
    cells = tmp_path / "cells.v"
    kit = logic_bench.kit_cells() / "verilog" / "sg13g2_stdcell.v"
    cells.write_text(logic_bench.strip_ifnone_edges(kit.read_text()))
    figures = logic_bench.simulate("late_rise", design, tmp_path, cells)
    assert figures["clk_start_high_min_pct"] == pytest.approx(40, abs=0.01)
    assert figures["clk_stop_high_min_pct"] == pytest.approx(40, abs=0.01)
    assert figures["clk_start_low_min_pct"] == pytest.approx(60, abs=0.01)
    assert figures["clk_stop_low_min_pct"] == pytest.approx(60, abs=0.01)
    assert figures["clk_delay_ns"] == pytest.approx(2.5, abs=0.001)
    assert figures["failures"] > 0
