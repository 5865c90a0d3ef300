"""CSA benches against hand values"""

import math
import re
import sys
import pytest
from benchlib import BenchFailed, GarbledFigure, ROOT, bench_deck, printed, say, simulate

BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
import noise_shares  # noqa: E402

CASES = ROOT / "tests" / "cases" / "csa_bench"
HEADER = ".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_{cap}\n.temp 27\n.param vdd=1.2"
CSA_PORTS = "in out vdd gnd vbp vcp vbn vfb vbsf"
BIAS_PORTS = "vdd gnd vddf gndf ibias ifb vbp vcp vbn vfb vbsf"

# Bench constants
Q_E = 1.602e-19
NOMINAL_TEST_CAP = 5.15e-15
RAMP_S = 1e-9
CHARGES = (1000, 2000, 5000, 10000)
LEAKAGES = (0.0, 1e-9)
SWEEP = (0.25e-9, 0.5e-9, 0.75e-9, 1e-9)

# Physics and simulator
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
GMIN_S = 1e-12

# Stand-in values
CF = 5e-15
NOISE_RF = 200e6
LOAD_OHM = 400e3
PUSHED_A = 3e-6

# ngspice puts gmin across every diode, so the detector at 1 V reverse carries 1 pA besides its leakage
DETECTOR_GMIN_A = GMIN_S * 1.0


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


# Readers of the bench output

def once(text, name):
    values = printed(text, name)
    if len(values) != 1:
        raise GarbledFigure(f"{name} printed {len(values)} times in one block")
    return values[0]


def read_inject(text):
    """[(electrons, step mV, gain uV/e, rise ns)] in the bench's order, eight of them."""
    rows, row = [], None
    for line in text.splitlines():
        head = re.match(r"\s*step_mv_(\d+)\b", line, re.I)
        figure = re.match(r"\s*(gain_uv_per_e|rise_ns)\b", line, re.I)
        if head:
            if row is not None:
                raise GarbledFigure(f"step_mv_{row[0]} without its gain and rise")
            row = [int(head[1]), printed(line, head[0].strip())[0]]
        elif figure:
            expected = "gain_uv_per_e" if row is not None and len(row) == 2 else "rise_ns"
            if row is None or figure[1].lower() != expected:
                raise GarbledFigure(f"{figure[1]} out of place: {line}")
            row.append(printed(line, expected)[0])
            if len(row) == 4:
                rows.append(tuple(row))
                row = None
    if row is not None:
        raise GarbledFigure(f"step_mv_{row[0]} without its gain and rise")
    if [row[0] for row in rows] != list(CHARGES) * len(LEAKAGES):
        raise GarbledFigure(f"charges {[row[0] for row in rows]}")
    return rows


NOISE_FIGURES = ("idd_ua", "gain50_uv_per_e", "gain25_uv_per_e", "vnoise_uv", "gain_error_pct", "band_error_pct")


def read_noise(text):
    """One dict per leakage of the noise figures; enc_e is None where the bench withheld it."""
    blocks = re.split(r"(?m)^(?=\s*idd_ua\b)", text)[1:]
    if len(blocks) != len(LEAKAGES):
        raise GarbledFigure(f"{len(blocks)} idd_ua blocks")
    result = []
    for block in blocks:
        figures = {name: once(block, name) for name in NOISE_FIGURES}
        lines = re.findall(r"(?m)^\s*enc_e\b.*$", block)
        withheld = re.findall(r"(?m)^\s*no ENC: .*$", block)
        if len(lines) + len(withheld) != 1:
            raise GarbledFigure(f"{len(lines)} enc_e lines and {len(withheld)} withheld in one block")
        figures["enc_e"] = None if withheld else printed(lines[0], "enc_e")[0]
        result.append(figures)
    return result


