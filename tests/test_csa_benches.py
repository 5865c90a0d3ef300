"""CSA benches against hand values"""

import math
import re
import sys

import pytest
import yaml
from benchlib import BenchFailed, GarbledFigure, ROOT, bench_deck, printed, say, simulate

BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
import noise_shares  # noqa: E402

CASES = ROOT / "tests" / "cases" / "csa_bench"
HEADER = ".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_{cap}\n.temp 27\n.param vdd=1.2"
CSA_PORTS = "in out vdd vss vbp vcp vbn vbsf vbfb vbls"
BIAS_PORTS = "vdd vss ibias ifb lbp vcp lbsf lbfb"
GROUP_PORTS = "vdd vss vbp vcp vbn vbsf vbfb vbls lbp lbsf lbfb vbc"
CELLS = ("csa", "csa_bias", "csa_group")

# Bench constants
Q_E = 1.602e-19
NOMINAL_TEST_CAP = 5.15e-15
DETECTOR_F = 100e-15
RAMP_S = 1e-9
CHARGES = (200, 500, 1000, 2000, 5000, 10000)
LEAKAGES = (0.0, 1e-9)
SWEEP = (0.25e-9, 0.5e-9, 0.75e-9, 1e-9)
EDGES_NS = (1, 10, 30)
SUPPLY_STEPS_MV = (-10, 10)
GROUND_STEP_V = 0.001
RAMPS_US = (10, 1000)
START_WINDOW_S = 200e-6
SETTLE_BAND_V = 2e-3
LINE_BAND = 0.02
IBIAS_FEED_A = 0.5e-6
IFB_FEED_A = 14e-9

# Rails at the typical corner: the foot on vdd and 0, the far pixel 20 mV inside each
VDD = 1.2
PIXEL_GND = 0.02
PIXEL_VDD = VDD - PIXEL_GND

# Physics and simulator
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
GMIN_S = 1e-12

# Stand-in values
CF = 5e-15
NOISE_RF = 200e6
LOAD_OHM = 400e3
LOAD_PAST_OHM = 295e3
SLOW_RF = 900e6
PUSHED_A = 3e-6
IBIAS_AT = 0.4
IFB_AT = 0.7
COUPLING_F = 1e-15
DIODE_OHM = 1e6
LINE_OHM = 1e6
START_PATH_OHM = 120e6

# ngspice puts gmin across every diode, so the detector carries 1.02 pA besides its leakage:
# in sits on the pixel's ground at 20 mV and sub at -1 V
DETECTOR_GMIN_A = GMIN_S * (1.0 + PIXEL_GND)


# Parameters of the benches

def bench_param(bench, name):
    """Value in SI units of a .param of a bench, written with an m or f suffix."""
    text = (BENCHES / f"{bench}.sp").read_text()
    found = re.findall(rf"^\.param\b.*\b{name}=([\d.]+)([mf])\b", text, re.M)
    assert len(found) == 1, (bench, name, found)
    value, unit = found[0]
    return float(value) * {"m": 1e-3, "f": 1e-15}[unit]


# Hand values

def injection_cap(corner="typ"):
    """The bench's cap_cmim of 1.8 x 1.8 um in F: the corner scales its area term, not its edge."""
    area = 1.5e-15 * {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}[corner]
    return area * 1.8 * 1.8 + 0.04e-15 * 4 * 1.8


def injected(electrons, corner="typ"):
    """Charge in C that the bench's step puts through its test capacitor."""
    return electrons * Q_E * injection_cap(corner) / NOMINAL_TEST_CAP


def gain_hand(cf=CF):
    """Charge gain of an ideal integrator in uV per electron."""
    return 1e6 * Q_E / cf


def enc_hand(leak, rf=NOISE_RF, cf=CF):
    """ENC in electrons of an ideal charge amplifier with Rf across Cf.

    Rf gives kT/Cf at the output whatever its value. The detector's current gives shot noise
    2 q I through Rf || Cf, which is q I Rf / (2 Cf) at the output. Both are divided by q/Cf.
    """
    thermal = BOLTZMANN * KELVIN * cf / Q_E ** 2
    shot = (leak + DETECTOR_GMIN_A) * rf * cf / (2 * Q_E)
    return math.sqrt(thermal + shot)


def return_hand(i0, leak, level=0.01, cf=CF, electrons=10000):
    """Time in us from the hit until a core discharged at a constant i0 is within level of its step.

    The peak comes at the end of the 1 ns ramp, less what i0 took away during it. The output then
    falls 1 - level of that step at i0 less the detector's current. gmin across the hold diode
    adds g v to the discharge, which integrates to a logarithm.
    """
    net = i0 - leak - DETECTOR_GMIN_A
    step = (injected(electrons) - net * RAMP_S) / cf
    fall = cf / GMIN_S * math.log((net + GMIN_S * step) / (net + GMIN_S * level * step))
    return 1e6 * (RAMP_S + fall)


LINES = ("bp", "cp", "bsf", "bfb")


def lines_hand(bench, cascodes=None, sinks=None):
    """{line: (cascode vds, sink vds, current)} in V and A of the resistive group over the resistive foot.

    Each line runs from the group's supply through its diode, its cascode and the foot's sink to the
    foot's ground; vcp has no cascode. cascodes and sinks give the resistors that differ from 1 Mohm.
    """
    top = PIXEL_VDD + bench_param(bench, "gdrop")
    result = {}
    for line in LINES:
        over = 0.0 if line == "cp" else (cascodes or {}).get(line, LINE_OHM)
        under = (sinks or {}).get(line, LINE_OHM)
        current = top / (DIODE_OHM + over + under)
        result[line] = (current * over, current * under, current)
    return result


def held_line_hand(bench, line, ramp, hold):
    """Current in A into the foot's line at the run's end, with hold on that line inside the foot.

    The line sees its divider's share of the group's supply through the divider's parallel resistance,
    charging hold and the wire from zero. The supply starts at gdrop and ramps PIXEL_VDD more over ramp;
    the foot takes the sink's current and the hold capacitor's.
    """
    over = DIODE_OHM + (0.0 if line == "cp" else LINE_OHM)
    share = LINE_OHM / (over + LINE_OHM)
    tau = over * LINE_OHM / (over + LINE_OHM) * (hold + bench_param(bench, "cwire"))
    start, rise = share * bench_param(bench, "gdrop"), share * PIXEL_VDD
    fill = 1 - math.exp(-ramp / tau)
    at_ramp_end = start * fill + rise / ramp * (ramp - tau * fill)
    final = start + rise
    level = final + (at_ramp_end - final) * math.exp(-START_WINDOW_S / tau)
    return level / LINE_OHM + hold * (final - level) / tau


def lag_left(swing, ramp, tau, after):
    """Lag in V of one pole of tau behind a ramp of swing over ramp, after seconds past the ramp's end."""
    return swing / ramp * tau * (1 - math.exp(-ramp / tau)) * math.exp(-after / tau)


def settle_hand(swing, ramp, tau):
    """Time in us from the ramp's end until that lag is within 2 mV."""
    return 1e6 * tau * math.log(lag_left(swing, ramp, tau, 0.0) / SETTLE_BAND_V)


def kept(ramp, tau):
    """Fraction of a charge ramped in over ramp that Rf Cf = tau leaves at the ramp's end."""
    return tau / ramp * (1 - math.exp(-ramp / tau))


def shaped(t, tau, shaping):
    """Impulse response at t of Rf Cf = tau followed by one pole of time constant shaping, unit charge gain."""
    return tau / (tau - shaping) * (math.exp(-t / tau) - math.exp(-t / shaping))


def shaped_peak(tau, shaping, ramp=RAMP_S):
    """(time, height) of the peak after a charge ramped in over ramp, through Rf Cf and one pole.

    The output is the mean of the impulse response over the last ramp, so its peak comes where the
    response at t equals that at t - ramp. Bisection finds that time, the integral gives the height.
    """
    low, high = ramp, 20 * tau
    for _ in range(200):
        middle = (low + high) / 2
        if shaped(middle, tau, shaping) > shaped(middle - ramp, tau, shaping):
            low = middle
        else:
            high = middle
    t = (low + high) / 2

    def integral(x):
        return tau / (tau - shaping) * (-tau * math.exp(-x / tau) + shaping * math.exp(-x / shaping))

    return t, (integral(t) - integral(t - ramp)) / ramp


# Readers of the bench output

def figure_lines(text, pattern):
    """[(name, line)] of every line whose first word matches pattern, in order."""
    found = []
    for line in text.splitlines():
        match = re.match(rf"\s*({pattern})(?=\s|=|$)", line, re.I)
        if match:
            found.append((match[1].lower(), line))
    return found


def in_order(text, pattern, expected):
    """Values of the figure lines of text, whose names must be exactly expected, in its order."""
    found = figure_lines(text, pattern)
    names = [name for name, _ in found]
    if names != expected:
        place = next((i for i, pair in enumerate(zip(names, expected)) if pair[0] != pair[1]), min(len(names), len(expected)))
        raise GarbledFigure(f"{len(names)} figures for {len(expected)}; at {place}: "
                            f"{names[place:place + 1]} for {expected[place:place + 1]}")
    return [printed(line, name)[0] for name, line in found]


def rows_of(values, width):
    return [tuple(values[i:i + width]) for i in range(0, len(values), width)]


