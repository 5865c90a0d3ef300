"""CSA sizing from the operating point"""

import argparse
import bisect
import math
import re
import sys
import tomllib
from pathlib import Path

import yaml

from laypix import tech
from laypix.csa.gmid import LENGTHS_UM, read_table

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

# Operating point of the pixel, its group part and the column's foot
DESIGN = {
    "detector_ff": 100.0,
    "load_ff": 20.0,
    "cf_ff": 5.0,
    "rise_share": 0.68,
    "core_parasitic_ff": 4.0,
    "ifb_na": 14.0,
    "foot_feedback_fingers": 4,
    "iref_na": 2.0,
    "k": 0.5,
    "leak_na": 1.0,
    "i_p1_ua": 3.0,
    "i_n3_ua": 0.3,
    "i_sf_ua": 0.45,
    "i_ls_ua": 0.05,
    "i_ref_ua": 0.5,
    "i_cp_ua": 0.1,
    "foot_unit_ua": 0.05,
    "vbp_ratio": 10,
    "replica_decoupling_ff": 24.0,
    "group_pixels": 16,
    "group_mim_um2_per_pixel": 50.0,
    "group_ua_per_pixel": 0.2,
    "group_drop_mv": 1.0,
    "column_ma": 2.0,
    "rail_drop_mv": 20.0,
    "pixel_height_um": 25.0,
    "line_width_um": 0.2,
}

# Device choices: polarity, L, and either a gm/Id target at the tt, 27 C point or a fixed W
CHOICES = {
    "Min": {"device": "sg13_lv_nmos", "l_um": 0.4, "w_um": 2.33, "fingers": 2},
    "Mp1": {"device": "sg13_lv_pmos", "l_um": 4.0, "w_um": 3.015, "fingers": 1},
    "Mp2": {"device": "sg13_lv_pmos", "l_um": 0.5, "gm_id": 22.0, "fingers": 1},
    "Mn3": {"device": "sg13_lv_nmos", "l_um": 4.0, "gm_id": 20.0, "fingers": 1},
    "Msf": {"device": "sg13_lv_pmos", "l_um": 0.3, "w_um": 4.0, "fingers": 1},
    "Msb": {"device": "sg13_lv_pmos", "l_um": 4.0, "w_um": 1.2, "fingers": 1},
}

# Feedback devices: Mf and its replica Mfr, each two series units of one size, which keep the drain's pull on
# the current of the lower unit small; the source Mr; and the level shift from fmid down to vfb.
# Mfr has two fingers where Mf has one, so Mf saturates at k = 1/2 of iref and the replica pushes iref into in.
# An Mf of four series units would halve it too, but gives Mf a quarter more noise on the schematic (47 against 38 e
# at sf_low, 85 C and 1 nA in make study).
# The shift is a pair of one width on one source node xls: the follower Mls, three long series units at a high
# current density, and the diode Mld at a low density, fed into vfb by Mlp, so that their thresholds nearly
# cancel and fmid sits above vfb by a shift that follows Ut. Msk sinks both. Mls is narrow because its gate
# current comes out of iref
FEEDBACK = {
    "Mf": {"device": "sg13_lv_nmos", "w_um": 1.0, "l_um": 4.0, "fingers": 1, "series": 2},
    "Mfr": {"device": "sg13_lv_nmos", "w_um": 1.0, "l_um": 4.0, "fingers": 2, "series": 2},
    "Mls": {"device": "sg13_lv_nmos", "w_um": 0.25, "l_um": 8.0, "fingers": 1, "series": 3},
    "Mld": {"device": "sg13_lv_nmos", "w_um": 0.25, "l_um": 2.0, "fingers": 1},
    "Mlp": {"device": "sg13_lv_pmos", "w_um": 1.0, "l_um": 4.0, "fingers": 1},
    "Msk": {"device": "sg13_lv_nmos", "w_um": 0.5, "l_um": 4.0, "fingers": 1},
    "Mr": {"device": "sg13_lv_pmos", "w_um": 1.0, "l_um": 16.0, "fingers": 1},
}

# Foot units: thick-oxide NMOS, whose drain voltage hardly moves their current
FOOT_UNIT = {"device": "sg13_hv_nmos", "w_um": 1.0, "l_um": 2.0}
FOOT_FEEDBACK = {"device": "sg13_hv_nmos", "w_um": 4.0, "l_um": 20.0}