def read_pairs(text, head, figure, count):
    """[(head value, figure value)] from lines of head each followed by its figure, count of them."""
    rows, pending = [], None
    for line in text.splitlines():
        if re.match(rf"\s*{head}\b", line, re.I):
            if pending is not None:
                raise GarbledFigure(f"{head} without its {figure}: {line}")
            pending = printed(line, head)[0]
        elif re.match(rf"\s*{figure}\b", line, re.I):
            if pending is None:
                raise GarbledFigure(f"{figure} without its {head}: {line}")
            rows.append((pending, printed(line, figure)[0]))
            pending = None
    if pending is not None or len(rows) != count:
        raise GarbledFigure(f"{len(rows)} {figure} lines, one unfinished: {pending is not None}")
    return rows


def read_leak(text):
    """(baseline mV, [(in mV, shift mV)] at each leakage of the sweep)."""
    return once(text, "baseline_mv"), read_pairs(text, "in_mv", "shift_mv", len(SWEEP))


def read_recover(text):
    """[(returned, return us)] at each leakage."""
    rows = read_pairs(text, "returned", "return_us", len(LEAKAGES))
    for returned, _ in rows:
        if returned not in (0, 1):
            raise GarbledFigure(f"returned is {returned}, not 0 or 1")
    return [(int(returned), back) for returned, back in rows]


# Stand-in cells and runs

def stand_ins(amp, out, load=f"Rload vdd gnd {LOAD_OHM:g}", skip=()):
    """Library, csa and csa_bias: amp drives core from in, out follows core, load sits on vdd."""
    parts = [(CASES / "stand_ins.spice").read_text()]
    if "csa" not in skip:
        parts.append(f".subckt csa {CSA_PORTS}\nXamp in core gnd {amp}\nXout core out gnd {out}\n{load}\n.ends csa")
    if "csa_bias" not in skip:
        parts.append(f".subckt csa_bias {BIAS_PORTS}\nXbias {BIAS_PORTS} resistive_bias\nRinr inr gnd 1Meg\n.ends csa_bias")
    return "\n".join(parts)


def run(bench, folder, amp, out, cap="typ", **options):
    say(f"{bench}: {amp}, {out}, cap_{cap}")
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
    "falling_gain": dict(amp="charge_amp", out=f"curved curve={curvature(0.011)!r}", load=f"Ipush gnd vdd {PUSHED_A:g}"),
    "rising_gain_inside": dict(amp="charge_amp", out=f"curved curve={curvature(-0.009)!r}"),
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


def test_supply_current_is_the_load_with_its_sign(noise):
    # The bias cell's own 1 uA from vdd is left out, as it is fed beside the pixel's ammeter
    drawn = 1e6 * 1.2 / LOAD_OHM
    for figures in read_noise(noise["ideal"]):
        say(f"{LOAD_OHM:g} ohm on vdd: idd {figures['idd_ua']} uA, hand {drawn} uA")
        assert figures["idd_ua"] == pytest.approx(drawn, rel=1e-4)
    for figures in read_noise(noise["falling_gain"]):
        say(f"{1e6 * PUSHED_A:g} uA pushed into vdd: idd {figures['idd_ua']} uA")
        assert figures["idd_ua"] == pytest.approx(-1e6 * PUSHED_A, rel=1e-4)


def test_enc_without_schematic_device_names(tmp_path):
    figures = read_noise(run("noise", tmp_path, "charge_amp", "follower"))
    assert figures[0]["enc_e"] == pytest.approx(enc_hand(0.0), rel=0.003)


# Inject bench

@pytest.mark.parametrize("cf", [5e-15, 8.17e-15])
def test_gain_is_q_over_cf_at_every_injection(tmp_path, cf):
    # The amplifier's gain of 1e6 leaves 2e-5 of the charge on the input
    rows = read_inject(run("inject", tmp_path, f"held_amp cf={cf!r}", "follower"))
    leaks = [leak for leak in LEAKAGES for _ in CHARGES]
    for (electrons, step, gain, rise), leak in zip(rows, leaks):
        hand_step = 1e3 * injected(electrons) / cf
        say(f"{electrons} e at {leak:g} A: gain {gain} uV/e, hand {gain_hand(cf):.4f}; step {step} mV, hand {hand_step:.4f}; rise {rise} ns")
        assert gain == pytest.approx(gain_hand(cf), rel=1e-3)
        assert step == pytest.approx(hand_step, rel=1e-3)

        # A plain copy of the integrator rises with the 1 ns ramp: 0.8 ns from 10 to 90 %
        assert rise == pytest.approx(0.8, rel=0.01)
    assert [gain < 20 for _, _, gain, _ in rows] == [gain_hand(cf) < 20] * len(rows)