def read_inject(text):
    """[(electrons, step mV, peak ns, gain uV/e, rise ns)] in the bench's order, six charges at each leakage."""
    expected = [name for _ in LEAKAGES for electrons in CHARGES
                for name in (f"step_mv_{electrons}", "peak_ns", "gain_uv_per_e", "rise_ns")]
    values = in_order(text, r"step_mv_\d+|peak_ns|gain_uv_per_e|rise_ns", expected)
    electrons = [electrons for _ in LEAKAGES for electrons in CHARGES]
    return [(count, *row) for count, row in zip(electrons, rows_of(values, 4))]


NOISE_FIGURES = ("idd_ua", "idd_ua", "gain50_uv_per_e", "gain25_uv_per_e", "vnoise_uv", "gain_error_pct", "band_error_pct")
WITHHELD = "no enc:"


def read_blocks(text, heads, last, withheld, count, what):
    """One list of (name, line) per block of heads followed by last or its withheld line, count blocks in all."""
    found = figure_lines(text, "|".join(sorted(set(heads))) + f"|{last}|{withheld}")
    width = len(heads) + 1
    if len(found) != width * count:
        raise GarbledFigure(f"{len(found)} {what} figures for {width * count}")
    blocks = []
    for start in range(0, len(found), width):
        block = found[start:start + width]
        names = [name for name, _ in block]
        if tuple(names[:-1]) != tuple(heads) or names[-1] not in (last, withheld.lower()):
            raise GarbledFigure(f"{what} block out of order: {names}")
        blocks.append(block)
    return blocks


def read_noise(text):
    """One dict per leakage of the noise figures; enc_e is None where the bench withheld it."""
    result = []
    for block in read_blocks(text, NOISE_FIGURES, "enc_e", WITHHELD, len(LEAKAGES), "noise"):
        values = [printed(line, name)[0] for name, line in block[:-1]]
        figures = dict(zip(("idd_far_ua", "idd_near_ua") + NOISE_FIGURES[2:], values))
        name, line = block[-1]
        figures["enc_e"] = None if name == WITHHELD else printed(line, "enc_e")[0]
        result.append(figures)
    return result


LEAK_HEAD = ["baseline_mv", "replica_vds_mv", "ibias_room_mv", "ifb_room_mv", "cascode_vds_mv", "sink_vds_mv"]


def read_leak(text):
    """({figure: value} of the rest point, [(in mV, shift mV)] at each leakage of the sweep)."""
    expected = LEAK_HEAD + ["in_mv", "shift_mv"] * len(SWEEP)
    values = in_order(text, "|".join(LEAK_HEAD) + "|in_mv|shift_mv", expected)
    return dict(zip(LEAK_HEAD, values)), rows_of(values[len(LEAK_HEAD):], 2)


def read_recover(text):
    """[(returned, return us)] at each leakage."""
    rows = rows_of(in_order(text, "returned|return_us", ["returned", "return_us"] * len(LEAKAGES)), 2)
    for returned, _ in rows:
        if returned not in (0, 1):
            raise GarbledFigure(f"returned is {returned}, not 0 or 1")
    return [(int(returned), back) for returned, back in rows]


EDGE_FIGURES = ["edge_ns", "step_mv", "edge_mv", "edge_e"]
GROUND_FIGURES = ["ground_edge_mv", "ground_edge_e"]


def read_supply(text):
    """One dict per leakage: gain50, [(edge ns, step mV, edge mV, edge e)] down then up at each edge, and the
    ground edge."""
    width = len(EDGE_FIGURES)
    runs = len(EDGES_NS) * len(SUPPLY_STEPS_MV)
    block = ["gain50_uv_per_e"] + EDGE_FIGURES * runs + GROUND_FIGURES
    values = in_order(text, "|".join(sorted(set(block))), block * len(LEAKAGES))
    result = []
    for start in range(0, len(values), len(block)):
        part = values[start:start + len(block)]
        edges = rows_of(part[1:1 + width * runs], width)

        # Check each edge's steps, down before up
        expected = [(edge, step) for edge in EDGES_NS for step in SUPPLY_STEPS_MV]
        if [(edge, step) for edge, step, _, _ in edges] != expected:
            raise GarbledFigure(f"edges and steps {[row[:2] for row in edges]} for {expected}")
        result.append(dict(gain50_uv_per_e=part[0], edges=edges, ground_edge_mv=part[-2], ground_edge_e=part[-1]))
    return result


STARTUP_FIGURES = ("ramp_us", "line_bp_na", "line_cp_na", "line_bsf_na", "line_bfb_na", "ibias_na", "ifb_na",
                   "foot_vdd_na", "pixel_ua")
NOT_SETTLED = "not settled:"


def read_startup(text):
    """One dict per run, each ramp at each leakage; settle_us is None where the bench withheld it."""
    result = []
    for block in read_blocks(text, STARTUP_FIGURES, "settle_us", NOT_SETTLED, len(LEAKAGES) * len(RAMPS_US),
                             "start-up"):
        figures = {name: printed(line, name)[0] for name, line in block[:-1]}

        # Read the settling time, or None where withheld
        name, line = block[-1]
        figures["settle_us"] = None if name == NOT_SETTLED else printed(line, "settle_us")[0]
        if figures["settle_us"] is not None and figures["settle_us"] < 0:
            raise GarbledFigure(f"settle_us is {figures['settle_us']}, below 0")
        result.append(figures)

    # Check the ramps' order
    ramps = [figures["ramp_us"] for figures in result]
    if ramps != list(RAMPS_US) * len(LEAKAGES):
        raise GarbledFigure(f"ramps {ramps} us")
    return result


# Stand-in cells and runs

def stand_ins(amp, out, load=f"Rload vdd vss {LOAD_OHM:g}", coupling="", skip=(), out_ports="core out vss",
              foot="", group=""):
    """Library and the three cells: amp drives core from in, out follows core, load sits on vdd.

    fmid sits halfway up the pixel's rails, through an ideal source that draws nothing from them.
    out_ports lets an output stage also follow the supply. foot and group are parameters of the resistive
    foot and group parts.
    """
    parts = [(CASES / "stand_ins.spice").read_text()]
    if "csa" not in skip:
        parts.append(f".subckt csa {CSA_PORTS}\nXamp in core vss {amp}\nXout {out_ports} {out}\n"
                     f"Efmid fmid vss vdd vss 0.5\nEvfb vfb vss vdd vss 0.4\n{load}\n{coupling}\n.ends csa")
    if "csa_bias" not in skip:
        parts.append(f".subckt csa_bias {BIAS_PORTS}\nXfoot {BIAS_PORTS} resistive_foot "
                     f"ibias_at={IBIAS_AT} ifb_at={IFB_AT} {foot}\n.ends csa_bias")
    if "csa_group" not in skip:
        parts.append(f".subckt csa_group {GROUP_PORTS}\nXgroup {GROUP_PORTS} resistive_group {group}\n.ends csa_group")
    return "\n".join(parts)


def run(bench, folder, amp, out, cap="typ", **options):
    say(f"{bench}: {amp}, {out}, cap_{cap} {options.get('coupling', '')}")
    inserted = f"{HEADER.format(cap=cap)}\n{stand_ins(amp, out, **options)}"
    return simulate(bench_deck(BENCHES / f"{bench}.sp", inserted), folder, kit=True)


def void_output(bench, folder, amp, out, **options):
    """Output of a run that must be void, read from its log."""
    with pytest.raises(BenchFailed):
        run(bench, folder, amp, out, **options)
    return (folder / "ngspice.log").read_text()


# Square-law outputs whose gain at 25 e differs from that at 50 e by a set fraction
STEP25_V = injected(25) / CF


def curvature(error):
    """Coefficient in 1/V that gives gain25 / gain50 - 1 = error."""
    # gain25 / gain50 = (1 + k s) / (1 + 2 k s), with s the 25 e step
    return -error / (1 + 2 * error) / STEP25_V


NOISE_CASES = {
    "ideal": dict(amp="charge_amp", out="follower"),
    "rising_gain": dict(amp="charge_amp", out=f"curved curve={curvature(-0.011)!r}"),
    "falling_gain": dict(amp="charge_amp", out=f"curved curve={curvature(0.011)!r}", load=f"Ipush vss vdd {PUSHED_A:g}"),
    "rising_gain_inside": dict(amp="charge_amp", out=f"curved curve={curvature(-0.009)!r}"),
    "load_past": dict(amp="charge_amp", out="follower", load=f"Rload vdd vss {LOAD_PAST_OHM:g}"),
    "slow_rf": dict(amp=f"charge_amp rf={SLOW_RF!r}", out="follower"),
}


@pytest.fixture(scope="module")
def noise_runs(tmp_path_factory):
    """Noise bench output and run folder of each stand-in."""
    runs = {}
    for name, options in NOISE_CASES.items():
        folder = tmp_path_factory.mktemp(f"noise_{name}")
        output = run("noise", folder, **options)
        for leak, figures in zip(LEAKAGES, read_noise(output)):
            say(f"  {name} at {leak:g} A: {figures}")
        runs[name] = (output, folder)
    return runs


@pytest.fixture(scope="module")
def noise(noise_runs):
    return {name: output for name, (output, _) in noise_runs.items()}


