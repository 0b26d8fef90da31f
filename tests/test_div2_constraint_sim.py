# ------------------------------------------------------------------------------
# test_div2_constraint_sim.py
# Divider recovery and min_period against second simulations
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from undel import liberty, periodbench
from undel.char.plan import model_library
from undel.liberty import LibertyError
from undel.periodbench import Widths

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "period"
NETLIST = ROOT / "build" / "extracted" / "undel__div2_1.spice"

STAND_IN = CASES / "undel__div2_1_tt.lib"
LIBRARY = ROOT / "lib" / "undel__tt_025C_1v80.lib"

CELL = "undel__div2_1"
VDD = 1.8
LOAD_FF = 5.0
TRANSITION_NS = 0.1
RAMP_NS = TRANSITION_NS / 0.6
MAX_STEP = "5p"

# CLK to Q may exceed the reference by the characteriser's push-out limit,
# plus 1 ps for a second simulation with its own stimulus and step
PUSH_OUT_PS = 2.0
RESIMULATION_PS = 1.0

# One CLK pulse; the reference releases RESET_B this long before its rise
CLOCK_RISE_NS = 2.5
CLOCK_HIGH_NS = 0.6
REFERENCE_LEAD_NS = 2.0
STOP_NS = CLOCK_RISE_NS + CLOCK_HIGH_NS + 0.3

MEASURE_FAILED = re.compile(r"^\s*(Error: measure\s+(\w+)\b.*|meas\S*\s+tran\s+(\w+)\s.*failed!)\s*$")


def models() -> str:
    return str(model_library())


def netlist() -> Path:
    assert NETLIST.is_file(), f"{NETLIST} is missing; make builds it"
    return NETLIST


# ------------------------------------------------------------------------------
# Liberty values
# ------------------------------------------------------------------------------

def recovery_ns(path, clear_ns: float = TRANSITION_NS, clock_ns: float = TRANSITION_NS) -> float:
    """Recovery of RESET_B against the rising CLK at one point of its table."""
    library = liberty.read_library(path)
    liberty.check_units(library)
    timing = liberty.find_timing(liberty.find_cell(library, CELL), "RESET_B", "CLK", "recovery_rising")
    tables = timing.get_groups("rise_constraint")
    if len(tables) != 1:
        raise LibertyError(f"recovery_rising holds {len(tables)} rise_constraint tables")
    where = "recovery_rising rise_constraint"
    first = liberty.index(where, tables[0], "index_1")
    second = liberty.index(where, tables[0], "index_2")
    rows = liberty.attribute(tables[0], "values")
    if first is None or second is None or rows is None:
        raise LibertyError(f"{where}: index_1, index_2 or values missing")
    grid = [liberty.numbers(f"{where} values", row) for row in (rows if isinstance(rows, list) else [rows])]
    if len(grid) != len(first) or any(len(row) != len(second) for row in grid):
        raise LibertyError(f"{where}: values differ in shape from the index")

    def place(points, value, name):
        found = [k for k, point in enumerate(points) if abs(point - value) < 1e-9]
        if len(found) != 1:
            raise LibertyError(f"{where}: {name} has no point {value:g}")
        return found[0]
    return grid[place(first, clear_ns, "index_1 (RESET_B)")][place(second, clock_ns, "index_2 (CLK)")]


def clock_widths(path) -> Widths:
    """min_period, and the least CLK pulses of the pin's min_pulse_width group."""
    return periodbench.read_widths(liberty.read_library(path), VDD)


# ------------------------------------------------------------------------------
# Recovery deck
# ------------------------------------------------------------------------------

def step_pwl(middle_ns: float) -> str:
    start, end = middle_ns - RAMP_NS / 2, middle_ns + RAMP_NS / 2
    assert start > 0
    return f"pwl(0 0 {start:.6f}n 0 {end:.6f}n {VDD})"


