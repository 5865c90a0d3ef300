"""CSA sizing from the operating point"""

import argparse
import bisect
import math
import sys
import tomllib
from pathlib import Path

import yaml

from laypix import tech
from laypix.csa.gmid import read_table

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SIZING = HERE / "sizing.yaml"
LIMITS = ROOT / "signoff" / "csa.limits.toml"

Q = 1.602176634e-19
K_BOLTZMANN = 1.380649e-23

# Kit constants used by the estimates
COX_FF_PER_UM2 = 15.0
OVERLAP_FF_PER_UM = 0.3
PELGROM_MV_UM = 3.9

# Operating point of the pixel
DESIGN = {
    "detector_ff": 100.0,
    "load_ff": 20.0,
    "cf_ff": 5.0,
    "rise_share": 0.62,
    "core_parasitic_ff": 4.0,
    "feedback_na": 1.0,
    "k": 4,
    "leak_na": 1.0,
    "bias_decoupling_pf": 1.0,
    "i_p1_ua": 3.3,
    "i_n3_ua": 0.3,
    "i_sf_ua": 0.5,
    "i_ref_ua": 0.5,
    "i_unit_ua": 0.1,
    "i_shift_ua": 0.1,
}

# Device choices: polarity, L, and either a gm/Id target at the tt, 27 C point or a fixed W
CHOICES = {
    "Min": {"device": "sg13_lv_nmos", "l_um": 0.4, "gm_id": 24.0, "fingers": 2},
    "Mp1": {"device": "sg13_lv_pmos", "l_um": 4.0, "gm_id": 6.0, "fingers": 1},
    "Mp2": {"device": "sg13_lv_pmos", "l_um": 0.5, "gm_id": 22.0, "fingers": 1},
    "Mn3": {"device": "sg13_lv_nmos", "l_um": 4.0, "gm_id": 20.0, "fingers": 1},
    "Mf": {"device": "sg13_lv_nmos", "l_um": 4.0, "w_um": 0.5, "fingers": 4},
    "Msf": {"device": "sg13_lv_pmos", "l_um": 0.3, "gm_id": 24.0, "fingers": 1},
    "Msb": {"device": "sg13_lv_pmos", "l_um": 4.0, "gm_id": 7.0, "fingers": 1},
}

ROLES = {
    "Min": "input, gate on in",
    "Mp1": "folded current source, gate vbp",
    "Mp2": "folding cascode, gate vcp",
    "Mn3": "core load, gate vbn",
    "Mf": "feedback from core to in, gate vfb",
    "Msf": "source follower in its own n-well on out",
    "Msb": "follower current source in the VDD well",
}


class SizingError(ValueError):
    pass


def snap(value_um):
    """A length in um on the placement grid."""
    return tech.snap(value_um * 1000) / 1000


def finger_width_um(device, w_um):
    """A finger width in um as the library rounds it, and not under the kit's minimum."""
    _, flavour, kind = device.split("_")
    w_min = tech.pcell_minimum(tech.template(kind[0], flavour).cellname)[0]
    return tech.finger_width(max(w_um, w_min / 1000)) / 1000


def thermal_voltage(temp_c):
    return K_BOLTZMANN * (temp_c + 273.15) / Q


