import os

import numpy as np
import pytest

from model import bench, blockruns, decks, design, noise, spice

CASES = os.path.join(os.path.dirname(__file__), "cases")
EXPECTED = ["m_ifs", "m_r_a", "m_done"]


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# LOG PARSER

def test_parser_reads_a_good_log():
    values = spice.parse(read("model_log_good.txt"), EXPECTED)
    assert values["m_ifs"] == pytest.approx(510.57e-6)
    assert values["m_r_a"] == pytest.approx(25043)


@pytest.mark.parametrize("case", ["model_log_missing.txt", "model_log_garbled.txt", "model_log_nan.txt",
                                  "model_log_twice.txt", "model_log_failed.txt"])
def test_parser_refuses_a_bad_log(case):
    with pytest.raises(spice.SimulationError):
        spice.parse(read(case), EXPECTED)


def test_ngspice_error_fails_the_run(tmp_path):
    deck = "* broken\n.include nokit_models.spice\nV1 a 0 1\n.control\nop\nlet m_done = 1\nprint m_done\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "broken", str(tmp_path), ["m_done"])


def test_ngspice_garbled_figure_fails_the_run(tmp_path):
    deck = "* garbled\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho m_ifs = 1.0e-3x\nlet m_done = 1\nprint m_done\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "garbled", str(tmp_path), ["m_ifs", "m_done"])


def test_ngspice_good_figure(tmp_path):
    deck = "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet m_i = -i(V1)\nprint m_i\n.endc\n.end\n"
    assert spice.run(deck, "good", str(tmp_path), ["m_i"])["m_i"] == pytest.approx(1e-3)


# BLOCK-RUN FIGURES

def test_pooled_sigma_known_answer():
    rng = np.random.default_rng(3)
    units = np.array(design.CELL_UNITS)
    draws = []
    for _ in range(400):
        eps = rng.normal(0, 0.01, size=design.UNITS)
        bounds = np.cumsum((0,) + design.CELL_UNITS)
        draws.append([2e-6 * np.sum(1 + eps[lo:hi]) for lo, hi in zip(bounds[:-1], bounds[1:])])
    sigma, error = blockruns.pooled_sigma(draws)
    assert error == pytest.approx(1 / np.sqrt(2 * 400 * 18))
    assert abs(sigma / 0.01 - 1) < 3 * error
    assert units.sum() == 255


def test_unit_errors_of_equal_units_are_zero():
    cells = 2e-6 * np.array(design.CELL_UNITS)
    assert np.allclose(blockruns.unit_errors(cells), 0)


def test_unit_error_of_one_high_cell():
    cells = 2e-6 * np.array(design.CELL_UNITS, dtype=float)
    cells[18] *= 1.01
    errors = blockruns.unit_errors(cells)
    assert errors[18] > 0 > errors[4]


@pytest.mark.parametrize("cells", [[1e-6] * 18, [1e-6] * 18 + [-1e-6]])
def test_unit_errors_refuse_a_wrong_draw(cells):
    with pytest.raises(blockruns.BlockRunError):
        blockruns.unit_errors(cells)


def test_output_impedance_known_answer():
    # 255 units of 40 Gohm: 6.375 nA/V at full scale, 0.6375 nA over the 0.1 V sweep
    assert blockruns.output_impedance(510e-6 + 0.31875e-9, 510e-6 - 0.31875e-9) == pytest.approx(40e9)


def test_output_impedance_refuses_a_rising_current():
    with pytest.raises(blockruns.BlockRunError):
        blockruns.output_impedance(510e-6 - 1e-9, 510e-6 + 1e-9)


def test_resistor_sheet_and_heads():
    sheet, heads = blockruns.resistor(25000.0, 49000.0)
    assert sheet == pytest.approx(24000.0 / design.R_REF_LENGTH_UM * design.R_REF_WIDTH_UM)
    assert heads == pytest.approx(1000.0)
    assert blockruns.r_ref(sheet, heads) == pytest.approx(25000.0)


def test_resistor_refuses_swapped_lengths():
    with pytest.raises(blockruns.BlockRunError):
        blockruns.resistor(49000.0, 25000.0)


def test_supply_slope_sign():
    assert blockruns.supply_slope(510e-6, 510.1e-6) > 0 > blockruns.supply_slope(510.1e-6, 510e-6)


# NOISE