# Units of Mr in the group's vbfb diode
FEEDBACK_UNITS = 7

# Cascodes at the group's end of the vbp, vbsf and vbfb lines, gate vbc: the line's wire sits on the cascode's
# source, and the group's diode on its drain
LINE_CASCODE = {"device": "sg13_lv_nmos", "w_um": 2.0, "l_um": 1.0}

# The foot's start-up path, all thick oxide so that it leaks nothing into ifb at rest. Cs holds ks up with vdd at
# power-up; Nsw then lets Nkg draw a foot unit through the diode Pkd, whose mirrors Pk kick ifb and Pu hold ks up.
# Once Nfr conducts, its copy Ns sinks more than Pu gives, ks falls, Nsw opens and the path carries nothing
STARTUP = {
    "Nkg": {"device": "sg13_hv_nmos", "w_um": 1.0, "l_um": 2.0, "fingers": 1,
            "role": "start-up sink, a foot unit on ibias"},
    "Nsw": {"device": "sg13_hv_nmos", "w_um": 1.0, "l_um": 1.0, "fingers": 1,
            "role": "start-up switch, gate ks, open at rest"},
    "Pkd": {"device": "sg13_hv_pmos", "w_um": 1.5, "l_um": 1.0, "fingers": 1, "role": "start-up diode on vdd"},
    "Pk": {"device": "sg13_hv_pmos", "w_um": 1.5, "l_um": 1.0, "fingers": 2,
           "role": "start-up kick into ifb, twice Pkd"},
    "Pu": {"device": "sg13_hv_pmos", "w_um": 0.3, "l_um": 2.0, "fingers": 1,
           "role": "start-up hold of ks, a tenth of Pkd"},
    "Ns": {"device": "sg13_hv_nmos", "w_um": 4.0, "l_um": 20.0, "fingers": 1,
           "role": "start-up release, one unit of Nfr on ifb, sinking ks"},
}
STARTUP_CAP_FF = 40.0

# The kit's Magic extraction rules, whose metal3 area and perimeter capacitance to the substrate give each
# column line's capacitance per um; the greatest of the rules' variants is taken
EXTRACT_RULES = ("libs.tech", "magic", "ihp-sg13g2-extract.tech")
LINE_LAYER = "metal3"