class Device:
    """One transistor's curve at one corner, from the gm/Id table."""

    def __init__(self, table, device, process, temp, l_um):
        key = (device, process, temp, l_um)
        if key not in table:
            raise SizingError(f"the gm/Id table has no {device} at {process}, {temp} C, L {l_um} um")
        self.points = sorted(table[key], key=lambda p: p[1])
        self.densities = [p[1] for p in self.points]
        self.temp = temp

    def _at(self, density, column):
        # Interpolate in log density
        d = self.densities

        # Below the table the device is in weak inversion: gm/Id stays, Vgs falls by n Ut per e-fold
        if 0 < density < d[0]:
            if column == 2:
                return self.points[0][2]
            return self.points[0][0] - math.log(d[0] / density) / self.points[0][2]
        if not d[0] <= density <= d[-1]:
            raise SizingError(f"current density {density:.3g} A/um is outside the table ({d[0]:.3g} to {d[-1]:.3g})")
        i = min(max(bisect.bisect_left(d, density), 1), len(d) - 1)
        x0, x1 = math.log(d[i - 1]), math.log(d[i])
        f = (math.log(density) - x0) / (x1 - x0) if x1 > x0 else 0.0
        return self.points[i - 1][column] + f * (self.points[i][column] - self.points[i - 1][column])

    def gm_id(self, density):
        return self._at(density, 2)

    def vgs(self, density):
        return self._at(density, 0)

    def density_for(self, gm_id):
        """Current per um of W where gm/Id equals the target (gm/Id falls with density)."""
        best = None
        for (v0, d0, g0), (v1, d1, g1) in zip(self.points, self.points[1:]):
            if (g0 - gm_id) * (g1 - gm_id) <= 0 and g0 != g1:
                f = (gm_id - g0) / (g1 - g0)
                best = math.exp(math.log(d0) + f * (math.log(d1) - math.log(d0)))
                break
        if best is None:
            raise SizingError(f"gm/Id {gm_id} is not reached at L {self.points and self.temp}")
        return best

    def slope_factor(self):
        return 1.0 / (thermal_voltage(self.temp) * max(p[2] for p in self.points))


def noise_gamma(gm_id, n, ut):
    """Channel noise factor between weak (n/2) and strong inversion (2n/3)."""
    # Inversion coefficient from gm/Id = 2 / (n Ut (1 + sqrt(1 + 4 ic)))
    ratio = max(min(2.0 / (n * ut * gm_id) - 1.0, 1e6), 0.0)
    ic = ((ratio ** 2) - 1.0) / 4.0 if ratio > 1.0 else 0.0
    return n * (0.5 + (1.0 / 6.0) * ic / (1.0 + ic))


def mim_ff(w_um, l_um):
    """The kit's capacitance of one cap_cmim unit, from its template."""
    return tech.mim_template().capacitance_ff({"w": tech.snap(w_um * 1000), "l": tech.snap(l_um * 1000)})


def mim_side_um(c_ff):
    """Side of the square cap_cmim whose capacitance is nearest c_ff, on the grid and not under the kit's minimum."""
    side = max(tech.pcell_minimum("cmim"))
    if mim_ff(side / 1000, side / 1000) >= c_ff:
        return side / 1000

    # Grow the side until it passes c_ff, then keep the nearer of the last two
    while mim_ff(side / 1000, side / 1000) < c_ff:
        side += tech.GRID
    below = mim_ff((side - tech.GRID) / 1000, (side - tech.GRID) / 1000)
    if c_ff - below < mim_ff(side / 1000, side / 1000) - c_ff:
        side -= tech.GRID
    return side / 1000


def mim_array(c_pf, unit_um=26.0):
    """Equal square units of at most unit_um making about c_pf."""
    units = max(1, math.ceil(c_pf * 1000 / mim_ff(unit_um, unit_um)))
    side = mim_side_um(c_pf * 1000 / units)
    return {"w_um": side, "l_um": side, "units": units, "c_ff": round(units * mim_ff(side, side), 2)}


def corners(limits=LIMITS):
    """(name, process, vdd) of every locked corner and the temperatures of the rows."""
    with open(limits, "rb") as handle:
        spec = tomllib.load(handle)
    points = [(c["name"], c["process"], float(c["vdd"])) for c in spec.get("corner", [])]
    temps = sorted({t for row in spec.get("spec", []) for t in row.get("at", {}).get("temp", [])})
    if not points or not temps:
        raise SizingError(f"{limits}: no corners or no temperatures")
    limit = {row["name"]: row.get("max", row.get("min")) for row in spec["spec"]}
    return points, temps, limit