def test_flat_spectrum_integrates_to_density_times_root_band():
    frequency = np.logspace(1, 6, 101)
    assert noise.integrated(frequency, np.full(101, 1e-12)) == pytest.approx(1e-12 * np.sqrt(1e6 - 10), rel=1e-9)


def test_flicker_spectrum_integrates_to_log_band():
    frequency = np.logspace(1, 6, 11)
    density = np.sqrt(1e-20 / frequency)
    assert noise.integrated(frequency, density) == pytest.approx(np.sqrt(1e-20 * np.log(1e5)), rel=1e-9)


def test_spot_density():
    frequency = np.logspace(1, 6, 11)
    assert noise.spot(frequency, np.sqrt(1e-20 / frequency), 1e3) == pytest.approx(np.sqrt(1e-23))


@pytest.mark.parametrize("case", ["model_noise_short.txt", "model_noise_garbled.txt", "model_noise_absent.txt"])
def test_bad_spectrum_fails(case):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(os.path.join(CASES, case))


# BENCH

def test_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"]:
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not set" in capsys.readouterr().err


def test_bench_fails_on_a_failed_simulation(monkeypatch, tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(SHEET)
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "0.5",
                        "SIGNOFF_SEED": "1"}.items():
        monkeypatch.setenv(name, value)

    def failed(*args):
        raise spice.SimulationError("simulation reported: doAnalyses: Too many iterations without convergence")
    monkeypatch.setattr(spice, "run", failed)
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "Too many iterations" in output.err
    assert "=" not in output.out


def test_distribution_file(tmp_path):
    population = bench.montecarlo.run(0.01, 2e-6, np.inf, 0.0, 0.0, 5, 1)
    path = tmp_path / "model_mc.txt"
    bench.write_distribution(str(path), population)
    lines = path.read_text().splitlines()
    assert lines[0] == "inl_max_lsb dnl_max_lsb"
    assert len(lines) == 6
    assert np.allclose(np.loadtxt(str(path), skiprows=1)[:, 0], population.inl_max, rtol=1e-5)


# DECKS

def test_further_draw_seed_goes_ahead_of_the_header():
    deck = decks.mismatch("HEADER.spice", "CELLS.spice", "/root", seed=5).splitlines()
    assert deck.index(".option seed=5") < deck.index(".include HEADER.spice")


def test_sample_draw_keeps_the_header_seed():
    assert ".option seed" not in decks.mismatch("HEADER.spice", "CELLS.spice", "/root")


def test_corner_deck_turns_mismatch_off_after_the_header():
    deck = decks.main("HEADER.spice", "CELLS.spice", "/root", "xrref").splitlines()
    assert deck.index(".param MC_MM_SWITCH=0") > deck.index(".include HEADER.spice")


def test_corner_deck_leaves_klu_before_noise():
    deck = decks.main("HEADER.spice", "CELLS.spice", "/root", "xrref").splitlines()
    noise = next(index for index, line in enumerate(deck) if line.startswith("noise "))
    assert deck.index("option sparse") < deck.index("op", deck.index("option sparse")) < noise


def test_corner_deck_reads_rref_noise_by_the_name_given():
    deck = decks.main("HEADER.spice", "CELLS.spice", "/root", "x121")
    assert "let m_rref_thermal = onoise_total_r.xref.xvi.x121.x0.rbody_thermal" in deck


SHEET = """.subckt other A B
XRREF VSSA SENSE VSSA sky130_fd_pr__res_high_po_5p73 L=440 mult=1 m=1
.ends
.subckt vi_ref VDDA VSSA GATE SENSE IBN IBC IBS VLOW PDB PD
XRSR[0] SR RMR VSSA sky130_fd_pr__res_high_po_5p73 L=54.1 mult=1 m=1
XRREF VSSA SENSE VSSA sky130_fd_pr__res_high_po_5p73 L=440 mult=1 m=1
XRZ CGB GATE VSSA sky130_fd_pr__res_high_po_1p41 L=20 mult=1 m=1
.ends
"""


def test_rref_found_on_the_sheet_and_in_an_extraction(tmp_path):
    sheet = tmp_path / "sheet.spice"
    sheet.write_text(SHEET)
    assert decks.rref_instance(str(sheet)) == "xrref"
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(SHEET.replace("XRREF VSSA SENSE", "X121 SENSE VSSA").replace("L=440 mult=1 m=1", "l=439.99"))
    assert decks.rref_instance(str(extracted)) == "x121"