@pytest.mark.parametrize("cap", ["bcs", "wcs"])
def test_gain_holds_with_another_test_capacitor(tmp_path, cap):
    rows = read_inject(run("inject", tmp_path, "held_amp", "follower", cap=cap))
    for electrons, step, gain, _ in rows:
        hand_step = 1e3 * injected(electrons, cap) / CF
        say(f"{electrons} e, cap_{cap}: step {step} mV, hand {hand_step:.4f}; gain {gain} uV/e, hand {gain_hand():.4f}")
        assert step == pytest.approx(hand_step, rel=1e-3)
        assert abs(step / (1e3 * injected(electrons) / CF) - 1) > 0.09
        assert gain == pytest.approx(gain_hand(), rel=1e-3)


@pytest.mark.parametrize("tau", [8e-9, 11.6e-9])
def test_rise_through_one_pole_is_tau_ln9(tmp_path, tau):
    # The 10 % point comes after the 1 ns ramp, so both points lie on one exponential.
    # Rf Cf of 500 us droops the peak by 0.02 % and shortens the rise by 0.1 %.
    rows = read_inject(run("inject", tmp_path, "held_amp", f"pole tau={tau!r}"))
    hand = 1e9 * tau * math.log(9)
    for electrons, _, gain, rise in rows:
        say(f"{electrons} e, tau {1e9 * tau:g} ns: rise {rise} ns, hand {hand:.4f} ns; gain {gain} uV/e")
        assert rise == pytest.approx(hand, rel=0.003)
        assert gain == pytest.approx(gain_hand(), rel=1e-3)
    assert [rise > 25 for *_, rise in rows] == [hand > 25] * len(rows)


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
        assert back == pytest.approx(return_hand(2e-9, leak), rel=1e-3)


# Leak bench

@pytest.mark.parametrize("rf", [10e6, 20.2e6])
def test_shift_is_leakage_times_rf(tmp_path, rf):
    output = run("leak", tmp_path, f"charge_amp rf={rf!r}", "follower")
    baseline, pairs = read_leak(output)

    # Baseline: 0.35 V above core, which carries the detector's 1 pA of gmin through Rf
    hand_baseline = 350 + 1e3 * rf * DETECTOR_GMIN_A
    say(f"rf {rf:g} ohm: baseline {baseline} mV, hand {hand_baseline:.3f} mV")
    assert baseline == pytest.approx(hand_baseline, abs=1e-3)
    assert len(printed(output, "baseline_mv")) == 1

    # Replica drain: ifb carries 1 nA into 1 Mohm on the foot's ground at -20 mV, inr rests at 0 V
    assert printed(output, "replica_vds_mv") == [pytest.approx(-20 + 1, abs=1e-3)]

    for leak, (in_mv, shift) in zip(SWEEP, pairs):
        hand = 1e3 * rf * leak
        say(f"  {leak:g} A: shift {shift} mV, hand {hand:.4f} mV, in {in_mv} mV")
        assert shift > 0
        assert shift == pytest.approx(hand, rel=1e-3)
        assert abs(in_mv) < 1e-3
    assert (pairs[-1][1] > 20) is (1e3 * rf * SWEEP[-1] > 20)


def test_falling_output_shifts_negative(tmp_path):
    _, pairs = read_leak(run("leak", tmp_path, "charge_amp rf=10Meg", "inverter"))
    say(f"falling output: shifts {[shift for _, shift in pairs]} mV")
    for leak, (_, shift) in zip(SWEEP, pairs):
        assert shift == pytest.approx(-1e3 * 10e6 * leak, rel=1e-3)


# Missing cells and garbled figures

