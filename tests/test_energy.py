"""Energy bench tests"""

from pathlib import Path

import pytest

from spice import SpiceError, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "energy.sp"
NETLIST = ROOT / "build" / "netlist" / "latch.spice"
NETWORK = ROOT / "tests" / "cases" / "energy_network.sp"
CAPACITANCE = ROOT / "tests" / "cases" / "energy_capacitance.sp"
PARTS = ("energy_vdd_fj", "energy_pre_fj", "energy_clk_fj")
FIGURES = (*PARTS, "energy_fj")
LEVELS = ("c_a_ff", "c_a_ramp_ff", "c_f_ff", "c_na_ff", "c_qa_ff", "c_clk_ff",
          "f_precharge_v", "winner_low_v", "winner_stage_peak_v", "qa_after_decision_v")

VDD = 1.2
PERIOD = 62.5e-9

# The band of hand / bench at tt, which a bench figure doubled or halved leaves
HAND_BAND = (0.55, 1.0)


def read_run(text):
    """The bench's four figures in fJ, whose parts must add up to the total."""
    figures = read_figures(text, FIGURES)

    # Check the sum, each figure printed to seven digits
    parts = sum(figures[name] for name in PARTS)
    if abs(figures["energy_fj"] - parts) > 1e-5 * sum(abs(figures[name]) for name in FIGURES):
        raise SpiceError(f"energy_fj = {figures['energy_fj']} is not the sum of its parts, {parts}")
    return figures


# Networks in place of the latch: (name, clock capacitor in F, resistors from VDD, PREA and PREB in ohm).
# The parts come in a different order of size in each.
NETWORKS = [
    ("vdd_over_pre_over_clock", 10e-15, 2e6, 4e6, 12e6),
    ("clock_over_pre_over_vdd", 40e-15, 6e6, 12e6, 3e6),
]


def network_misses(folder, bench, clock_cap, vdd_res, prea_res, preb_res):
    """The figures of a bench on a known network that miss their hand values by more than 1 %."""
    params = {"clock_cap": f"{clock_cap:g}", "vdd_res": f"{vdd_res:g}", "prea_res": f"{prea_res:g}", "preb_res": f"{preb_res:g}"}
    expected = {
        "energy_vdd_fj": VDD**2 / vdd_res * PERIOD * 1e15,
        "energy_pre_fj": VDD**2 * (1 / prea_res + 1 / preb_res) * PERIOD * 1e15,
        "energy_clk_fj": clock_cap * VDD**2 * 1e15,
    }
    expected["energy_fj"] = sum(expected.values())
    print(f"known network {params}")
    figures = read_run(run_ngspice(folder, bench, params, NETWORK))
    for name in FIGURES:
        print(f"known network: {name} = {figures[name]:.4f}, expected {expected[name]:.4f}, ratio {figures[name] / expected[name]:.5f}")
    return [name for name in FIGURES if abs(figures[name] / expected[name] - 1) > 0.01]


@pytest.mark.parametrize("elements", [case[1:] for case in NETWORKS], ids=[case[0] for case in NETWORKS])
def test_known_network_reads_back(tmp_path, elements):
    assert network_misses(tmp_path, BENCH, *elements) == []


# Faults planted in a copy of the bench: (name, text, replacement)
PLANTED = [
    ("vdd_part_doubled", "e_vdd / cycles * 1e15", "e_vdd / cycles * 2e15"),
    ("preb_sign_swapped", "- v(preb) * i(bpreb)", "+ v(preb) * i(bpreb)"),
    ("clock_window_whole_cycle", "(phase lt 4.9875n)", "(phase lt 62.5n)"),
    ("half_the_cycles_integrated", "let stop = 62.5n * cycles", "let stop = 62.5n * cycles / 2"),
    ("clock_part_over_half_the_cycles", "v(vdd)[0] / cycles", "v(vdd)[0] / (cycles / 2)"),
]


@pytest.mark.parametrize("text, replacement", [case[1:] for case in PLANTED], ids=[case[0] for case in PLANTED])
def test_known_network_catches_a_planted_fault(tmp_path, text, replacement):
    deck = BENCH.read_text()
    assert deck.count(text) == 1, f"the bench no longer holds {text!r}"
    planted = tmp_path / "energy_planted.sp"
    planted.write_text(deck.replace(text, replacement))
    print(f"planted: {text!r} as {replacement!r}")
    misses = network_misses(tmp_path, planted, *NETWORKS[0][1:])
    print(f"planted: misses {misses}")
    assert misses


@pytest.fixture(scope="module")
def latch_energy(tmp_path_factory):
    """The bench's figures on the latch netlist at tt."""
    assert NETLIST.exists(), "build/netlist/latch.spice is missing: make it with `make build`"
    print("energy bench: latch netlist at tt")
    figures = read_run(run_ngspice(tmp_path_factory.mktemp("energy"), BENCH, {}, NETLIST))
    print(f"energy bench: {figures}")
    return figures