def shares_of(folder):
    """Shares in electrons and the total, from the files of one noise run, 0 A first."""
    files = sorted(folder.glob(noise_shares.PATTERN))
    assert len(files) == len(LEAKAGES), files
    return [noise_shares.shares(path) for path in files]


# Noise bench

def test_enc_of_an_ideal_charge_amplifier_is_kt_over_cf(noise):
    # Tolerance: the band from 100 Hz to 10 GHz keeps all but 2 f1 Rf Cf + 1 / (2 pi^2 f2 Rf Cf)
    # of the rms (0.02 %), the 1 ns ramp lowers the 50 e peak by T / (2 Rf Cf) (0.05 %), and
    # .noise sums its points to about 0.05 %.
    plain = math.sqrt(BOLTZMANN * KELVIN * CF) / Q_E
    for leak, figures in zip(LEAKAGES, read_noise(noise["ideal"])):
        hand = enc_hand(leak)
        say(f"at {leak:g} A: enc {figures['enc_e']} e, hand {hand:.3f} e, sqrt(kT Cf)/q {plain:.3f} e")
        assert figures["enc_e"] == pytest.approx(hand, rel=0.003)

    # Without leakage only gmin's 1 pA of shot noise, 0.2 %, stands between ENC and sqrt(kT Cf)/q
    assert read_noise(noise["ideal"])[0]["enc_e"] == pytest.approx(plain, rel=0.005)


def test_enc_past_its_limit_with_a_slower_rf(noise):
    # Rf of 900 Mohm takes the detector's shot noise at 1 nA to 122 e, just past the 120 e limit
    for leak, figures in zip(LEAKAGES, read_noise(noise["slow_rf"])):
        hand = enc_hand(leak, rf=SLOW_RF)
        say(f"rf {SLOW_RF:g} ohm at {leak:g} A: enc {figures['enc_e']} e, hand {hand:.3f} e")
        assert figures["enc_e"] == pytest.approx(hand, rel=0.003)
    assert [figures["enc_e"] > 120 for figures in read_noise(noise["slow_rf"])] == [False, True]


def test_output_noise_is_kt_over_cf(noise):
    for leak, figures in zip(LEAKAGES, read_noise(noise["ideal"])):
        hand = gain_hand() * enc_hand(leak)
        say(f"at {leak:g} A: vnoise {figures['vnoise_uv']} uV, hand {hand:.2f} uV, band {figures['band_error_pct']} %")
        assert figures["vnoise_uv"] == pytest.approx(hand, rel=0.003)
        assert figures["band_error_pct"] < 0.5


def test_shares_are_rf_and_the_detector(noise, noise_runs):
    # Without leakage Rf's thermal noise is all there is, and at 1 nA the detector's shot noise joins it
    (quiet, quiet_total), (leaky, leaky_total) = shares_of(noise_runs["ideal"][1])
    enc = [figures["enc_e"] for figures in read_noise(noise["ideal"])]
    say(f"shares at 0 A: {quiet}; at 1 nA: {leaky}")
    assert quiet_total == pytest.approx(enc[0], rel=1e-3)
    assert leaky_total == pytest.approx(enc[1], rel=1e-3)
    plain = math.sqrt(BOLTZMANN * KELVIN * CF) / Q_E
    assert quiet["amp"] == pytest.approx(plain, rel=0.005)
    assert leaky["amp"] == pytest.approx(plain, rel=0.005)

    # Shot noise 2 q I through Rf Cf gives I Rf Cf / (2 q) electrons squared
    for found, leak in ((quiet, 0.0), (leaky, 1e-9)):
        hand = math.sqrt((leak + DETECTOR_GMIN_A) * NOISE_RF * CF / (2 * Q_E))
        say(f"  detector at {leak:g} A: {found['ddet']:.3f} e, hand {hand:.3f} e")
        assert found["ddet"] == pytest.approx(hand, rel=0.01)
    for found, total in ((quiet, quiet_total), (leaky, leaky_total)):
        assert math.sqrt(sum(value ** 2 for value in found.values())) == pytest.approx(total, rel=1e-3)

        # The near pixel, the foot, the group part and the mirrors reach no ideal output
        for name in ("near", "foot", "group", "periphery"):
            assert found[name] < 1e-3 * total


def test_small_signal_gain_is_q_over_cf(noise):
    # Rf Cf = 1 us takes 0.05 % off the 50 e peak during the 1 ns ramp
    for leak, figures in zip(LEAKAGES, read_noise(noise["ideal"])):
        say(f"at {leak:g} A: gain50 {figures['gain50_uv_per_e']}, gain25 {figures['gain25_uv_per_e']}, hand {gain_hand():.3f} uV/e")
        assert figures["gain50_uv_per_e"] == pytest.approx(gain_hand(), rel=0.002)
        assert figures["gain25_uv_per_e"] == pytest.approx(gain_hand(), rel=0.002)
        assert figures["gain_error_pct"] < 0.01


@pytest.mark.parametrize("case", ["rising_gain", "falling_gain"])
def test_gain_moving_with_charge_withholds_enc(noise, case):
    for leak, figures in zip(LEAKAGES, read_noise(noise[case])):
        say(f"{case} at {leak:g} A: gain error {figures['gain_error_pct']} %, enc {figures['enc_e']}")
        assert figures["gain_error_pct"] == pytest.approx(1.1, rel=0.02)
        assert figures["enc_e"] is None
    assert printed(noise[case], "enc_e") == []
    assert len(re.findall(r"(?m)^no ENC: ", noise[case])) == len(LEAKAGES)


def test_gain_just_inside_one_percent_divides_enc_by_the_larger_gain(noise):
    # The square adds 2 k s25 to the 50 e gain and nothing to the noise
    k = curvature(-0.009)
    for leak, figures in zip(LEAKAGES, read_noise(noise["rising_gain_inside"])):
        hand = enc_hand(leak) / (1 + 2 * k * STEP25_V)
        say(f"at {leak:g} A: gain error {figures['gain_error_pct']} %, enc {figures['enc_e']} e, hand {hand:.3f} e")
        assert figures["gain_error_pct"] == pytest.approx(0.9, rel=0.02)
        assert figures["enc_e"] == pytest.approx(hand, rel=0.003)


@pytest.mark.parametrize("case, ohm", [("ideal", LOAD_OHM), ("load_past", LOAD_PAST_OHM)])
def test_supply_current_is_the_load_with_its_sign(noise, case, ohm):
    # The far pixel's load sees its 1.16 V, the near pixel's the foot's 1.2 V. The group part's own
    # 1 uA is left out, as it is fed beside the pixel's ammeter. At the past load the near pixel draws
    # 4.07 uA, past the 4 uA limit, while the far one draws 3.93 uA.
    far, near = 1e6 * (PIXEL_VDD - PIXEL_GND) / ohm, 1e6 * VDD / ohm
    for figures in read_noise(noise[case]):
        say(f"{ohm:g} ohm on vdd: idd {figures['idd_far_ua']} and {figures['idd_near_ua']} uA, hand {far:.4f} and {near:.4f} uA")
        assert figures["idd_far_ua"] == pytest.approx(far, rel=1e-4)
        assert figures["idd_near_ua"] == pytest.approx(near, rel=1e-4)
        if case == "load_past":
            assert figures["idd_far_ua"] < 4 < figures["idd_near_ua"]


def test_supply_current_pushed_into_vdd_reads_negative(noise):
    for figures in read_noise(noise["falling_gain"]):
        say(f"{1e6 * PUSHED_A:g} uA pushed into vdd: idd {figures['idd_far_ua']} and {figures['idd_near_ua']} uA")
        assert figures["idd_far_ua"] == pytest.approx(-1e6 * PUSHED_A, rel=1e-4)
        assert figures["idd_near_ua"] == pytest.approx(-1e6 * PUSHED_A, rel=1e-4)


def test_enc_without_schematic_device_names(tmp_path):
    figures = read_noise(run("noise", tmp_path, "charge_amp", "follower"))
    assert figures[0]["enc_e"] == pytest.approx(enc_hand(0.0), rel=0.003)


# Inject bench

@pytest.mark.parametrize("cf", [5e-15, 8.17e-15])
def test_gain_is_q_over_cf_at_every_injection(tmp_path, cf):
    # The amplifier's gain of 1e6 leaves 2e-5 of the charge on the input
    rows = read_inject(run("inject", tmp_path, f"held_amp cf={cf!r}", "follower"))
    leaks = [leak for leak in LEAKAGES for _ in CHARGES]
    for (electrons, step, peak, gain, rise), leak in zip(rows, leaks):
        hand_step = 1e3 * injected(electrons) / cf
        say(f"{electrons} e at {leak:g} A: gain {gain} uV/e, hand {gain_hand(cf):.4f}; step {step} mV, hand {hand_step:.4f}; peak {peak} ns; rise {rise} ns")
        assert gain == pytest.approx(gain_hand(cf), rel=1e-3)
        assert step == pytest.approx(hand_step, rel=1e-3)

        # A plain copy of the integrator rises with the 1 ns ramp: 0.8 ns from 10 to 90 %
        assert rise == pytest.approx(0.8, rel=0.01)

        # Its top is flat after the ramp, so the greatest sample lies within half a time step of the ramp's end
        assert peak == pytest.approx(1e9 * RAMP_S, abs=0.25)
    assert [gain < 20 for *_, gain, _ in rows] == [gain_hand(cf) < 20] * len(rows)