def size(table, design=DESIGN, choices=CHOICES):
    """W of every pixel device from its current and gm/Id at tt, 27 C."""
    currents = {
        "Min": design["i_p1_ua"] - design["i_n3_ua"],
        "Mp1": design["i_p1_ua"],
        "Mp2": design["i_n3_ua"],
        "Mn3": design["i_n3_ua"],
        "Mf": design["k"] * design["feedback_na"] / 1000,
        "Msf": design["i_sf_ua"],
        "Msb": design["i_sf_ua"],
    }
    if currents["Min"] <= 0:
        raise SizingError("Mp1 must carry more than Mn3")
    devices = {}
    for name, choice in choices.items():
        fingers = choice["fingers"]
        if "w_um" in choice:
            w = choice["w_um"]
        else:
            curve = Device(table, choice["device"], "tt", 27, choice["l_um"])
            w = currents[name] * 1e-6 / curve.density_for(choice["gm_id"]) / fingers
        w = finger_width_um(choice["device"], w)
        devices[name] = {"device": choice["device"], "w_um": w, "l_um": choice["l_um"], "fingers": fingers,
                         "id_ua": round(currents[name], 4), "role": ROLES[name]}
    return devices


def budgets(table, devices, process, vdd, temp, design=DESIGN, input_scale=1.0):
    """Hand budgets of one corner: current, gain, rise, ENC, headroom, shift and return."""
    ut = thermal_voltage(temp)
    kt = K_BOLTZMANN * (temp + 273.15)
    point = {}
    for name, d in devices.items():
        w = d["w_um"] * d["fingers"] * (input_scale if name == "Min" else 1.0)
        curve = Device(table, d["device"], process, temp, d["l_um"])
        current = d["id_ua"] * 1e-6
        density = current / w if current > 0 else None
        gm_id = curve.gm_id(density) if density else 0.0
        n = curve.slope_factor()
        point[name] = {"gm": gm_id * current, "gm_id": gm_id, "n": n, "w": w, "l": d["l_um"],
                       "vgs": curve.vgs(density) if density else 0.0,
                       "gamma": noise_gamma(gm_id, n, ut) if density else 0.0}

    # Capacitances at the input and the core
    m = point["Min"]
    ic = max((2.0 / (m["n"] * ut * m["gm_id"]) - 1.0) ** 2 - 1.0, 0.0) / 4.0
    cin = (2.0 / 3.0) * COX_FF_PER_UM2 * m["w"] * m["l"] * ic / (1 + ic) + 2 * OVERLAP_FF_PER_UM * m["w"]
    cf = design["cf_ff"]
    ct = (design["detector_ff"] + cin + cf) * 1e-15
    co = (design["cc_ff"] + design["core_parasitic_ff"] + cf * (1 - cf * 1e-15 / ct)) * 1e-15
    cf_f = cf * 1e-15
    gm_in = m["gm"]

    # Supply current and rise time
    idd = design["i_p1_ua"] + design["i_sf_ua"]
    tau = ct * co / (gm_in * cf_f)
    rise_ns = 2.2 * tau * 1e9

    # Gain at 1 ke: ideal Q/Cf, follower, and Mf's discharge until the peak
    follower = point["Msf"]["gm"] / (point["Msf"]["gm"] + 1.0 / 20e6)
    isat = design["k"] * design["feedback_na"] * 1e-9
    charge = 1000 * Q
    deficit = min(isat * 2.0 * tau / charge, 1.0)
    gain = 1e6 * Q / cf_f * follower * (1 - deficit)

    # Unshaped ENC: input and current sources share the core's bandwidth
    def series(name):
        p = point[name]
        return kt * p["gamma"] * (p["gm"] / gm_in) * ct * cf_f / co

    shares = {
        "Min": kt * m["gamma"] * ct * cf_f / co,
        "Mp1": series("Mp1"),
        "Mn3": series("Mn3"),
    }
    leak = design["leak_na"] * 1e-9
    shares["Mf"] = kt * cf_f * (2 * isat - leak) / (2 * (isat - leak))
    shares["leakage"] = kt * cf_f * leak / (2 * (isat - leak))
    cl = design["load_ff"] * 1e-15
    gain_v_per_c = gain * 1e-6 / Q
    for name in ("Msf", "Msb"):
        p = point[name]
        ratio = 1.0 if name == "Msf" else p["gm"] / point["Msf"]["gm"]
        shares[name] = kt * p["gamma"] * ratio / cl / gain_v_per_c ** 2
    cb = design["bias_decoupling_pf"] * 1e-12
    p1 = point["Mp1"]
    shares["vbp line"] = 2 * (p1["gm"] / gm_in) ** 2 * ct ** 2 * kt * p1["gamma"] / cb
    enc = math.sqrt(sum(shares.values())) / Q

    # Headroom: the core rests at Min's Vgs; the NMOS load needs its saturation voltage, at least 4 Ut
    core = m["vgs"]
    load_saturation = max(4 * ut, 2.0 / point["Mn3"]["gm_id"])
    step_10ke = 10000 * gain * 1e-6
    out_top = core + step_10ke + point["Msf"]["vgs"]
    source_saturation = max(4 * ut, 2.0 / point["Msb"]["gm_id"])
    out_room = vdd - out_top - source_saturation

    # Shift and return at the nominal and the low 3-sigma Isat
    sigma_mv = PELGROM_MV_UM * math.sqrt(
        1 / (devices["Mf"]["w_um"] * devices["Mf"]["fingers"] * devices["Mf"]["l_um"])
        + 1 / (devices["Mf"]["w_um"] * devices["Mf"]["l_um"])
        + 2 / (m["w"] * m["l"]))
    isat_low = isat * math.exp(-3 * sigma_mv * 1e-3 / (point["Mf"]["n"] * ut))
    shift = -ut * math.log(1 - leak / isat) * 1000
    shift_low = -ut * math.log(1 - leak / isat_low) * 1000 if isat_low > leak else float("inf")
    ret = 10000 * Q / (isat_low - leak) + 5 * ut * cf_f / isat_low if isat_low > leak else float("inf")
    return {
        "supply_current": idd,
        "charge_gain": gain,
        "rise_time": rise_ns,
        "enc": enc,
        "enc_shares": {k: math.sqrt(v) / Q for k, v in shares.items()},
        "core_headroom_mv": (core - load_saturation) * 1000,
        "out_headroom_mv": out_room * 1000,
        "baseline_shift": shift,
        "baseline_shift_mismatch": shift_low,
        "return_mismatch": ret * 1e6,
        "cin_ff": cin,
        "sigma_mv": sigma_mv,
    }