def test_latch_prints_positive_parts_that_add_up(latch_energy):
    for name in FIGURES:
        print(f"energy bench: {name} = {latch_energy[name]:.3f}")
        assert latch_energy[name] > 0, name


def test_hand_energy_lies_below_the_bench(tmp_path, latch_energy):
    print("switched capacitances: latch netlist at tt")
    levels = read_figures(run_ngspice(tmp_path, CAPACITANCE, {}, NETLIST), LEVELS)
    for name in LEVELS:
        print(f"switched capacitances: {name} = {levels[name]:.4f}")

    # Check the decision and the sweep against the ramp
    # The levels belong to a decision that A won, as +1 mV on PREA - PREB asks for.
    assert levels["qa_after_decision_v"] > 0.9 * VDD
    assert 0 < levels["f_precharge_v"] < VDD
    assert 0 < levels["winner_low_v"] < VDD
    assert abs(levels["c_a_ff"] / levels["c_a_ramp_ff"] - 1) <= 0.01

    # Add the switched charges of one decision
    # The loser's node falls to 0 and the winner's dips to the common mode; both recharge from
    # 1.2 V rails, as do F from its precharge level, the loser's NA and QA, and CLK.
    c_a, c_f = levels["c_a_ff"], levels["c_f_ff"]
    parts = {
        "loser's node": c_a * VDD**2,
        "winner's node": c_a * VDD * (VDD - levels["winner_low_v"]),
        "F": c_f * VDD * levels["f_precharge_v"],
        "NA": levels["c_na_ff"] * VDD**2,
        "QA with 5 fF": levels["c_qa_ff"] * VDD**2,
        "CLK pin": levels["c_clk_ff"] * VDD**2,
    }
    hand = sum(parts.values())
    bench = latch_energy["energy_fj"]
    for name, energy in parts.items():
        print(f"hand energy: {name} {energy:.2f} fJ")
    print(f"hand energy {hand:.2f} fJ, bench {bench:.2f} fJ, hand / bench = {hand / bench:.3f}, band {HAND_BAND}")

    # Expect the hand figure below the bench's
    # The hand figure leaves out crowbar current, leakage, and the winner's buffer chain where it
    # switches (winner_stage_peak_v). At the sizes of the latch study a run at tt read 66.8
    # against 83.9 fJ, hand / bench = 0.80.
    assert HAND_BAND[0] <= hand / bench <= HAND_BAND[1]


GOOD = "energy_vdd_fj = 6.382806e+01\nenergy_pre_fj = 3.218296e+01\nenergy_clk_fj = 1.045715e+01\nenergy_fj = 1.064682e+02\n"


def test_parser_reads_ngspice_print_lines():
    assert read_run(GOOD) == {"energy_vdd_fj": 63.82806, "energy_pre_fj": 32.18296, "energy_clk_fj": 10.45715, "energy_fj": 106.4682}


@pytest.mark.parametrize("old, new", [
    ("1.064682e+02\n", "1.064682e+02x\n"),
    ("3.218296e+01\n", "nan\n"),
    ("energy_clk_fj =", "energy_clk_fj:"),
    ("6.382806e+01\n", "\n"),
    ("1.045715e+01\n", "1.045715e+01 fJ\n"),
    ("energy_fj = 1.064682e+02\n", "energy_fj = 1.064682e+02\nenergy_fj = 1.064682e+02\n"),
], ids=["trailing_junk", "nan", "colon", "empty", "unit", "twice"])
def test_parser_rejects_a_garbled_line(old, new):
    print(f"parser: garbled {old!r} as {new!r}")
    with pytest.raises(SpiceError, match="garbled"):
        read_run(GOOD.replace(old, new))


@pytest.mark.parametrize("name", FIGURES)
def test_parser_rejects_a_missing_figure(name):
    text = "".join(line + "\n" for line in GOOD.splitlines() if not line.startswith(f"{name} "))
    print(f"parser: missing {name}")
    with pytest.raises(SpiceError, match=f"no {name}"):
        read_run(text)


@pytest.mark.parametrize("old, new", [
    ("1.064682e+02", "1.074682e+02"),
    ("3.218296e+01", "-3.218296e+01"),
], ids=["total_off", "part_sign"])
def test_parser_rejects_a_total_that_is_not_the_sum(old, new):
    print(f"parser: {old} as {new}")
    with pytest.raises(SpiceError, match="not the sum"):
        read_run(GOOD.replace(old, new))


def test_parser_rejects_an_empty_log():
    with pytest.raises(SpiceError, match="no energy_vdd_fj"):
        read_run("")