@pytest.mark.parametrize("cap", ["bcs", "wcs"])
def test_gain_holds_with_another_test_capacitor(tmp_path, cap):
    rows = read_inject(run("inject", tmp_path, "held_amp", "follower", cap=cap))
    for electrons, step, _, gain, _ in rows:
        hand_step = 1e3 * injected(electrons, cap) / CF
        say(f"{electrons} e, cap_{cap}: step {step} mV, hand {hand_step:.4f}; gain {gain} uV/e, hand {gain_hand():.4f}")
        assert step == pytest.approx(hand_step, rel=1e-3)
        assert abs(step / (1e3 * injected(electrons) / CF) - 1) > 0.09
        assert gain == pytest.approx(gain_hand(), rel=1e-3)


def shaped_level(tau, shaping, level, ramp=RAMP_S):
    """Time at which the ramped response through Rf Cf and one pole first reaches level, rising."""
    def ramped(t):
        if t <= 0:
            return 0.0

        def integral(x):
            return tau / (tau - shaping) * (-tau * math.exp(-x / tau) + shaping * math.exp(-x / shaping))

        return (integral(t) - integral(max(t - ramp, 0.0))) / ramp

    low, high = 0.0, shaped_peak(tau, shaping, ramp)[0]
    for _ in range(200):
        middle = (low + high) / 2
        if ramped(middle) < level:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# Rf Cf of 2 us lets the output fall after its peak inside the window; the bench voids a run whose
# peak sits in the window's last 10 ns, as it would on the held amplifier's flat top
POLE_RF = 400e6


@pytest.mark.parametrize("tau", [8e-9, 12.6e-9])
def test_rise_through_one_pole_is_tau_ln9(tmp_path, tau):
    # Through one pole alone the 10-90 % rise is tau ln 9; Rf Cf lowers the peak and so the 90 % point,
    # which takes about 6 % off the rise. The hand value holds both, so the tolerance is only the
    # bench's time step. At 12.6 ns the rise lies just past the 25 ns limit.
    rows = read_inject(run("inject", tmp_path, f"charge_amp rf={POLE_RF:g}", f"pole tau={tau!r}"))
    decay = POLE_RF * CF
    _, height = shaped_peak(decay, tau)
    hand = 1e9 * (shaped_level(decay, tau, 0.9 * height) - shaped_level(decay, tau, 0.1 * height))
    say(f"tau {1e9 * tau:g} ns: hand rise {hand:.4f} ns against tau ln 9 = {1e9 * tau * math.log(9):.4f} ns")
    for electrons, _, _, gain, rise in rows:
        say(f"{electrons} e, tau {1e9 * tau:g} ns: rise {rise} ns, hand {hand:.4f} ns; gain {gain} uV/e")
        assert rise == pytest.approx(hand, rel=0.003)
        assert gain == pytest.approx(gain_hand() * height, rel=1e-3)
    assert 0.9 < hand / (1e9 * tau * math.log(9)) < 1
    assert [rise > 25 for *_, rise in rows] == [hand > 25] * len(rows)


def test_output_still_rising_at_the_window_end_voids_the_run(tmp_path):
    # The held amplifier's flat top through a slow pole peaks at the window's end
    output = void_output("inject", tmp_path, "held_amp", "pole tau=40e-9")
    say(f"rising to the end: {re.findall(r'(?m)^error: .*$', output)[:1]}")
    assert re.search(r"(?m)^error: the output peaks at [\d.]+ ns, too near the end of the window$", output)


def test_peak_time_and_height_through_rf_cf_and_one_pole(tmp_path):
    # Rf Cf = 20 ns and a pole of 8 ns peak well inside the window. The bench reads the time of its
    # greatest sample, which lies within half of its 0.5 ns step of the true peak; the height is flat
    # there, so it holds to 0.1 %.
    tau, shaping = 4e6 * CF, 8e-9
    rows = read_inject(run("inject", tmp_path, "charge_amp rf=4Meg", f"pole tau={shaping!r}"))
    time, height = shaped_peak(tau, shaping)
    for electrons, step, peak, gain, _ in rows:
        hand_step = 1e3 * injected(electrons) / CF * height
        say(f"{electrons} e: peak at {peak} ns, hand {1e9 * time:.3f} ns; step {step} mV, hand {hand_step:.4f}; gain {gain} uV/e")
        assert peak == pytest.approx(1e9 * time, abs=0.25)
        assert step == pytest.approx(hand_step, rel=1e-3)
        assert gain == pytest.approx(gain_hand() * height, rel=1e-3)


def test_falling_output_does_not_pass_the_gain_limit(tmp_path):
    output = void_output("inject", tmp_path, "held_amp", "inverter")
    gains = printed(output, "gain_uv_per_e")
    say(f"falling output: gains {gains}, run void")
    assert len(gains) == len(CHARGES) * len(LEAKAGES)
    assert all(gain < 20 for gain in gains)
    with pytest.raises(GarbledFigure):
        read_inject(output)


# Recover bench

@pytest.mark.parametrize("i0", [2e-9, 1.65e-9, 1.62e-9])
def test_return_at_a_constant_discharge(tmp_path, i0):
    rows = read_recover(run("recover", tmp_path, f"current_amp i0={i0!r}", "follower"))
    for leak, (returned, back) in zip(LEAKAGES, rows):
        hand = return_hand(i0, leak)
        linear = 1e6 * 0.99 * injected(10000) / (i0 - leak)
        say(f"i0 {i0:g} A at {leak:g} A: return {back} us, hand {hand:.5f} us, 0.99 Q / (i0 - leak) {linear:.5f} us")
        assert returned == 1
        assert back == pytest.approx(hand, rel=1e-3)
    assert (rows[1][1] > 2.5) is (return_hand(i0, 1e-9) > 2.5)


def test_return_is_the_last_fall_into_the_band(tmp_path):
    # Half the pulse comes back 1 us later, and is in the band at 0.02 of its own step
    rows = read_recover(run("recover", tmp_path, "current_amp i0=4e-9", "echo delay=1u"))
    for leak, (returned, back) in zip(LEAKAGES, rows):
        hand = 1.0 + return_hand(4e-9, leak, level=0.02)
        say(f"echo at {leak:g} A: return {back} us, hand {hand:.5f} us, first fall {return_hand(4e-9, leak):.5f} us")
        assert returned == 1
        assert back == pytest.approx(hand, rel=1e-3)


def test_output_that_never_returns_reports_the_window(tmp_path):
    # Rf Cf of 5 us leaves 45 % of the step at the window's end
    rows = read_recover(run("recover", tmp_path, "charge_amp rf=1G", "follower"))
    say(f"never back: {rows}")
    assert rows == [(0, 4.0)] * len(LEAKAGES)


def test_falling_output_returns_as_the_rising_one(tmp_path):
    rows = read_recover(run("recover", tmp_path, "current_amp", "inverter"))
    for leak, (returned, back) in zip(LEAKAGES, rows):
        say(f"falling output at {leak:g} A: return {back} us, hand {return_hand(2e-9, leak):.5f} us")
        assert returned == 1
        assert back == pytest.approx(return_hand(2e-9, leak), rel=1e-3)


# Leak bench

@pytest.mark.parametrize("rf, offset", [(10e6, 0.0), (20.2e6, 5e-3)])
def test_shift_is_leakage_times_rf(tmp_path, rf, offset):
    output = run("leak", tmp_path, f"charge_amp rf={rf!r} offset={offset!r}", "follower")
    rest, pairs = read_leak(output)

    # Baseline over the pixel's ground: 0.35 V above core, which sits offset above it and carries
    # the detector's gmin current through Rf
    hand_baseline = 350 + 1e3 * offset + 1e3 * rf * GMIN_S * (1.0 + PIXEL_GND + offset)
    say(f"rf {rf:g} ohm, offset {1e3 * offset:g} mV: baseline {rest['baseline_mv']} mV, hand {hand_baseline:.4f} mV")
    assert rest["baseline_mv"] == pytest.approx(hand_baseline, abs=1e-3)

    # Replica drain halfway up the pixel's 1.16 V, over in
    hand_replica = 1e3 * (0.5 * (PIXEL_VDD - PIXEL_GND) - offset)
    say(f"  replica vds {rest['replica_vds_mv']} mV, hand {hand_replica:.3f} mV")
    assert rest["replica_vds_mv"] == pytest.approx(hand_replica, abs=1e-3)

    # The foot holds ibias and ifb at set levels, so each mirror's room is the foot's supply less that
    say(f"  room {rest['ibias_room_mv']} and {rest['ifb_room_mv']} mV")
    assert rest["ibias_room_mv"] == pytest.approx(1e3 * (VDD - IBIAS_AT), abs=1e-3)
    assert rest["ifb_room_mv"] == pytest.approx(1e3 * (VDD - IFB_AT), abs=1e-3)

    for leak, (in_mv, shift) in zip(SWEEP, pairs):
        hand = 1e3 * rf * leak
        say(f"  {leak:g} A: shift {shift} mV, hand {hand:.4f} mV, in {in_mv} mV, hand {1e3 * offset:g} mV")
        assert shift > 0
        assert shift == pytest.approx(hand, rel=1e-3)
        assert in_mv == pytest.approx(1e3 * offset, abs=1e-3)
    assert (pairs[-1][1] > 20) is (1e3 * rf * SWEEP[-1] > 20)