@pytest.mark.parametrize("spoil", [
    lambda text: text.replace(".subckt vi_ref", ".subckt vi_ref_old"),
    lambda text: text.replace("XRREF VSSA SENSE VSSA sky130_fd_pr__res_high_po_5p73 L=440 mult=1 m=1\nXRZ",
                              "XRREF VSSA SENSE VSSA sky130_fd_pr__res_high_po_1p41 L=440 mult=1 m=1\nXRZ"),
    lambda text: text.replace("XRZ CGB GATE", "XRX SENSE VSSA").replace("res_high_po_1p41 L=20", "res_high_po_5p73 L=20"),
])
def test_rref_missing_or_twice_fails(tmp_path, spoil):
    path = tmp_path / "cells.spice"
    path.write_text(spoil(SHEET))
    with pytest.raises(decks.DeckError):
        decks.rref_instance(str(path))


def test_rref_unreadable_netlist_fails(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.rref_instance(str(tmp_path / "none.spice"))


# BENCH AGAINST A STAND-IN NGSPICE
# The stand-in prints a log of the tt run (sample 1) for each deck, or a spoilt copy, and writes the
# noise spectrum where the corner deck would.

FAKE = """#!/bin/sh
case "$2" in
  model_blocks.sp) cat {blocks}; cp {spectrum} noise_spectrum.txt ;;
  *) cat {array} ;;
esac
exit {status}
"""


def fake_ngspice(tmp_path, monkeypatch, blocks, status=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    (tmp_path / "blocks.log").write_text(blocks)
    script = folder / "ngspice"
    script.write_text(FAKE.format(blocks=tmp_path / "blocks.log", array=os.path.join(CASES, "model_array_tt.log"),
                                  spectrum=os.path.join(CASES, "model_noise_tt.txt"), status=status))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SHEET)
    for name, value in {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "0.5",
                        "SIGNOFF_SEED": "1"}.items():
        monkeypatch.setenv(name, value)
    return run


def test_bench_reads_good_block_runs(tmp_path, monkeypatch, capsys):
    run = fake_ngspice(tmp_path, monkeypatch, read("model_blocks_tt.log"))
    assert bench.main() == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["fs_error_pct"]) == pytest.approx(0.28294, rel=1e-4)
    assert float(figures["z_u_gohm"]) == pytest.approx(35.151, rel=1e-4)
    assert "estimate" in out and "periodic noise" in out
    assert (run / "model_mc.txt").read_text().startswith("inl_max_lsb dnl_max_lsb\n")


def test_bench_fails_without_rref_in_the_netlist(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, read("model_blocks_tt.log"))
    (tmp_path / "cells.spice").write_text(SHEET.replace("XRREF VSSA SENSE", "XRREF VSSA OTHER"))
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "between SENSE and VSSA" in output.err
    assert "=" not in output.out


@pytest.mark.parametrize("spoil, status, says", [
    (lambda log: log.replace("m_r_a = 2.504279313215e+04", "m_r_a = 2.504279313215e+0.4"), 0, "not a number"),
    (lambda log: log.replace("m_done = 1.000000000000e+00\n", ""), 0, "missing"),
    (lambda log: log.replace("m_onoise_total = 8.089310095442e-08", "m_onoise_total = nan"), 0, "not finite"),
    (lambda log: log, 1, "exited 1"),
    (lambda log: "doAnalyses: Too many iterations without convergence\n" + log, 0, "Too many iterations"),
    (lambda log: log.replace("m_ifs_hold_low = 5.105734560915e-04", "m_ifs_hold_low = 5.105720000000e-04"), 0,
     "does not fall"),
    (lambda log: log.replace("m_rref_thermal = 1.182427972245e-08", "m_rref_thermal = 0.0"), 0, "no thermal noise"),
    (lambda log: log.replace("m_onoise_total = 8.089310095442e-08", "m_onoise_total = 4.0e-08"), 0,
     "integrated noise"),
])
def test_bench_fails_on_a_bad_block_run(tmp_path, monkeypatch, capsys, spoil, status, says):
    fake_ngspice(tmp_path, monkeypatch, spoil(read("model_blocks_tt.log")), status)
    assert bench.main() == 1
    output = capsys.readouterr()
    assert says in output.err
    assert "=" not in output.out