def recovery_deck(value_ns: float) -> tuple[str, list[str]]:
    """RESET_B released value_ns before the CLK rise (value), half that
    (half), value_ns before the CLK fall (swapped), and 2 ns before the rise
    (reference), each into its own divider on one clock."""
    fall = CLOCK_RISE_NS + CLOCK_HIGH_NS
    releases = {"reference": CLOCK_RISE_NS - REFERENCE_LEAD_NS,
                "value": CLOCK_RISE_NS - value_ns,
                "half": CLOCK_RISE_NS - value_ns / 2,
                "swapped": fall - value_ns}
    clock = (f"pwl(0 0 {CLOCK_RISE_NS - RAMP_NS / 2:.6f}n 0 {CLOCK_RISE_NS + RAMP_NS / 2:.6f}n {VDD} "
             f"{fall - RAMP_NS / 2:.6f}n {VDD} {fall + RAMP_NS / 2:.6f}n 0)")
    lines = ["* undel__div2_1 recovery, second simulation",
             f'.lib "{models()}" tt',
             f'.include "{netlist()}"',
             ".temp 25",
             f"vsupply vpwr 0 {VDD}",
             f"vclk clk 0 {clock}"]
    for name, release in releases.items():
        lines += [f"vclear_{name} reset_b_{name} 0 {step_pwl(release)}",
                  f"cload_{name} q_{name} 0 {LOAD_FF:g}f",
                  f"x{name} clk reset_b_{name} q_{name} 0 0 vpwr vpwr {CELL}"]
    lines += [".control", "set num_threads=1", f"tran {MAX_STEP} {STOP_NS}n 0 {MAX_STEP}"]

    # Q is read just before the CLK fall starts
    names = []
    for name in releases:
        lines += [f"meas tran delay_{name} trig v(clk) val={VDD / 2} rise=1 "
                  f"targ v(q_{name}) val={VDD / 2} rise=1",
                  f"meas tran level_{name} find v(q_{name}) at={fall - RAMP_NS / 2 - 0.01:.6f}n"]
        names += [f"delay_{name}", f"level_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def run_deck(folder: Path, text: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines()
              if periodbench.NGSPICE_ERROR.search(line) and not MEASURE_FAILED.match(line)]
    assert not errors and done.returncode == 0, f"ngspice: {errors[:1] or done.returncode}"
    return output