def bias_devices(pixel, design=DESIGN):
    """The column bias: foot mirrors on the foot's rails, group references on the pixel's rails."""
    unit = {"device": "sg13_lv_nmos", "w_um": 0.5, "l_um": 4.0}
    unit_p = {"device": "sg13_lv_pmos", "w_um": 0.5, "l_um": 4.0}
    cascode = {"device": "sg13_lv_nmos", "w_um": 0.5, "l_um": 1.0}
    i_unit = design["i_unit_ua"]

    def count(current_ua):
        units = current_ua / i_unit
        if abs(units - round(units)) > 1e-6 or round(units) < 1:
            raise SizingError(f"{current_ua} uA is no whole number of {i_unit} uA mirror units")
        return int(round(units))

    def copy(name, role):
        d = pixel[name]
        return {"device": d["device"], "w_um": d["w_um"], "l_um": d["l_um"], "fingers": d["fingers"],
                "id_ua": d["id_ua"], "role": role}

    devices = {
        "Nr": dict(unit, fingers=count(design["i_ref_ua"]), id_ua=design["i_ref_ua"], role="foot reference diode"),
        "Ncr": dict(cascode, fingers=count(design["i_ref_ua"]), id_ua=design["i_ref_ua"], role="foot cascode diode, fed by ibias"),
        "Nbp": dict(unit, fingers=count(design["i_p1_ua"]), id_ua=design["i_p1_ua"], role="foot sink of the vbp reference"),
        "Ncbp": dict(cascode, fingers=count(design["i_p1_ua"]), id_ua=design["i_p1_ua"], role="foot cascode of the vbp sink"),
        "Nbsf": dict(unit, fingers=count(design["i_sf_ua"]), id_ua=design["i_sf_ua"], role="foot sink of the vbsf reference"),
        "Ncbsf": dict(cascode, fingers=count(design["i_sf_ua"]), id_ua=design["i_sf_ua"], role="foot cascode of the vbsf sink"),
        "Ncp": dict(unit, fingers=count(design["i_n3_ua"] + 0.2), id_ua=design["i_n3_ua"] + 0.2, role="foot sink of the vcp reference"),
        "Nls": dict(unit, fingers=count(design["i_shift_ua"]), id_ua=design["i_shift_ua"], role="foot sink of the level shift"),
        "Npr": dict(unit, fingers=count(design["i_ref_ua"]), id_ua=design["i_ref_ua"], role="foot feed of the p mirror"),
        "Ppr": dict(unit_p, fingers=count(design["i_ref_ua"]), id_ua=design["i_ref_ua"], role="foot p mirror diode"),
        "Pbn": dict(unit_p, fingers=count(design["i_n3_ua"]), id_ua=design["i_n3_ua"], role="foot source of the vbn reference"),
        "Dbp": copy("Mp1", "vbp reference diode, a copy of Mp1"),
        "Dbn": copy("Mn3", "vbn reference diode, a copy of Mn3"),
        "Dbsf": copy("Msb", "vbsf reference diode, a copy of Msb"),
        "Dcp": {"device": "sg13_lv_pmos", "w_um": 0.5, "l_um": 8.0, "fingers": 1, "id_ua": design["i_n3_ua"] + 0.2,
                "role": "vcp reference diode, long and narrow for the cascode's headroom"},
        "Rin": copy("Min", "input node copy, gate and core on inr"),
        "Rp1": copy("Mp1", "replica folded source"),
        "Rp2": copy("Mp2", "replica cascode"),
        "Rn3": copy("Mn3", "replica core load"),
        "Mfr": {"device": "sg13_lv_nmos", "w_um": pixel["Mf"]["w_um"], "l_um": pixel["Mf"]["l_um"],
                "fingers": pixel["Mf"]["fingers"] // design["k"] * 2,
                "id_ua": design["feedback_na"] / 1000, "role": "feedback replica, upper half, fed by ifb"},
        "Mfs": {"device": "sg13_lv_nmos", "w_um": pixel["Mf"]["w_um"], "l_um": pixel["Mf"]["l_um"],
                "fingers": pixel["Mf"]["fingers"] // design["k"] * 2,
                "id_ua": design["feedback_na"] / 1000, "role": "feedback replica, lower half, source on inr"},
        "Mls": {"device": "sg13_lv_nmos", "w_um": 0.5, "l_um": 8.0, "fingers": 1, "id_ua": design["i_shift_ua"],
                "role": "level shift holding the replica's drain above vfb"},
    }
    return devices