ROLES = {
    "Min": "input, gate on in",
    "Mp1": "folded current source, gate vbp",
    "Mp2": "folding cascode, gate vcp",
    "Mn3": "core load, gate vbn",
    "Mf": "feedback from core to in, gate vfb",
    "Mfr": "feedback replica from fmid to in, gate vfb, pushing iref into in",
    "Mls": "level shift follower, gate fmid, source xls, at a high current density",
    "Mld": "level shift diode from vfb to xls, of Mls's width, at a low current density",
    "Mlp": "feed of the level shift diode into vfb, gate vbfb, four squares of Mr",
    "Msk": "sink of the level shift on xls, gate vbls",
    "Mr": "the pixel's feedback reference source into fmid, gate vbfb",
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
        self.l_um = l_um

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
            raise SizingError(f"gm/Id {gm_id} is not reached at L {self.l_um} um")
        return best

    def slope_factor(self):
        # The table's lowest point can read above 1 / Ut where the current is under the model's floor
        return max(1.0, 1.0 / (thermal_voltage(self.temp) * max(p[2] for p in self.points)))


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


def squares(choice):
    """W over L of a device of parallel fingers and series units."""
    return choice["w_um"] * choice["fingers"] / (choice["l_um"] * choice.get("series", 1))


def gate_area(choice):
    """Gate area in um2 of a device of parallel fingers and series units."""
    return choice["w_um"] * choice["fingers"] * choice["l_um"] * choice.get("series", 1)


def pixel_currents(design=DESIGN, feedback=FEEDBACK):
    """Drain current in uA of every pixel device at rest."""
    # Mf shares its gate and source with Mfr, so it saturates at iref times its squares over Mfr's
    ratio = squares(feedback["Mf"]) / squares(feedback["Mfr"])
    if abs(ratio - design["k"]) > 1e-9:
        raise SizingError(f"Mf has {ratio:g} of Mfr's squares, but k is {design['k']:g}")

    # Mlp shares Mr's gate, so it carries iref times its squares over Mr's
    feed = design["iref_na"] / 1000 * squares(feedback["Mlp"]) / squares(feedback["Mr"])
    currents = {
        "Min": design["i_p1_ua"] - design["i_n3_ua"],
        "Mp1": design["i_p1_ua"],
        "Mp2": design["i_n3_ua"],
        "Mn3": design["i_n3_ua"],
        "Mf": design["k"] * design["iref_na"] / 1000,
        "Mfr": design["iref_na"] / 1000,
        "Mls": design["i_ls_ua"] - feed,
        "Mld": feed,
        "Mlp": feed,
        "Msk": design["i_ls_ua"],
        "Mr": design["iref_na"] / 1000,
        "Msf": design["i_sf_ua"],
        "Msb": design["i_sf_ua"],
    }
    if currents["Min"] <= 0:
        raise SizingError("Mp1 must carry more than Mn3")
    return currents


def size(table, design=DESIGN, choices=CHOICES, feedback=FEEDBACK):
    """W of every pixel device, from its current and gm/Id at tt, 27 C or as chosen."""
    currents = pixel_currents(design, feedback)
    devices = {}
    for name, choice in {**choices, **feedback}.items():
        fingers = choice["fingers"]
        if "w_um" in choice:
            w = choice["w_um"]
        else:
            curve = Device(table, choice["device"], "tt", 27, choice["l_um"])
            w = currents[name] * 1e-6 / curve.density_for(choice["gm_id"]) / fingers
        w = finger_width_um(choice["device"], w)
        devices[name] = {"device": choice["device"], "w_um": w, "l_um": choice["l_um"], "fingers": fingers,
                         "series": choice.get("series", 1), "id_ua": round(currents[name], 4), "role": ROLES[name]}
    return devices


def headroom(design, iref_scale=1.0, leak_na=None):
    """Current in nA that Mf has to spare at rest: its saturation current and the pushed iref, less the leakage.

    The replica pushes iref into in and Mf saturates at k iref, so Mf's rest conductance is H / Ut and
    it discharges Cf at H after a hit.
    """
    leak = design["leak_na"] if leak_na is None else leak_na
    return (design["k"] + 1) * design["iref_na"] * iref_scale - leak


def budgets(table, devices, process, vdd, temp, design=DESIGN, input_scale=1.0):
    """Hand budgets of one corner: current, gain, rise, ENC, headroom, shift and return."""
    ut = thermal_voltage(temp)
    kt = K_BOLTZMANN * (temp + 273.15)
    point = {}
    for name in CHOICES:
        d = devices[name]
        w = d["w_um"] * d["fingers"] * (input_scale if name == "Min" else 1.0)
        curve = Device(table, d["device"], process, temp, d["l_um"])
        current = d["id_ua"] * 1e-6
        density = current / w
        gm_id = curve.gm_id(density)
        n = curve.slope_factor()
        point[name] = {"gm": gm_id * current, "gm_id": gm_id, "n": n, "w": w, "l": d["l_um"],
                       "vgs": curve.vgs(density), "gamma": noise_gamma(gm_id, n, ut)}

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
    idd = design["i_p1_ua"] + design["i_sf_ua"] + design["i_ls_ua"] + design["iref_na"] / 1000
    tau = ct * co / (gm_in * cf_f)
    rise_ns = 2.2 * tau * 1e9

    # Gain at 1 ke: ideal Q/Cf, follower, and Mf's discharge until the peak
    follower = point["Msf"]["gm"] / (point["Msf"]["gm"] + 1.0 / 20e6)
    charge = 1000 * Q
    spare = headroom(design, leak_na=0.0) * 1e-9
    deficit = min(spare * 2.0 * tau / charge, 1.0)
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

    # Mf, the pushed iref and the leakage: shot noise through Mf's rest resistance Ut / H
    leak = design["leak_na"] * 1e-9
    spare_at_leak = headroom(design) * 1e-9
    shares["Mf"] = kt * cf_f
    shares["leakage"] = kt * cf_f * leak / spare_at_leak if spare_at_leak > 0 else float("inf")
    cl = design["load_ff"] * 1e-15
    gain_v_per_c = gain * 1e-6 / Q
    for name in ("Msf", "Msb"):
        p = point[name]
        ratio = 1.0 if name == "Msf" else p["gm"] / point["Msf"]["gm"]
        shares[name] = kt * p["gamma"] * ratio / cl / gain_v_per_c ** 2
    enc = math.sqrt(sum(shares.values())) / Q

    # Headroom: the core rests at Min's Vgs; the NMOS load needs its saturation voltage, at least 4 Ut
    core = m["vgs"]
    load_saturation = max(4 * ut, 2.0 / point["Mn3"]["gm_id"])
    step_10ke = 10000 * gain * 1e-6
    out_top = core + step_10ke + point["Msf"]["vgs"]
    source_saturation = max(4 * ut, 2.0 / point["Msb"]["gm_id"])
    out_room = vdd - out_top - source_saturation

    # Shift and return at the nominal and the low 3-sigma headroom: Mf against Mfr, and Mr against the
    # group's diode of FEEDBACK_UNITS of its units, set the spread; the foot's ifb mirror is left out here
    n_f = point["Mn3"]["n"]
    n_r = Device(table, devices["Mr"]["device"], process, temp, max(LENGTHS_UM)).slope_factor()
    mf, mr = devices["Mf"], devices["Mr"]
    offset_mv = PELGROM_MV_UM * math.sqrt(1 / gate_area(mf) + 1 / gate_area(devices["Mfr"]))
    source_mv = PELGROM_MV_UM * math.sqrt((1 + 1 / FEEDBACK_UNITS) / gate_area(mr))
    sigma_ln = math.hypot(design["k"] * offset_mv / ((design["k"] + 1) * n_f), source_mv / n_r) * 1e-3 / ut
    low = headroom(design, iref_scale=math.exp(-3 * sigma_ln))
    nominal = headroom(design)
    shift = ut * math.log((nominal + design["leak_na"]) / nominal) * 1000
    shift_low = ut * math.log((low + design["leak_na"]) / low) * 1000 if low > 0 else float("inf")
    ret = (10000 * Q + 5 * ut * cf_f) / (low * 1e-9) if low > 0 else float("inf")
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
        "sigma_ln_isat": sigma_ln,
    }