def measures(output: str, names: list[str]) -> dict[str, float | None]:
    """Each measure's value, or None where ngspice says it failed."""
    found = {}
    for line in output.splitlines():
        failed = MEASURE_FAILED.match(line)
        if failed:
            name = (failed[2] or failed[3]).lower()
            if name in names:
                found.setdefault(name, None)
            continue
        words = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if words and words[1].lower() in names:
            try:
                found[words[1].lower()] = float(words[2])
            except ValueError:
                raise AssertionError(f"{words[1]} printed as {words[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise AssertionError(f"ngspice printed nothing for {missing[0]}")
    return found


def verdict(values: dict, name: str) -> tuple[bool, str]:
    """Q must rise on the CLK edge and reach VDD by the fall, no later than
    the reference allows."""
    reference = values["delay_reference"]
    if reference is None or values["level_reference"] < 0.9 * VDD:
        raise AssertionError("Q did not rise with RESET_B released 2 ns before CLK")
    delay = values[f"delay_{name}"]
    if delay is None:
        return False, "Q did not rise"
    if values[f"level_{name}"] < 0.9 * VDD:
        return False, f"Q at {values[f'level_{name}']:.3g} V before CLK falls"
    late_ps = (delay - reference) * 1e12
    if late_ps > PUSH_OUT_PS + RESIMULATION_PS:
        return False, f"CLK to Q {late_ps:.2f} ps later than the reference"
    return True, f"CLK to Q {late_ps:.2f} ps later than the reference"


@pytest.fixture(scope="module")
def recovery_run(tmp_path_factory):
    value_ns = recovery_ns(LIBRARY)
    text, names = recovery_deck(value_ns)
    output = run_deck(tmp_path_factory.mktemp("recovery"), text)
    return measures(output, names)


# ------------------------------------------------------------------------------
# Recovery at RESET_B 0.1 ns, CLK 0.1 ns
# ------------------------------------------------------------------------------

def test_recovery_at_liberty_value_toggles_in_time(recovery_run):
    works, why = verdict(recovery_run, "value")
    assert works, why


def test_recovery_at_half_value_fails(recovery_run):
    works, why = verdict(recovery_run, "half")
    assert not works, why


def test_recovery_against_falling_clock_fails(recovery_run):
    works, why = verdict(recovery_run, "swapped")
    assert not works, why
    assert why == "Q did not rise"


def reference(delay_ps: float) -> dict:
    return {"delay_reference": 280e-12, "level_reference": VDD,
            "delay_value": delay_ps * 1e-12, "level_value": VDD}


def test_verdict_at_the_limit_holds():
    assert verdict(reference(283.0), "value")[0]


def test_verdict_just_past_the_limit_fails():
    assert not verdict(reference(283.01), "value")[0]


def test_verdict_with_q_short_of_its_level_fails():
    values = reference(281.0) | {"level_value": 0.5 * VDD}
    assert verdict(values, "value") == (False, "Q at 0.9 V before CLK falls")


def test_verdict_without_reference_fails():
    with pytest.raises(AssertionError, match="released 2 ns before"):
        verdict(reference(281.0) | {"delay_reference": None}, "value")


def test_recovery_value_read():
    assert recovery_ns(STAND_IN) == pytest.approx(0.02211719)
    assert recovery_ns(STAND_IN, 0.01, 1.5) == pytest.approx(-0.15337109)
    assert recovery_ns(STAND_IN, 1.5, 0.01) == pytest.approx(0.87211719)


def test_recovery_off_the_grid_fails():
    with pytest.raises(LibertyError, match="no point 0.2"):
        recovery_ns(STAND_IN, 0.2, 0.1)


@pytest.mark.parametrize("name, words", [("undel__div2_1_missing.lib", "missing"),
                                         ("undel__div2_1_garbled.lib", "not a Liberty library"),
                                         ("undel__div2_1_tt_half.lib", "no timing arc")])
def test_recovery_from_bad_library_fails(name, words):
    with pytest.raises(LibertyError, match=words):
        recovery_ns(CASES / name)


def test_clock_widths_read():
    assert clock_widths(STAND_IN) == Widths(0.7755, 0.2256, 0.2957)


def test_clock_widths_of_earlier_form_fail():
    with pytest.raises(LibertyError,
                       match="cell undel__div2_1 has no timing arc CLK to CLK \\(min_pulse_width\\)"):
        clock_widths(CASES / "undel__div2_1_old_form.lib")


def test_measures_garbled_fail():
    with pytest.raises(AssertionError, match="printed as"):
        measures("delay_value = nokit\n", ["delay_value"])


def test_measures_missing_fail():
    with pytest.raises(AssertionError, match="nothing for level_value"):
        measures("delay_value = 2.8e-10\n", ["delay_value", "level_value"])


def test_failed_measure_is_none():
    output = ("Error: measure  delay_swapped  trig(TARG) : out of interval\n"
              " meas tran delay_swapped trig v(clk) val=0.9 rise=1 targ v(q_swapped) val=0.9 rise=1 failed!\n"
              "level_swapped       =  5.246983e-04\n")
    assert measures(output, ["delay_swapped", "level_swapped"]) == {
        "delay_swapped": None, "level_swapped": pytest.approx(5.246983e-04)}


# ------------------------------------------------------------------------------
# min_period through the period bench's deck
# ------------------------------------------------------------------------------

def period_counts(folder: Path, variants: dict[str, Widths]) -> dict[str, dict[str, periodbench.Count]]:
    """Counts of each duty of each variant of the CLK widths. The first
    variant runs the bench's deck as written, and each later one alters its
    clocks and runs again in the same session, so the kit's models load once."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f'* tt models\n.lib "{models()}" tt\n.temp 25\n')
    ports = periodbench.subckt_ports(netlist())
    items = {variant: periodbench.duties(widths) for variant, widths in variants.items()}
    first, *later = items
    names = [duty.name for duty in items[first]]
    vectors = " ".join(f"v(clk_{name}) v(q_{name})" for name in names)
    step = f"{periodbench.MAX_STEP_NS * 1e-9:.6g}"

    runs = []
    for variant in later:
        assert [duty.name for duty in items[variant]] == names, items[variant]
        for duty in items[variant]:
            points = periodbench.ramps(periodbench.clock_edges(duty), VDD)
            runs.append(f"alter @vclk_{duty.name}[pwl] = [ "
                        + " ".join(f"{time * 1e-9:.12g} {level:.6g}" for time, level in points) + " ]")
        runs += [f"tran {step} {periodbench.stop_ns(items[variant]) * 1e-9:.12g} 0 {step}",
                 f"wrdata {variant}_{periodbench.WAVES} {vectors}"]
    deck = periodbench.deck_text(items[first], "tt", VDD, header, NETLIST, ports)
    assert deck.count("\n.endc\n") == 1, "the bench's deck has no single .endc"
    deck = deck.replace("\n.endc\n", "\n" + "".join(f"{line}\n" for line in runs) + ".endc\n")

    waves = {first: periodbench.simulate(folder, deck)}
    waves |= {variant: folder / f"{variant}_{periodbench.WAVES}" for variant in later}
    counts = {}
    for variant, path in waves.items():
        found = periodbench.read_waves(path, names)
        counts[variant] = {duty.name: periodbench.count(found[duty.name], duty.period_ns, VDD)
                           for duty in items[variant]}
    return counts


# Widths taken against the falling edge swap the high and low phases
@pytest.fixture(scope="module")
def period_runs(tmp_path_factory):
    widths = clock_widths(LIBRARY)
    variants = {"value": widths,
                "half": Widths(widths.period_ns / 2, widths.high_ns / 2, widths.low_ns / 2),
                "swapped": Widths(widths.period_ns, widths.low_ns, widths.high_ns)}
    return period_counts(tmp_path_factory.mktemp("period"), variants)


def test_min_period_at_liberty_value_toggles(period_runs):
    for name, found in period_runs["value"].items():
        assert (found.rises, found.toggles) == (periodbench.CYCLES, periodbench.CYCLES), f"{name}: {found}"


def test_half_min_period_misses(period_runs):
    counts = period_runs["half"]
    assert all(found.rises == periodbench.CYCLES for found in counts.values())
    assert any(found.toggles < found.rises for found in counts.values()), counts


def test_min_period_against_falling_clock_misses(period_runs):
    counts = period_runs["swapped"]
    assert all(found.rises == periodbench.CYCLES for found in counts.values())
    assert any(found.toggles < found.rises for found in counts.values()), counts