def capacitors(design=DESIGN):
    cf = mim_side_um(design["cf_ff"])
    cc = mim_side_um(design["cc_ff"])
    pixel = {
        "Cf": {"w_um": cf, "l_um": cf, "units": 1, "c_ff": round(mim_ff(cf, cf), 2), "role": "feedback, top plate on in"},
        "Cc": {"w_um": cc, "l_um": cc, "units": 1, "c_ff": round(mim_ff(cc, cc), 2), "role": "core node to gnd"},
    }
    lines = {}
    for net in ("vbp", "vcp", "vbn", "vfb", "vbsf", "inr", "ifb"):
        lines[f"C{net}"] = dict(mim_array(design["bias_decoupling_pf"], unit_um=20.0), role=f"decoupling of {net}")
    return pixel, lines


def core_capacitance(table, devices, design=DESIGN, limits=LIMITS):
    """Largest whole-fF Cc whose worst hand rise time stays within rise_share of the limit."""
    points, temps, limit = corners(limits)
    bound = design["rise_share"] * limit["rise_time"]
    chosen = None
    for cc in range(1, 41):
        trial = dict(design, cc_ff=float(cc))
        worst = max(budgets(table, devices, process, vdd, temp, trial)["rise_time"]
                    for _, process, vdd in points for temp in temps)
        if worst > bound:
            break
        chosen = float(cc)
    if chosen is None:
        raise SizingError(f"no Cc keeps the rise time within {bound:.1f} ns")
    return chosen