def test_falling_output_shifts_negative(tmp_path):
    _, pairs = read_leak(run("leak", tmp_path, "charge_amp rf=10Meg", "inverter"))
    say(f"falling output: shifts {[shift for _, shift in pairs]} mV")
    for leak, (_, shift) in zip(SWEEP, pairs):
        assert shift == pytest.approx(-1e3 * 10e6 * leak, rel=1e-3)


# Each case makes a different line the least: (cascodes, sinks) in ohm, least cascode, least sink
LEAST_CASES = {
    "sink_bp_cascode_bfb": ({"bfb": 0.6e6}, {"bp": 0.5e6}, "bfb", "bp"),
    "sink_cp_cascode_bsf": ({"bsf": 0.5e6}, {"cp": 0.3e6}, "bsf", "cp"),
    "sink_bsf_cascode_bp": ({"bp": 0.5e6}, {"bsf": 0.5e6}, "bp", "bsf"),
    "sink_bfb_cascode_bsf": ({"bsf": 0.5e6}, {"bfb": 0.5e6}, "bsf", "bfb"),
}


@pytest.mark.parametrize("case", LEAST_CASES)
def test_least_cascode_and_sink_vds_of_the_lines(tmp_path, case):
    # The resistive cascodes and sinks split the group's supply, 1.18 V and gdrop, over each line's
    # divider to the foot's ground. The least line sits first in some cases and last in others.
    cascodes, sinks, least_cascode, least_sink = LEAST_CASES[case]
    foot = " ".join(f"sink_{line}={ohm:g}" for line, ohm in sinks.items())
    group = " ".join(f"cascode_{line}={ohm:g}" for line, ohm in cascodes.items())
    rest, _ = read_leak(run("leak", tmp_path, "charge_amp rf=10Meg", "follower", foot=foot, group=group))
    hand = lines_hand("leak", cascodes, sinks)
    cascode = {line: 1e3 * values[0] for line, values in hand.items() if line != "cp"}
    sink = {line: 1e3 * values[1] for line, values in hand.items()}
    say(f"{case}: cascode vds {rest['cascode_vds_mv']} mV, hand {cascode}")
    say(f"  sink vds {rest['sink_vds_mv']} mV, hand {sink}")

    # Keep the intended line the least by a clear margin
    assert sorted(cascode, key=cascode.get)[0] == least_cascode
    assert sorted(sink, key=sink.get)[0] == least_sink
    assert sorted(cascode.values())[1] - min(cascode.values()) > 50
    assert sorted(sink.values())[1] - min(sink.values()) > 50

    assert rest["cascode_vds_mv"] == pytest.approx(cascode[least_cascode], abs=1e-3)
    assert rest["sink_vds_mv"] == pytest.approx(sink[least_sink], abs=1e-3)


# Supply bench

RF_CF = NOISE_RF * CF
SUPPLY_CASES = {
    "plain": dict(amp="charge_amp", out="follower"),
    "supply_coupled": dict(amp="charge_amp", out="follower", coupling=f"Xcouple in vdd vss supply_coupling cx={COUPLING_F!r}"),
    "mirror_coupled": dict(amp="charge_amp", out="follower", coupling=f"Xcouple in vdd vss mirrored_coupling cx={COUPLING_F!r}"),
    "undershoot_smaller": dict(amp="charge_amp", out="echo delay=100n share=-1.5",
                               coupling=f"Xcouple in vdd vss supply_coupling cx={COUPLING_F!r}"),
    "undershoot_larger": dict(amp="charge_amp", out="echo delay=100n share=-2.5",
                              coupling=f"Xcouple in vdd vss supply_coupling cx={COUPLING_F!r}"),
    "undershoot_past": dict(amp="charge_amp", out="echo delay=100n share=-2.6",
                            coupling=f"Xcouple in vdd vss supply_coupling cx={COUPLING_F!r}"),
}


@pytest.fixture(scope="module")
def supply(tmp_path_factory):
    """Supply bench output of each stand-in."""
    return {name: run("supply", tmp_path_factory.mktemp(f"supply_{name}"), **options)
            for name, options in SUPPLY_CASES.items()}


def coupled_hand(edge_ns, step_mv, cx=COUPLING_F):
    """(edge mV, edge e) of a charge cx times the step, through Rf Cf, over the deck's 50 e gain.

    A droop pulls charge out of in, so the output rises, and a rise of the supply makes it fall.
    Rf Cf keeps kept(edge) of a charge ramped in over the edge, and kept(1 ns) of the 50 e that set
    the gain; edge_e is the ratio, in electrons of the coupled charge.
    """
    charge = -cx * 1e-3 * step_mv
    ratio = kept(1e-9 * edge_ns, RF_CF) / kept(RAMP_S, RF_CF)
    return 1e3 * charge / CF * kept(1e-9 * edge_ns, RF_CF), abs(charge) / Q_E * ratio


def test_supply_gain_is_q_over_cf(supply):
    # Rf Cf = 1 us takes 0.05 % off the 50 e peak during the 1 ns ramp
    for name, output in supply.items():
        for leak, block in zip(LEAKAGES, read_supply(output)):
            say(f"{name} at {leak:g} A: gain50 {block['gain50_uv_per_e']} uV/e, hand {gain_hand():.3f}")
            assert block["gain50_uv_per_e"] == pytest.approx(gain_hand(), rel=0.002)


@pytest.mark.parametrize("case, sign", [("supply_coupled", 1), ("mirror_coupled", -1)])
def test_supply_edge_is_the_coupled_charge(supply, case, sign):
    # Tolerance 1 % at every edge. Rf Cf = 1 us discharges T / (2 Rf Cf) of a step ramped in over T:
    # 0.05 % at 1 ns, as for the 50 e of the gain, and 1.5 % at 30 ns. kept() carries that loss into
    # the hand value, so at 30 ns only the time step's error (under 0.01 %) is left inside the 1 %;
    # without kept() that edge would sit 1.5 % low.
    for leak, block in zip(LEAKAGES, read_supply(supply[case])):
        for edge_ns, step_mv, edge_mv, edge_e in block["edges"]:
            hand_mv, hand_e = coupled_hand(edge_ns, step_mv)
            say(f"{case} at {leak:g} A, {edge_ns:g} ns, {step_mv:+g} mV: edge {edge_mv} mV, hand {sign * hand_mv:.4f}; "
                f"{edge_e} e, hand {hand_e:.3f}")
            assert edge_e == pytest.approx(hand_e, rel=0.01)
            assert edge_mv == pytest.approx(sign * hand_mv, rel=0.01)
            assert edge_mv * sign * step_mv < 0


@pytest.mark.parametrize("case, share", [
    ("undershoot_smaller", -1.5), ("undershoot_larger", -2.5), ("undershoot_past", -2.6)])
def test_supply_edge_takes_the_larger_excursion_with_its_sign(supply, case, share):
    # The echo adds share times the output 100 ns late: the first move reaches kept(T) of the coupled
    # step, the undershoot (exp(-100 ns / Rf Cf) + share) of it. At -2.5 every edge is just inside the
    # 100 e limit (98 to 99.6 e), at -2.6 just past it (104 to 106 e), whichever way the supply steps.
    # A step down rises first and a step up falls first, so the undershoot is the low excursion of one
    # and the high excursion of the other.
    hands = []
    first_wins = share > -1 - math.exp(-100e-9 / RF_CF)
    for leak, block in zip(LEAKAGES, read_supply(supply[case])):
        for edge_ns, step_mv, edge_mv, edge_e in block["edges"]:
            first_mv, first_e = coupled_hand(edge_ns, step_mv)
            factor = math.exp(-100e-9 / RF_CF) + share
            hand = max((first_mv, first_e), (factor * first_mv, -factor * first_e), key=lambda pair: abs(pair[0]))
            say(f"{case} at {leak:g} A, {edge_ns:g} ns, {step_mv:+g} mV: edge {edge_mv} mV, hand {hand[0]:.4f}; "
                f"{edge_e} e, hand {hand[1]:.3f}")
            assert edge_mv == pytest.approx(hand[0], rel=0.01)
            assert edge_e == pytest.approx(hand[1], rel=0.01)
            assert (edge_mv > 0) is (first_wins == (step_mv < 0))
            hands.append((edge_e, hand[1]))
    assert [edge_e > 100 for edge_e, _ in hands] == [hand > 100 for _, hand in hands]
    assert len({hand > 100 for _, hand in hands}) == 1