def reference_room(table, devices, process, vdd, temp, design=DESIGN):
    """Hand figures of the feedback reference at the far pixel, in mV: the level shift, the replica's drain-source
    voltage and Mr's room from fmid to the pixel's supply.

    A stack of series units is taken as one unit at the stack's current times its count. The pair's sources share
    xls and cancel their body effect; Mfr's source sits on in, so its threshold rises by (n - 1) times in.
    """
    def vgs(name, current_ua):
        d = devices[name]
        curve = Device(table, d["device"], process, temp, d["l_um"])
        return curve, curve.vgs(current_ua * 1e-6 * d.get("series", 1) / (d["w_um"] * d["fingers"]))

    rail = design["rail_drop_mv"] / 1000
    _, vin = vgs("Min", devices["Min"]["id_ua"])

    # Raise Mfr's threshold by in over the pixel's ground, which is its bulk and Min's source
    curve, vfr = vgs("Mfr", devices["Mfr"]["id_ua"])
    vfr += (curve.slope_factor() - 1) * vin
    shift = vgs("Mls", devices["Mls"]["id_ua"])[1] - vgs("Mld", devices["Mld"]["id_ua"])[1]
    return {"level_shift_mv": shift * 1000, "replica_vds_mv": (vfr + shift) * 1000,
            "mr_room_mv": (vdd - 2 * rail - vin - vfr - shift) * 1000}


def units(current_ua, unit_ua, what):
    """A whole number of foot units carrying current_ua."""
    count = current_ua / unit_ua
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise SizingError(f"{what}: {current_ua} uA is no whole number of {unit_ua} uA units")
    return int(round(count))


def stack_of(pixel_device, series, current_ua, role):
    """A diode of series units of a pixel device, which carries 1/series of the pixel's current."""
    return {"device": pixel_device["device"], "w_um": pixel_device["w_um"], "l_um": pixel_device["l_um"],
            "fingers": pixel_device["fingers"], "series": series, "id_ua": round(current_ua, 4), "role": role}