def sizing(table, design=DESIGN):
    pixel = size(table, design)
    design = dict(design, cc_ff=core_capacitance(table, pixel, design))
    caps, lines = capacitors(design)
    return {
        "design": dict(design),
        "csa": {"devices": pixel, "capacitors": caps},
        "csa_bias": {"devices": bias_devices(pixel, design), "capacitors": lines},
    }


def write(result, path=SIZING):
    with open(path, "w") as handle:
        handle.write("# Generated by laypix/csa/sizing.py from the operating point in its code; do not edit\n")
        yaml.safe_dump(result, handle, sort_keys=False, default_flow_style=None, width=120)
    return path


def load(path=SIZING):
    if not Path(path).is_file():
        raise SizingError(f"no sizing at {path}: run python -m laypix.csa.sizing")
    with open(path) as handle:
        result = yaml.safe_load(handle)
    if not isinstance(result, dict) or not {"csa", "csa_bias"} <= set(result):
        raise SizingError(f"{path}: no csa and csa_bias sections")
    return result


ROWS = (
    ("supply_current", "uA", "max"),
    ("charge_gain", "uV/e", "min"),
    ("rise_time", "ns", "max"),
    ("enc", "e", "max"),
    ("baseline_shift", "mV", "max"),
    ("baseline_shift_mismatch", "mV", "max"),
    ("return_mismatch", "us", "max"),
)


def meets(value, bound, sense):
    """True where a budget meets its limit; sense is "min" or "max"."""
    if sense not in ("min", "max"):
        raise SizingError(f"unknown sense {sense!r}")
    if not math.isfinite(value):
        return False
    return value >= bound if sense == "min" else value <= bound


def worst_of(entries, sense):
    """The entry (value, corner, temp) furthest toward failing: least for a min, greatest for a max."""
    if not entries:
        raise SizingError("no budgets to pick from")
    pick = min if sense == "min" else max
    return pick(entries, key=lambda entry: entry[0])


def report(table, result, limits=LIMITS, out=print):
    """Every budget against its limit at every corner and temperature, and the quarter-W input ENC."""
    points, temps, limit = corners(limits)
    devices = result["csa"]["devices"]
    design = result["design"]
    header = f"{'corner':8} {'temp':>5} " + " ".join(f"{name[:14]:>14}" for name, _, _ in ROWS) + f" {'enc W/4':>8} {'core mV':>8} {'out mV':>7}"
    out(header)
    entries = {row: [] for row, _, _ in ROWS}
    for name, process, vdd in points:
        for temp in temps:
            b = budgets(table, devices, process, vdd, temp, design)
            quarter = budgets(table, devices, process, vdd, temp, design, input_scale=0.25)
            cells = []
            for row, unit, sense in ROWS:
                cells.append(f"{b[row]:>12.2f}{'  ' if meets(b[row], limit[row], sense) else ' !'}")
                entries[row].append((b[row], name, temp))
            out(f"{name:8} {temp:>5} " + " ".join(cells) + f" {quarter['enc']:>8.1f} {b['core_headroom_mv']:>8.0f} {b['out_headroom_mv']:>7.0f}")
    worst = {row: worst_of(entries[row], sense) for row, _, sense in ROWS}
    out("worst: " + ", ".join(f"{row} {v:.2f} at {n} {t} C" for row, (v, n, t) in worst.items()))
    shares = budgets(table, devices, "tt", 1.2, 27, design)["enc_shares"]
    out("ENC shares at tt, 27 C: " + ", ".join(f"{k} {v:.0f} e" for k, v in shares.items()))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the CSA and its bias cell, and print the budgets")
    parser.add_argument("--out", default=str(SIZING))
    parser.add_argument("--check", action="store_true", help="fail when the written sizing differs from a fresh one")
    args = parser.parse_args(argv)
    table = read_table()
    result = sizing(table)
    if args.check:
        if load(args.out) != yaml.safe_load(yaml.safe_dump(result)):
            print(f"{args.out} differs from a fresh sizing: run python -m laypix.csa.sizing", file=sys.stderr)
            return 1
    else:
        print(f"wrote {write(result, args.out)}")
    report(table, result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