def test_ground_edge_is_the_detector_charge(supply):
    # The ideal amplifier holds in on its own ground, so a 1 mV step of that ground puts
    # (Cdet + Ctest) x 1 mV on in; the 1 ns edge keeps what the 50 e of the gain keep
    hand_e = (DETECTOR_F + injection_cap()) * GROUND_STEP_V / Q_E
    hand_mv = 1e3 * (DETECTOR_F + injection_cap()) * GROUND_STEP_V / CF * kept(RAMP_S, RF_CF)
    detector_only = DETECTOR_F * GROUND_STEP_V / Q_E
    for leak, block in zip(LEAKAGES, read_supply(supply["plain"])):
        say(f"at {leak:g} A: ground edge {block['ground_edge_mv']} mV, hand {hand_mv:.4f}; "
            f"{block['ground_edge_e']} e, hand {hand_e:.2f}, Cdet alone {detector_only:.2f}")
        assert block["ground_edge_e"] == pytest.approx(hand_e, rel=0.01)
        assert block["ground_edge_mv"] == pytest.approx(hand_mv, rel=0.01)
        assert block["ground_edge_mv"] > 0

        # Ctest adds 5 % to Cdet, so a factor of 2 in the detector's share fails
        assert block["ground_edge_e"] == pytest.approx(detector_only, rel=0.06)

        # Without coupling the supply edge moves nothing
        for _, _, edge_mv, edge_e in block["edges"]:
            assert edge_mv == pytest.approx(0, abs=1e-6)
            assert edge_e == pytest.approx(0, abs=1e-4)

    # A coupling capacitor on a still supply joins the detector in the ground step
    coupled = (DETECTOR_F + injection_cap() + COUPLING_F) * GROUND_STEP_V / Q_E
    for block in read_supply(supply["supply_coupled"]):
        assert block["ground_edge_e"] == pytest.approx(coupled, rel=0.01)


# Start-up bench

# Rf Cf of 5 ns clears, within 50 ns, the kick that the detector's 1 V gives in as the run starts from zero
QUICK_AMP = "charge_amp rf=1Meg"
SUPPLY_LAG_S = 20e-6
GROUND_LAG_S = 100e-6
GROUND_SHARE = 5.0
HOLD_F = 150e-12
STARTUP_CASES = {
    "supply_lag": dict(amp=QUICK_AMP, out=f"lagging tau={SUPPLY_LAG_S!r}", out_ports="core out vss vdd"),
    "ground_lag": dict(amp=QUICK_AMP, out=f"ground_lagging tau={GROUND_LAG_S!r} share={GROUND_SHARE!r}"),
}


@pytest.fixture(scope="module")
def startup(tmp_path_factory):
    """Start-up bench output of each stand-in."""
    return {name: run("startup", tmp_path_factory.mktemp(f"startup_{name}"), **options)
            for name, options in STARTUP_CASES.items()}


def runs_of(figures):
    """(leakage, ramp in s, figures) of each run of a start-up output, in the bench's order."""
    settings = [(leak, 1e-6 * ramp) for leak in LEAKAGES for ramp in RAMPS_US]
    return [(leak, ramp, run_figures) for (leak, ramp), run_figures in zip(settings, figures)]


def test_startup_settles_as_the_supply_lag(startup):
    # The output lags the pixel's 1.16 V supply through one pole of 20 us, so it ends the ramp
    # 1.16 V tau / T (1 - exp(-T / tau)) off its rest and decays from there. The bench interpolates
    # the 2 mV crossing between time steps of at most 1 us, well inside 1 %.
    for leak, ramp, figures in runs_of(read_startup(startup["supply_lag"])):
        hand = settle_hand(PIXEL_VDD - PIXEL_GND, ramp, SUPPLY_LAG_S)
        say(f"supply lag at {leak:g} A, {1e6 * ramp:g} us ramp: settle {figures['settle_us']} us, hand {hand:.3f} us")
        assert figures["settle_us"] == pytest.approx(hand, rel=0.01)
        assert 0 < hand < 1e6 * START_WINDOW_S


def test_startup_ground_lag_that_never_comes_back_is_withheld(startup):
    # Five times the ground's lag behind its 20 mV ramp, through one pole of 100 us, leaves the band
    # 0.2 us into the 10 us ramp and is still 12.9 mV off at the run's end, so that figure is withheld.
    # After the 1 ms ramp it starts 10 mV off and is back within 2 mV in tau ln 5 (161 us).
    swing = GROUND_SHARE * PIXEL_GND
    for leak, ramp, figures in runs_of(read_startup(startup["ground_lag"])):
        left = lag_left(swing, ramp, GROUND_LAG_S, START_WINDOW_S)
        hand = settle_hand(swing, ramp, GROUND_LAG_S)
        say(f"ground lag at {leak:g} A, {1e6 * ramp:g} us ramp: settle {figures['settle_us']} us, "
            f"hand {hand:.3f} us, {1e3 * left:.3f} mV left at the end")
        if left > SETTLE_BAND_V:
            assert figures["settle_us"] is None
            assert hand > 1e6 * START_WINDOW_S
        else:
            assert figures["settle_us"] == pytest.approx(hand, rel=0.01)
    withheld = [figures["settle_us"] is None for figures in read_startup(startup["ground_lag"])]
    assert withheld == [True, False] * len(LEAKAGES)
    assert len(re.findall(r"(?m)^not settled: ", startup["ground_lag"])) == len(LEAKAGES)


def test_startup_output_never_within_the_band_is_withheld(tmp_path):
    # The supply lag of 40 us is about 6 mV off 50 ns into the 10 us ramp, before the detector's kick
    # has died away, and still 6.9 mV off at the run's end. After the 1 ms ramp it settles in 126 us.
    tau = 40e-6
    output = run("startup", tmp_path, QUICK_AMP, f"lagging tau={tau!r}", out_ports="core out vss vdd")
    for leak, ramp, figures in runs_of(read_startup(output)):
        left = lag_left(PIXEL_VDD - PIXEL_GND, ramp, tau, START_WINDOW_S)
        say(f"supply lag of 40 us at {leak:g} A, {1e6 * ramp:g} us ramp: settle {figures['settle_us']} us, "
            f"{1e3 * left:.3f} mV left at the end")
        if left > SETTLE_BAND_V:
            assert figures["settle_us"] is None
        else:
            assert figures["settle_us"] == pytest.approx(settle_hand(PIXEL_VDD - PIXEL_GND, ramp, tau), rel=0.01)
    assert [figures["settle_us"] is None for figures in read_startup(output)] == [True, False] * len(LEAKAGES)


def bisect_for(function, target, low, high):
    """The argument in low to high at which a rising function reaches target."""
    for _ in range(100):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("left_mv", [1.9, 2.1])
def test_startup_output_just_inside_and_past_the_band(tmp_path, left_mv):
    # A lag chosen to leave the output 1.9 or 2.1 mV off its rest 200 us after the 10 us ramp
    swing = PIXEL_VDD - PIXEL_GND
    tau = bisect_for(lambda t: lag_left(swing, 1e-5, t, START_WINDOW_S), 1e-3 * left_mv, 10e-6, 100e-6)
    output = run("startup", tmp_path, QUICK_AMP, f"lagging tau={tau!r}", out_ports="core out vss vdd")
    figures = [figures for leak, ramp, figures in runs_of(read_startup(output)) if abs(ramp - 1e-5) < 1e-9]
    hand = settle_hand(swing, 1e-5, tau)
    say(f"lag of {1e6 * tau:.3f} us, {left_mv} mV left: settle {[f['settle_us'] for f in figures]} us, hand {hand:.2f} us")
    for each in figures:
        if left_mv > 1e3 * SETTLE_BAND_V:
            assert each["settle_us"] is None
        else:
            assert each["settle_us"] == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("off_pct", [1.8, 2.2])
def test_startup_line_just_inside_and_past_its_band(tmp_path, off_pct):
    # A hold on the vbsf line chosen to leave its current 1.8 or 2.2 % off its rest after the 10 us ramp
    rest = lines_hand("startup")["bsf"][2]
    hold = bisect_for(lambda h: abs(held_line_hand("startup", "bsf", 1e-5, h) / rest - 1), off_pct / 100, 1e-12, 1e-9)
    output = run("startup", tmp_path, QUICK_AMP, "follower", foot=f"hold_bsf={hold!r}")
    figures = [figures for leak, ramp, figures in runs_of(read_startup(output)) if abs(ramp - 1e-5) < 1e-9]
    say(f"hold of {1e12 * hold:.2f} pF, {off_pct} % off: lines {[f['line_bsf_na'] for f in figures]} nA, "
        f"settle {[f['settle_us'] for f in figures]}")
    for each in figures:
        assert abs(each["line_bsf_na"] / (1e9 * rest) - 1) == pytest.approx(off_pct / 100, abs=0.001)
        if off_pct / 100 > LINE_BAND:
            assert each["settle_us"] is None
        else:
            assert each["settle_us"] == 0


@pytest.mark.parametrize("line", LINES)
def test_startup_line_current_off_its_rest_is_withheld(tmp_path, line):
    # 150 pF on the line inside the foot charges through the divider's parallel resistance (tau 101 us
    # with a cascode, 76 us without). At the end of the 10 us run the line's current is over 6 % off its
    # rest and the figure is withheld; after the 1 ms ramp it is within 0.7 %, inside the 2 % band, and
    # the settled output's 0 us is printed.
    rest = lines_hand("startup")
    output = run("startup", tmp_path, QUICK_AMP, "follower", foot=f"hold_{line}={HOLD_F!r}")
    for leak, ramp, figures in runs_of(read_startup(output)):
        hand = 1e9 * held_line_hand("startup", line, ramp, HOLD_F)
        off = hand / (1e9 * rest[line][2]) - 1
        say(f"held {line} line at {leak:g} A, {1e6 * ramp:g} us ramp: {figures[f'line_{line}_na']} nA, hand {hand:.3f} nA "
            f"({100 * off:.2f} % off its rest); settle {figures['settle_us']}")
        assert figures[f"line_{line}_na"] == pytest.approx(hand, rel=1e-3)
        for other in LINES:
            if other != line:
                assert figures[f"line_{other}_na"] == pytest.approx(1e9 * rest[other][2], rel=1e-4)
        if off > LINE_BAND:
            assert figures["settle_us"] is None
        else:
            assert figures["settle_us"] == 0
    offs = [held_line_hand("startup", line, 1e-6 * ramp, HOLD_F) / rest[line][2] - 1 for ramp in RAMPS_US]
    assert offs[0] > LINE_BAND > offs[1]