def group_devices(pixel, design=DESIGN):
    """The group part: diodes on the pixels' own rails that turn the foot's currents into bias lines."""
    unit = design["foot_unit_ua"]
    bp = design["i_p1_ua"] / design["vbp_ratio"]
    sf_series = units(design["i_sf_ua"], unit, "vbsf line")
    n3_series = units(design["i_n3_ua"], unit, "vbn line")
    fb_current = design["iref_na"] * FEEDBACK_UNITS / 1000
    mr = pixel["Mr"]
    if abs(design["i_ls_ua"] - unit) > 1e-9:
        raise SizingError(f"the level shift's sink carries {design['i_ls_ua']} uA, not one foot unit of {unit} uA")
    def cascode(line, current_ua):
        return dict(LINE_CASCODE, fingers=1, series=1, id_ua=round(current_ua, 4),
                    role=f"cascode of the {line} line at the group's end, gate vbc")

    # Dcp's gate is small, so that Cvcp holds vcp to vss on a supply edge; Cbp's gate leaks little
    # against the 0.3 uA of the vbp line
    devices = {
        "Dbp": stack_of(pixel["Mp1"], design["vbp_ratio"], bp, "vbp diode, series units of Mp1"),
        "Dbsf": stack_of(pixel["Msb"], sf_series, unit, "vbsf diode, series units of Msb"),
        "Pbn": stack_of(pixel["Msb"], sf_series, unit, "vbn feed, series units of Msb on vbsf"),
        "Dbn": stack_of(pixel["Mn3"], n3_series, unit, "vbn diode, series units of Mn3"),
        "Dcp": {"device": "sg13_lv_pmos", "w_um": 0.15, "l_um": 20.0, "fingers": 1, "series": 1,
                "id_ua": design["i_cp_ua"], "role": "vcp diode, narrow and long for Mp1's room"},
        "Dbfb": {"device": mr["device"], "w_um": mr["w_um"], "l_um": mr["l_um"], "fingers": FEEDBACK_UNITS, "series": 1,
                 "id_ua": round(fb_current, 4), "role": "vbfb diode, units of Mr"},
        "Pls": stack_of(pixel["Msb"], sf_series, unit, "vbls feed, series units of Msb on vbsf"),
        "Dls": {"device": pixel["Msk"]["device"], "w_um": pixel["Msk"]["w_um"], "l_um": pixel["Msk"]["l_um"],
                "fingers": 1, "series": 1, "id_ua": design["i_ls_ua"], "role": "vbls diode, a copy of Msk"},
        "Cbp": {"device": "sg13_lv_pmos", "w_um": 10.0, "l_um": 10.0, "fingers": 1, "series": 1, "id_ua": 0.0,
                "role": "vbp decoupling to vdd, a PMOS gate"},
        "Kbp": cascode("vbp", bp),
        "Kbsf": cascode("vbsf", unit),
        "Kbfb": cascode("vbfb", fb_current),
    }
    return devices


def foot_devices(design=DESIGN):
    """The foot part: thick-oxide mirrors of ibias and ifb on the foot's rails, sinking each line's current, and
    the start-up path of ifb."""
    unit = design["foot_unit_ua"]

    def foot(current_ua, role):
        return dict(FOOT_UNIT, fingers=units(current_ua, unit, role), series=1, id_ua=round(current_ua, 4), role=role)

    # The periphery feeds ifb at the vbfb line's own current, into a diode of as many units as the sink
    fb_na = design["iref_na"] * FEEDBACK_UNITS
    if abs(fb_na - design["ifb_na"]) > 1e-9:
        raise SizingError(f"the vbfb line carries {fb_na:g} nA, but the foot is fed {design['ifb_na']:g} nA")
    fingers = design["foot_feedback_fingers"]
    devices = {
        "Nr": foot(design["i_ref_ua"], "ibias diode"),
        "Nbp": foot(design["i_p1_ua"] / design["vbp_ratio"], "sink of the vbp line"),
        "Ncp": foot(design["i_cp_ua"], "sink of the vcp line"),
        "Nbsf": foot(unit, "sink of the vbsf line"),
        "Nfr": dict(FOOT_FEEDBACK, fingers=fingers, series=1, id_ua=round(design["ifb_na"] / 1000, 4), role="ifb diode"),
        "Nfb": dict(FOOT_FEEDBACK, fingers=fingers, series=1, id_ua=round(fb_na / 1000, 4), role="sink of the vbfb line"),
    }
    for name, choice in STARTUP.items():
        devices[name] = {**{k: v for k, v in choice.items() if k != "role"}, "series": 1, "id_ua": 0.0,
                         "role": choice["role"]}
    return devices