@pytest.mark.parametrize("cell", ["csa", "csa_bias"])
@pytest.mark.parametrize("bench", ["inject", "noise", "leak", "recover"])
def test_missing_cell_voids_the_run(tmp_path, bench, cell):
    output = void_output(bench, tmp_path, "held_amp", "follower", skip=[cell])
    unknown = re.findall(r"(?m)^Error: unknown subckt: .* (\S+)$", output)
    say(f"{bench} without {cell}: unknown {unknown}")
    assert unknown == [cell]


READERS = {"inject": read_inject, "noise": read_noise, "leak": read_leak, "recover": read_recover}


def well_formed(bench):
    return (CASES / f"{bench}_ideal.txt").read_text()


def test_well_formed_figures_are_read():
    assert read_inject(well_formed("inject"))[-1] == (10000, 320.268, 32.0394, 0.8)
    assert read_noise(well_formed("noise"))[1]["enc_e"] == 62.704
    assert read_leak(well_formed("leak")) == (350.01, [(-2.50994e-06, 2.49994), (-5.00988e-06, 4.99988),
                                                       (-7.50982e-06, 7.49982), (-1.00098e-05, 9.99976)])
    assert read_recover(well_formed("recover")) == [(1, 0.793026), (1, 1.58667)]


def test_withheld_enc_reads_as_none():
    text = well_formed("noise").replace("enc_e = 62.704", "no ENC: the gain or the band check failed")
    figures = read_noise(text)
    assert figures[0]["enc_e"] == 28.4706
    assert figures[1]["enc_e"] is None


@pytest.mark.parametrize("bench, old, new", [
    ("inject", "gain_uv_per_e = 32.0394", "gain_uv_per_e = nan"),
    ("inject", "rise_ns = 0.8", "rise_ns = "),
    ("inject", "step_mv_1000 = 32.0268", "step_mv_1000 = 32.0.268"),
    ("inject", "rise_ns = 0.8", "rise_ns 0.8"),
    ("inject", "step_mv_2000 = 64.0536", "step_mv_3000 = 64.0536"),
    ("noise", "enc_e = 28.4706", "enc_e = inf"),
    ("noise", "enc_e = 28.4706", "enc_e not given"),
    ("noise", "idd_ua = 3", "idd_ua = 3u"),
    ("noise", "vnoise_uv = 911.7", "vnoise_uv = -nan"),
    ("noise", "gain_error_pct = 0.00624561", "gain_error_pct = 0.006x"),
    ("leak", "baseline_mv = 350.01", "baseline_mv = "),
    ("leak", "shift_mv = 2.49994", "shift_mv = 2,49994"),
    ("leak", "in_mv = -2.50994E-06", "in_mv = -2.50994E-06E"),
    ("recover", "returned = 1", "returned = 2"),
    ("recover", "return_us = 0.793026", "return_us = 0.79 us"),
])
def test_garbled_figure_is_rejected(bench, old, new):
    say(f"{bench}: {new!r}")
    text = well_formed(bench)
    changed = text.replace(old, new, 1)
    assert changed != text
    with pytest.raises(GarbledFigure):
        READERS[bench](changed)


@pytest.mark.parametrize("bench, name", [
    ("inject", "step_mv_10000"), ("inject", "gain_uv_per_e"), ("inject", "rise_ns"),
    ("noise", "idd_ua"), ("noise", "gain25_uv_per_e"), ("noise", "enc_e"),
    ("leak", "baseline_mv"), ("leak", "in_mv"), ("leak", "shift_mv"),
    ("recover", "returned"), ("recover", "return_us"),
])
def test_missing_or_repeated_figure_is_rejected(bench, name):
    lines = well_formed(bench).splitlines()
    last = max(i for i, line in enumerate(lines) if line.startswith(name))
    say(f"{bench}: last {name} line taken out, then doubled")
    with pytest.raises(GarbledFigure):
        READERS[bench]("\n".join(lines[:last] + lines[last + 1:]))
    with pytest.raises(GarbledFigure):
        READERS[bench]("\n".join(lines[:last + 1] + lines[last:]))