def test_startup_currents_are_the_stand_ins(startup):
    # Each line carries its divider's current, the start-up path draws 1.2 V over 120 Mohm, the pixel
    # its load on 1.16 V, and the kit's mirrors copy their feeds to within 2 %
    rest = lines_hand("startup")
    for leak, ramp, figures in runs_of(read_startup(startup["supply_lag"])):
        say(f"at {leak:g} A, {1e6 * ramp:g} us ramp: {figures}")
        for line in LINES:
            assert figures[f"line_{line}_na"] == pytest.approx(1e9 * rest[line][2], rel=1e-4)
        assert figures["foot_vdd_na"] == pytest.approx(1e9 * VDD / START_PATH_OHM, rel=1e-4)
        assert figures["pixel_ua"] == pytest.approx(1e6 * (PIXEL_VDD - PIXEL_GND) / LOAD_OHM, rel=1e-4)
        assert figures["ibias_na"] == pytest.approx(1e9 * IBIAS_FEED_A, rel=0.02)
        assert figures["ifb_na"] == pytest.approx(1e9 * IFB_FEED_A, rel=0.02)


# Missing cells and garbled figures

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("bench", ["inject", "noise", "leak", "recover", "supply", "startup"])
def test_missing_cell_voids_the_run(tmp_path, bench, cell):
    output = void_output(bench, tmp_path, "held_amp", "follower", skip=[cell])
    unknown = re.findall(r"(?m)^Error: unknown subckt: .* (\S+)$", output)
    say(f"{bench} without {cell}: unknown {unknown}")
    assert unknown == [cell]


READERS = {"inject": read_inject, "noise": read_noise, "leak": read_leak, "recover": read_recover, "supply": read_supply,
           "startup": read_startup}


def well_formed(bench):
    return (CASES / f"{bench}_ideal.txt").read_text()


def test_well_formed_figures_are_read():
    say("reading the well-formed output of every bench")
    rows = read_inject(well_formed("inject"))
    assert len(rows) == len(CHARGES) * len(LEAKAGES)
    assert rows[0] == (200, 6.4054, 1.05, 32.0394, 0.79996)
    assert rows[-1] == (10000, 320.268, 1.05, 32.0392, 0.8)

    noise = read_noise(well_formed("noise"))
    assert [(figures["idd_far_ua"], figures["idd_near_ua"]) for figures in noise] == [(2.9, 3.0)] * 2
    assert [figures["enc_e"] for figures in noise] == [28.4717, 62.7045]
    assert noise[1]["gain_error_pct"] == 0

    rest, pairs = read_leak(well_formed("leak"))
    assert rest == dict(baseline_mv=350.01, replica_vds_mv=580, ibias_room_mv=800, ifb_room_mv=500,
                        cascode_vds_mv=393.523, sink_vds_mv=393.523)
    assert pairs == [(-2.51014e-06, 2.50014), (-5.01009e-06, 5.00009), (-7.51003e-06, 7.50003), (-1.001e-05, 9.99997)]

    assert read_recover(well_formed("recover")) == [(1, 0.793034), (1, 1.5867)]

    supply = read_supply(well_formed("supply"))
    assert supply[0] == dict(gain50_uv_per_e=32.0225,
                             edges=[(1, -10, 1.9989, 62.4217), (1, 10, -1.999, 62.4249), (10, -10, 1.99, 62.1438),
                                    (10, 10, -1.99, 62.1438), (30, -10, 1.9702, 61.5255), (30, 10, -1.9703, 61.5286)],
                             ground_edge_mv=21.2184, ground_edge_e=662.609)
    assert supply[1]["edges"][-1] == (30, 10, -1.9702, 61.5216)

    startup = read_startup(well_formed("startup"))
    assert [(figures["ramp_us"], figures["settle_us"]) for figures in startup] == [
        (10, None), (1000, 160.938), (10, None), (1000, 160.939)]
    assert startup[0] == dict(ramp_us=10, line_bp_na=393.523, line_cp_na=590.285, line_bsf_na=393.523, line_bfb_na=393.523,
                              ibias_na=504.324, ifb_na=14.0243, foot_vdd_na=10, pixel_ua=2.9, settle_us=None)


def test_noise_reader_keeps_far_before_near():
    text = well_formed("noise").replace("idd_ua = 2.9\nidd_ua = 3\n", "idd_ua = 3\nidd_ua = 2.9\n", 1)
    figures = read_noise(text)
    say(f"near first in the first block: {figures[0]['idd_far_ua']} and {figures[0]['idd_near_ua']} uA")
    assert (figures[0]["idd_far_ua"], figures[0]["idd_near_ua"]) == (3.0, 2.9)
    assert (figures[1]["idd_far_ua"], figures[1]["idd_near_ua"]) == (2.9, 3.0)


def test_withheld_enc_reads_as_none():
    text = well_formed("noise").replace("enc_e = 62.7045", "no ENC: the gain or the band check failed")
    figures = read_noise(text)
    say(f"withheld at 1 nA: {figures[1]['enc_e']}")
    assert figures[0]["enc_e"] == 28.4717
    assert figures[1]["enc_e"] is None


def test_supply_reader_keeps_down_before_up():
    text = well_formed("supply").replace("step_mv = -10\n", "step_mv = up\n", 1)
    text = text.replace("step_mv = 10\n", "step_mv = -10\n", 1).replace("step_mv = up\n", "step_mv = 10\n", 1)
    say("first edge stepped up before down")
    assert text.count("step_mv = 10\n") == well_formed("supply").count("step_mv = 10\n")
    with pytest.raises(GarbledFigure):
        read_supply(text)


def test_startup_reader_reads_a_withheld_figure_as_none():
    withheld = "not settled: the output or a line's current is off its rest at the end"
    text = well_formed("startup").replace("settle_us = 160.939", withheld)
    figures = read_startup(text)
    say(f"withheld in the last run: {[run_figures['settle_us'] for run_figures in figures]}")
    assert [run_figures["settle_us"] for run_figures in figures] == [None, 160.938, None, None]


@pytest.mark.parametrize("bench, old, new", [
    ("inject", "gain_uv_per_e = 32.0394", "gain_uv_per_e = nan"),
    ("inject", "rise_ns = 0.8\n", "rise_ns = \n"),
    ("inject", "step_mv_1000 = 32.0268", "step_mv_1000 = 32.0.268"),
    ("inject", "rise_ns = 0.8\n", "rise_ns 0.8\n"),
    ("inject", "step_mv_2000 = 64.0536", "step_mv_3000 = 64.0536"),
    ("inject", "peak_ns = 1.05", "peak_ns = 1.05 ns"),
    ("inject", "peak_ns = 1.05\ngain_uv_per_e = 32.0394", "gain_uv_per_e = 32.0394\npeak_ns = 1.05"),
    ("noise", "enc_e = 28.4717", "enc_e = inf"),
    ("noise", "enc_e = 28.4717", "enc_e not given"),
    ("noise", "enc_e = 28.4717", "no ENC the gain or the band check failed"),
    ("noise", "idd_ua = 3\n", "idd_ua = 3u\n"),
    ("noise", "vnoise_uv = 911.736", "vnoise_uv = -nan"),
    ("noise", "gain_error_pct = 0.00624561", "gain_error_pct = 0.006x"),
    ("noise", "vnoise_uv = 911.736\ngain_error_pct", "gain_error_pct = 0.1\nvnoise_uv = 911.736\ngain_error_pct"),
    ("leak", "baseline_mv = 350.01", "baseline_mv = "),
    ("leak", "replica_vds_mv = 580", "replica_vds_mv = 580 mV"),
    ("leak", "ibias_room_mv = 800", "ibias_room_mv = eight hundred"),
    ("leak", "ifb_room_mv = 500", "ifb_room_mv = -inf"),
    ("leak", "shift_mv = 2.50014", "shift_mv = 2,50014"),
    ("leak", "in_mv = -2.51014E-06", "in_mv = -2.51014E-06E"),
    ("recover", "returned = 1", "returned = 2"),
    ("recover", "return_us = 0.793034", "return_us = 0.79 us"),
    ("supply", "edge_ns = 1\n", "edge_ns = 1n\n"),
    ("supply", "edge_ns = 10\n", "edge_ns = 20\n"),
    ("supply", "edge_mv = 1.9989", "edge_mv = 1.99 89"),
    ("supply", "edge_e = 62.4217", "edge_e = nan"),
    ("supply", "ground_edge_mv = 21.2184", "ground_edge_mv = +-21.2184"),
    ("supply", "ground_edge_e = 662.609", "ground_edge_e = 662.609e"),
    ("supply", "gain50_uv_per_e = 32.0225", "gain50_uv_per_e = 3.2e+1.5"),
    ("supply", "edge_mv = 1.9989\nedge_e = 62.4217", "edge_e = 62.4217\nedge_mv = 1.9989"),
    ("supply", "edge_ns = 1\nstep_mv = -10", "step_mv = -10\nedge_ns = 1"),
    ("supply", "step_mv = -10\n", "step_mv = 10\n"),
    ("supply", "step_mv = 10\n", "step_mv = -10\n"),
    ("supply", "step_mv = -10\n", "step_mv = -20\n"),
    ("supply", "step_mv = 10\n", "step_mv = 10 mV\n"),
    ("supply", "step_mv = -10\n", "step_mv = --10\n"),
    ("startup", "ramp_us = 10\n", "ramp_us = 100\n"),
    ("startup", "ramp_us = 1000\n", "ramp_us = 1e3 us\n"),
    ("startup", "line_bp_na = 393.523", "line_bp_na = 393.523 nA"),
    ("startup", "line_cp_na = 590.285", "line_cp_na = 590,285"),
    ("startup", "line_bsf_na = 393.523\nline_bfb_na = 393.523", "line_bfb_na = 393.523\nline_bsf_na = 393.523"),
    ("startup", "ibias_na = 504.324", "ibias_na = inf"),
    ("startup", "ifb_na = 14.0243", "ifb_na = 14.0243.1"),
    ("startup", "foot_vdd_na = 10\n", "foot_vdd_na = \n"),
    ("startup", "pixel_ua = 2.9\n", "pixel_ua = nan\n"),
    ("startup", "settle_us = 160.938", "settle_us = -160.938"),
    ("startup", "settle_us = 160.938", "settle_us 160.938"),
    ("startup", "not settled: the output", "not settled the output"),
    ("startup", "pixel_ua = 2.9\nnot settled:", "pixel_ua = 2.9\nsettle_us = 3\nnot settled:"),
])
def test_garbled_figure_is_rejected(bench, old, new):
    say(f"{bench}: {new!r}")
    text = well_formed(bench)
    changed = text.replace(old, new, 1)
    assert changed != text
    with pytest.raises(GarbledFigure):
        READERS[bench](changed)