def foot_capacitors(design=DESIGN):
    """The start-up path's hold of ks to vdd, a square cap_cmim."""
    side = mim_side_um(STARTUP_CAP_FF)
    return {"Cs": {"w_um": side, "l_um": side, "units": 1, "c_ff": round(mim_ff(side, side), 2),
                   "role": "holds ks up with vdd at power-up"}}


def line_capacitance(path=None, layer=LINE_LAYER):
    """(area aF/um2, perimeter aF/um) of a layer to the substrate, the greatest over the variants of the kit's
    Magic extraction rules."""
    if path is None:
        path = Path(tech.kit_root()).joinpath(*EXTRACT_RULES)
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no extraction rules at {path}")
    found = {"defaultareacap": [], "defaultperimeter": []}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in found and words[2] == layer:
            if len(words) != 4 or not re.fullmatch(r"\d+(\.\d+)?", words[3]):
                raise SizingError(f"{path}: unreadable rule {line.strip()!r}")
            found[words[0]].append(float(words[3]))
    for rule, values in found.items():
        if not values:
            raise SizingError(f"{path}: no {rule} of {layer}")
    return max(found["defaultareacap"]), max(found["defaultperimeter"])


def wire_af_per_um(width_um, path=None, layer=LINE_LAYER):
    """Capacitance in aF per um of a wire of width_um to the substrate: area times width and both edges."""
    if not math.isfinite(width_um) or width_um <= 0:
        raise SizingError(f"a wire of {width_um} um")
    area, perimeter = line_capacitance(path, layer)
    return area * width_um + 2 * perimeter


def capacitors(design=DESIGN):
    """The pixel's MIMs and the group's line decoupling, each a square cap_cmim."""
    def square(c_ff, role):
        side = mim_side_um(c_ff)
        return {"w_um": side, "l_um": side, "units": 1, "c_ff": round(mim_ff(side, side), 2), "role": role}

    pixel = {
        "Cf": square(design["cf_ff"], "feedback, top plate on in"),
        "Cc": square(design["cc_ff"], "core node to vss"),
        "Cfm": square(design["replica_decoupling_ff"], "replica drain fmid to vss"),
        "Cvf": square(design["replica_decoupling_ff"], "feedback gate vfb to vss"),
    }
    group = {name: square(c_ff, f"decoupling of {line} to {rail}") for name, line, rail, c_ff in GROUP_LINES}
    return pixel, group


# Group lines decoupled by MIM: name, line, rail and capacitance in fF
GROUP_LINES = (
    ("Cvcp", "vcp", "vss", 600.0),
    ("Cvbp", "vbp", "vdd", 216.0),
    ("Cvbn", "vbn", "vss", 216.0),
    ("Cvbls", "vbls", "vss", 96.0),
)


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