@pytest.mark.parametrize("bench, name", [
    ("inject", "step_mv_10000"), ("inject", "peak_ns"), ("inject", "gain_uv_per_e"), ("inject", "rise_ns"),
    ("noise", "idd_ua"), ("noise", "gain50_uv_per_e"), ("noise", "gain25_uv_per_e"), ("noise", "vnoise_uv"),
    ("noise", "gain_error_pct"), ("noise", "band_error_pct"), ("noise", "enc_e"),
    ("leak", "baseline_mv"), ("leak", "replica_vds_mv"), ("leak", "ibias_room_mv"), ("leak", "ifb_room_mv"),
    ("leak", "in_mv"), ("leak", "shift_mv"),
    ("recover", "returned"), ("recover", "return_us"),
    ("supply", "gain50_uv_per_e"), ("supply", "edge_ns"), ("supply", "step_mv"), ("supply", "edge_mv"), ("supply", "edge_e"),
    ("supply", "ground_edge_mv"), ("supply", "ground_edge_e"),
    ("startup", "ramp_us"), ("startup", "line_bp_na"), ("startup", "line_cp_na"), ("startup", "line_bsf_na"),
    ("startup", "line_bfb_na"), ("startup", "ibias_na"), ("startup", "ifb_na"), ("startup", "foot_vdd_na"),
    ("startup", "pixel_ua"), ("startup", "settle_us"), ("startup", "not settled:"),
])
def test_missing_or_repeated_figure_is_rejected(bench, name):
    lines = well_formed(bench).splitlines()
    last = max(i for i, line in enumerate(lines) if line.startswith(f"{name} "))
    say(f"{bench}: last {name} line taken out, then doubled")
    with pytest.raises(GarbledFigure):
        READERS[bench]("\n".join(lines[:last] + lines[last + 1:]))
    with pytest.raises(GarbledFigure):
        READERS[bench]("\n".join(lines[:last + 1] + lines[last:]))


@pytest.mark.parametrize("bench", sorted(READERS))
def test_output_without_figures_is_rejected(bench):
    say(f"{bench}: empty output and an ngspice error alone")
    with pytest.raises(GarbledFigure):
        READERS[bench]("")
    with pytest.raises(GarbledFigure):
        READERS[bench]("Error: no simulations run\n")


# The group part's rails and the column's wires

CSA_BENCHES = ("inject", "noise", "leak", "recover", "supply", "leak_range", "startup")


def sizing():
    return yaml.safe_load((ROOT / "laypix" / "csa" / "sizing.yaml").read_text())


def test_every_bench_puts_the_far_pixel_at_its_group_edge():
    # The group part sits half a group nearer the foot, make sizing's drop outside the far pixel on both rails
    drop_mv = sizing()["column"]["group_drop_mv"]
    for bench in CSA_BENCHES:
        text = (BENCHES / f"{bench}.sp").read_text()
        found = re.findall(r"^\.param gdrop=([\d.]+)m$", text, re.M)
        say(f"  {bench}: gdrop {found} mV, make sizing {drop_mv} mV")
        assert found == [f"{drop_mv:g}"]
        for line in ("Vgdd vddg vddp {gdrop}", "Vgss gndp gndg {gdrop}", "Xgroup vddg gndg vbp"):
            assert re.search(rf"^{re.escape(line)}", text, re.M), (bench, line)
        assert not re.search(r"^Xgroup vddp", text, re.M), bench

    # The near pixel sits on the foot's rails, its group part the drop inside them
    text = (BENCHES / "noise.sp").read_text()
    for line in ("Vgddn vddf vddgn {gdrop}", "Vgssn gndgn 0 {gdrop}", "Xgroupn vddgn gndgn vbpn"):
        assert re.search(rf"^{re.escape(line)}", text, re.M), line


def instance(text, name, cell, ports):
    """{port: node} of the one instance of cell named name in a bench."""
    found = re.findall(rf"^{name} (.*) {cell}$", text, re.M)
    assert len(found) == 1, (name, found)
    nodes = found[0].split()
    assert len(nodes) == len(ports.split()), (name, nodes)
    return dict(zip(ports.split(), nodes))


def joined(text, one, other):
    """Whether two nodes are one, or tied by a 0 V source such as an ammeter."""
    if one == other:
        return True
    pair = rf"({re.escape(one)} {re.escape(other)}|{re.escape(other)} {re.escape(one)})"
    return bool(re.search(rf"^V\w+ {pair} 0$", text, re.M))


def written(text, pattern):
    """Value of the one source line that pattern finds, through its .param where it names one."""
    found = re.findall(pattern, text, re.M)
    assert len(found) == 1, (pattern, found)
    name = re.fullmatch(r"\{(\w+)\}", found[0])
    if not name:
        return found[0]
    values = re.findall(rf"^\.param\b.*\b{name[1]}=(\S+)", text, re.M)
    assert len(values) == 1, (name[1], values)
    return values[0]


def test_every_bench_has_the_column_wires_and_feeds():
    # Each line of the foot reaches the group part on its own wire of make sizing's capacitance, lumped
    # on the group's side, and the cascodes' gate line vbc leaves the foot from ibias. The noise bench's
    # near pixel has the same with the near wire.
    design, column = sizing()["design"], sizing()["column"]
    for bench in CSA_BENCHES:
        text = (BENCHES / f"{bench}.sp").read_text()
        wires = [("", "cwire", column["wire_ff"])]
        if bench == "noise":
            wires.append(("n", "cwiren", column["near_wire_ff"]))
        for suffix, param, wire_ff in wires:
            found = re.findall(rf"^\.param\b.*\b{param}=([\d.]+)f\b", text, re.M)
            say(f"  {bench}: {param} {found} fF, make sizing {wire_ff} fF")
            assert found == [f"{wire_ff:g}"], (bench, param)

            # Check the foot on the foot's rails and each line's wire on the group's node
            foot = instance(text, f"Xfoot{suffix}", "csa_bias", BIAS_PORTS)
            group = instance(text, f"Xgroup{suffix}", "csa_group", GROUP_PORTS)
            assert foot["vss"] == "0" and joined(text, foot["vdd"], "vddf"), (bench, foot)
            capacitors = re.findall(rf"^Cw\w+ (\S+) 0 \{{{param}\}}$", text, re.M)
            lines = {"lbp": "lbp", "vcp": "vcp", "lbsf": "lbsf", "lbfb": "lbfb", "vbc": "ibias"}
            assert sorted(capacitors) == sorted(group[port] for port in lines), (bench, capacitors)
            for port, foot_port in lines.items():
                assert joined(text, group[port], foot[foot_port]), (bench, port)

        # Check the periphery's feeds: fixed sources, or the start-up bench's sources that follow the supply
        if bench == "startup":
            feeds = {"ifb": r"^Bifb fdi 0 i = (\S+) \* ", "ibias": r"^Bibias bdi 0 i = (\S+) \* "}
        else:
            feeds = {"ifb": r"^Ifb fdi 0 (\S+)$", "ibias": r"^Ibias bdi 0 (\S+)$"}
        found = {name: written(text, pattern) for name, pattern in feeds.items()}
        say(f"  {bench}: feeds {found}")
        assert found == {"ifb": f"{design['ifb_na']:g}n", "ibias": f"{design['i_ref_ua']:g}u"}, bench
        assert found["ifb"] == "14n"