def column(design, group, group_caps, idd_ua, af_per_um):
    """The group's share per pixel, the pixels per column within the regulator's current, and the drop along a group.

    A column's foot holds one pair of reference diodes and one set of line sinks for each group, so the diodes'
    current counts once per column and the sinks' current is the group's own. The group draws from its vdd what
    its PMOS devices carry; its NMOS diodes carry the same current on to vss.
    """
    pixels = design["group_pixels"]
    group_ua = sum(d["id_ua"] for d in group.values() if d["device"].endswith("pmos"))
    mim_um2 = sum(c["w_um"] * c["l_um"] * c["units"] for c in group_caps.values())
    per_pixel_ua = group_ua / pixels
    per_pixel_mim = mim_um2 / pixels
    if per_pixel_ua > design["group_ua_per_pixel"]:
        raise SizingError(f"the group part draws {per_pixel_ua:.3f} uA per pixel, over {design['group_ua_per_pixel']}")
    if per_pixel_mim > design["group_mim_um2_per_pixel"]:
        raise SizingError(f"the group part holds {per_pixel_mim:.1f} um2 of MIM per pixel, over {design['group_mim_um2_per_pixel']}")

    # Pixels per column, and the drop across one group next to the foot, where the rails carry the most
    foot_ua = design["i_ref_ua"] + design["ifb_na"] / 1000
    per_column = int((design["column_ma"] * 1000 - foot_ua) // (idd_ua + per_pixel_ua))

    # Each rail drops rail_drop_mv under a load spread along the column, twice that per pixel at the foot's end.
    # The group part sits in the middle of its pixels, so its farthest pixel is half a group away
    group_drop_mv = 2 * design["rail_drop_mv"] * (pixels / 2) / per_column
    if group_drop_mv > design["group_drop_mv"]:
        raise SizingError(f"the rails drop {group_drop_mv:.2f} mV from a group part to its farthest pixel, "
                          f"over {design['group_drop_mv']}")

    # Each line from the foot to the far group runs the column's length on its own wire; the near group's half a group
    column_um = per_column * design["pixel_height_um"]
    near_um = pixels / 2 * design["pixel_height_um"]
    return {"group_pixels": pixels, "group_ua": round(group_ua, 4), "group_ua_per_pixel": round(per_pixel_ua, 4),
            "group_mim_um2": round(mim_um2, 1), "group_mim_um2_per_pixel": round(per_pixel_mim, 1),
            "pixel_ua": round(idd_ua, 3), "pixels_per_column": per_column,
            "group_drop_mv": round(group_drop_mv, 2), "pixel_height_um": design["pixel_height_um"],
            "column_um": round(column_um, 1), "wire_af_per_um": round(af_per_um, 2),
            "wire_ff": round(column_um * af_per_um / 1000, 1), "near_wire_ff": round(near_um * af_per_um / 1000, 1)}


def sizing(table, design=DESIGN):
    pixel = size(table, design)
    design = dict(design, cc_ff=core_capacitance(table, pixel, design))
    caps, lines = capacitors(design)
    group = group_devices(pixel, design)
    idd = budgets(table, pixel, "tt", 1.2, 27, design)["supply_current"]
    af_per_um = wire_af_per_um(design["line_width_um"])
    return {
        "design": dict(design),
        "csa": {"devices": pixel, "capacitors": caps},
        "csa_bias": {"devices": foot_devices(design), "capacitors": foot_capacitors(design)},
        "csa_group": {"devices": group, "capacitors": lines},
        "column": column(design, group, lines, idd, af_per_um),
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
    if not isinstance(result, dict) or not {"csa", "csa_bias", "csa_group"} <= set(result):
        raise SizingError(f"{path}: no csa, csa_bias and csa_group sections")
    for cell in ("csa", "csa_bias", "csa_group"):
        if not isinstance(result[cell], dict):
            raise SizingError(f"{path}: the {cell} section is a {type(result[cell]).__name__}, not a table")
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
    header = f"{'corner':8} {'temp':>5} " + " ".join(f"{name[:14]:>14}" for name, _, _ in ROWS) + f" {'enc W/4':>8} {'core mV':>8} {'out mV':>7} {'Mfr mV':>7} {'Mr mV':>6}"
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
            room = reference_room(table, devices, process, vdd, temp, design)
            out(f"{name:8} {temp:>5} " + " ".join(cells) + f" {quarter['enc']:>8.1f} {b['core_headroom_mv']:>8.0f} "
                f"{b['out_headroom_mv']:>7.0f} {room['replica_vds_mv']:>7.0f} {room['mr_room_mv']:>6.0f}")
    worst = {row: worst_of(entries[row], sense) for row, _, sense in ROWS}
    out("worst: " + ", ".join(f"{row} {v:.2f} at {n} {t} C" for row, (v, n, t) in worst.items()))
    shares = budgets(table, devices, "tt", 1.2, 27, design)["enc_shares"]
    out("ENC shares at tt, 27 C: " + ", ".join(f"{k} {v:.0f} e" for k, v in shares.items()))
    if "column" in result:
        out("column: " + ", ".join(f"{k} {v}" for k, v in result["column"].items()))
        area, perimeter = line_capacitance()
        out(f"column lines: {design['line_width_um']} um of {LINE_LAYER}, {area} aF/um2 and {perimeter} aF/um per edge "
            f"to the substrate from the kit's Magic extraction rules (the greatest of their variants)")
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
