"""The bs10 cell template and its bounds from the rule table."""

import math
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, read_toml

TEMPLATE = ROOT / "template" / "bs10.toml"

FIELDS = {
    "site.name": str, "site.width": float, "site.height": float,
    "metal1.pitch": float, "metal1.offset": float,
    "metal1.first_track": int, "metal1.last_track": int,
    "metal2.pitch": float, "metal2.offset": float,
    "rail.layer": str, "rail.width": float, "pin.layer": str,
    "nmos.bottom": float, "nmos.top": float,
    "pmos.bottom": float, "pmos.top": float,
    "gate.contact_track": int,
    "nwell.bottom": float, "nwell.top": float,
    "psd.bottom": float, "psd.top": float,
    "ntap.bottom": float, "ntap.top": float,
    "ptap.bottom": float, "ptap.top": float,
    "slice.bit_pitch_sites": int, "slice.tap_every_bits": int, "slice.max_row_sites": int,
}


class TemplateError(Exception):
    pass


class Template:
    def __init__(self, values, path=TEMPLATE):
        self.values = dict(values)
        self.path = Path(path)

    def __getitem__(self, field):
        return self.values[field]

    def replaced(self, field, value):
        values = dict(self.values)
        values[field] = value
        return Template(values, self.path)

    @property
    def height(self):
        return self["site.height"]

    @property
    def site_width(self):
        return self["site.width"]

    def track_y(self, track):
        first, last = self["metal1.first_track"], self["metal1.last_track"]
        if not first <= track <= last:
            raise TemplateError(f"Metal1 track {track} is not a signal track ({first} to {last})")
        return round(self["metal1.offset"] + track * self["metal1.pitch"], 6)

    def metal2_x(self, track):
        return round(self["metal2.offset"] + track * self["metal2.pitch"], 6)

    def metal2_tracks(self, width):
        """Metal2 track indices whose centre lies inside a cell of this width."""
        count = math.floor((width - self["metal2.offset"]) / self["metal2.pitch"] + 1e-9) + 1
        return [k for k in range(max(count, 0)) if self.metal2_x(k) < width - 1e-9]

    @property
    def bit_pitch(self):
        return round(self["slice.bit_pitch_sites"] * self.site_width, 6)


def load(path=TEMPLATE):
    path = Path(path)
    data = read_toml(path, TemplateError, "template")

    # unknown groups and fields
    groups = {field.split(".")[0] for field in FIELDS}
    for group, entries in data.items():
        if group not in groups or not isinstance(entries, dict):
            raise TemplateError(f"{path}: unknown entry {group}")
        for key in entries:
            if f"{group}.{key}" not in FIELDS:
                raise TemplateError(f"{path}: unknown field {group}.{key}")

    # every field, with its type
    values = {}
    for field, kind in FIELDS.items():
        group, key = field.split(".")
        try:
            value = data[group][key]
        except KeyError:
            raise TemplateError(f"{path}: {field} is missing") from None
        if kind is str and not isinstance(value, str):
            raise TemplateError(f"{path}: {field} must be a name")
        if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
            raise TemplateError(f"{path}: {field} must be a whole number")
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise TemplateError(f"{path}: {field} must be a number")
        values[field] = float(value) if kind is float else value
    return Template(values, path)


@dataclass(frozen=True)
class Bound:
    field: str
    sense: str      # "min" or "max"
    value: float
    rule: str
    about: str

    def holds(self, template):
        actual = template[self.field]
        if self.sense == "min":
            return actual >= self.value - 1e-9
        return actual <= self.value + 1e-9


def bounds(template, rules):
    """Every bound on a template number, each computed with the other numbers as they stand."""
    height = template["site.height"]
    contact_track = template["gate.contact_track"]
    signal = template["metal1.first_track"] <= contact_track <= template["metal1.last_track"]
    contact_y = template.track_y(contact_track) if signal else math.nan
    via_pad = rules["V1.a"] / 2 + rules["V1.c"]
    contact_pad = rules["Cnt.a"] / 2 + rules["Cnt.c"]
    first_y = template["metal1.offset"] + template["metal1.first_track"] * template["metal1.pitch"]
    last_y = template["metal1.offset"] + template["metal1.last_track"] * template["metal1.pitch"]

    def both(field, value, rule, about):
        return [Bound(field, "min", value, rule, about), Bound(field, "max", value, rule, about)]

    found = [
        # grid and tracks
        *both("site.width", template["metal2.pitch"], "Metal2 pitch", "a site is one Metal2 pitch wide"),
        *both("metal2.offset", template["metal2.pitch"] / 2, "Metal2 pitch",
              "Metal2 tracks run through site centres"),
        *both("site.height",
              template["metal1.offset"] + (template["metal1.last_track"] + 1) * template["metal1.pitch"],
              "Metal1 pitch", "the VDD rail lies on the track after the last signal track"),
        Bound("metal1.first_track", "min", 1, "Metal1 pitch", "track 0 is the VSS rail"),

        # rails and outer Via1 pads
        Bound("rail.width", "max", 2 * (first_y - via_pad - rules["M1.b"]), "M1.b",
              "VSS rail to a Via1 pad on the first track"),
        Bound("rail.width", "max", 2 * (height - last_y - via_pad - rules["M1.b"]), "M1.b",
              "VDD rail to a Via1 pad on the last track"),
        Bound("rail.width", "min", rules["Cnt.a"] + 2 * rules["M1.c1"], "M1.c1",
              "the rail covers the tie contacts with end caps"),

        # NMOS diffusion
        Bound("nmos.bottom", "min", template["ptap.top"] + rules["pSD.c1"] + rules["pSD.j"], "pSD.j",
              "ptap1 implant to the NFET gate"),
        Bound("nmos.bottom", "min", template["ptap.top"] + rules["Gat.d"] + rules["Gat.c"], "Gat.d",
              "NFET gate end cap to the ptap1 diffusion"),
        Bound("nmos.bottom", "min", rules["Gat.c"] + rules["Gat.b"] / 2, "Gat.b",
              "NFET end caps of rows that share VSS"),
        Bound("nmos.top", "max", template["nwell.bottom"] - rules["NW.d"], "NW.d", "NWell to N+Activ"),
        Bound("nmos.top", "max", template["psd.bottom"] - rules["pSD.j"], "pSD.j", "pSD to the NFET gate"),
        Bound("nmos.top", "max", contact_y - rules["Cnt.a"] / 2 - rules["Cnt.e"], "Cnt.e",
              "gate contact to NMOS diffusion"),
        Bound("nmos.top", "min", template["nmos.bottom"] + rules["Cnt.a"] + 2 * rules["Cnt.c"], "Cnt.c",
              "a contacted NMOS finger fits"),

        # PMOS diffusion
        Bound("pmos.bottom", "min", template["nwell.bottom"] + rules["NW.c"], "NW.c", "NWell enclosure of P+Activ"),
        Bound("pmos.bottom", "min", template["psd.bottom"] + rules["pSD.c"], "pSD.c", "pSD enclosure of P+Activ"),
        Bound("pmos.bottom", "min", template["psd.bottom"] + rules["pSD.i"], "pSD.i",
              "pSD enclosure of the PFET gate"),
        Bound("pmos.bottom", "min", contact_y + rules["Cnt.a"] / 2 + rules["Cnt.e"], "Cnt.e",
              "gate contact to PMOS diffusion"),
        Bound("pmos.top", "max", template["psd.top"] - rules["pSD.i"], "pSD.i", "pSD enclosure of the PFET gate"),
        Bound("pmos.top", "max", template["ntap.bottom"] - rules["Gat.d"] - rules["Gat.c"], "Gat.d",
              "PFET gate end cap to the ntap1 diffusion"),
        Bound("pmos.top", "max", height - rules["Gat.c"] - rules["Gat.b"] / 2, "Gat.b",
              "PFET end caps of rows that share VDD"),
        Bound("pmos.top", "min", template["pmos.bottom"] + rules["Cnt.a"] + 2 * rules["Cnt.c"], "Cnt.c",
              "a contacted PMOS finger fits"),

        # NWell edges
        Bound("nwell.bottom", "min", template["nmos.top"] + rules["NW.d"], "NW.d", "NWell to N+Activ"),
        Bound("nwell.bottom", "max", template["pmos.bottom"] - rules["NW.c"], "NW.c", "NWell enclosure of P+Activ"),
        Bound("nwell.bottom", "min", rules["NW.b"] / 2, "NW.b", "NWells of rows that share VSS"),
        Bound("nwell.top", "min", template["ntap.top"] + rules["NW.e"], "NW.e", "NWell enclosure of the ntap1"),
        Bound("nwell.top", "min", template["nwell.bottom"] + rules["NW.a"], "NW.a", "NWell width"),

        # pSD edges
        Bound("psd.bottom", "min", template["nmos.top"] + rules["pSD.j"], "pSD.j", "pSD to the NFET gate"),
        Bound("psd.bottom", "max", template["pmos.bottom"] - rules["pSD.c"], "pSD.c", "pSD enclosure of P+Activ"),
        Bound("psd.bottom", "max", template["pmos.bottom"] - rules["pSD.i"], "pSD.i",
              "pSD enclosure of the PFET gate"),
        Bound("psd.bottom", "min", template["ptap.top"] + rules["pSD.c1"] + rules["pSD.b"], "pSD.b",
              "row pSD to the ptap1 implant"),
        Bound("psd.top", "min", template["pmos.top"] + rules["pSD.i"], "pSD.i", "pSD enclosure of the PFET gate"),
        Bound("psd.top", "max", template["ntap.bottom"] - rules["pSD.d1"], "pSD.d1", "pSD to the ntap1"),
        Bound("psd.top", "max", 2 * height - template["ntap.top"] - rules["pSD.d1"], "pSD.d1",
              "pSD of the row that shares VDD to the ntap1"),
        Bound("psd.top", "min", template["psd.bottom"] + rules["pSD.a"], "pSD.a", "pSD width"),

        # tie diffusions
        Bound("ntap.bottom", "max", height - contact_pad, "Cnt.c", "ntap1 encloses its contact under VDD"),
        Bound("ntap.top", "min", height + contact_pad, "Cnt.c", "ntap1 encloses its contact under VDD"),
        Bound("ntap.bottom", "min", template["psd.top"] + rules["pSD.d1"], "pSD.d1", "pSD to the ntap1"),
        Bound("ntap.bottom", "min", template["pmos.top"] + rules["Gat.c"] + rules["Gat.d"], "Gat.d",
              "PFET gate end cap to the ntap1 diffusion"),
        Bound("ntap.top", "max", 2 * height - template["psd.top"] - rules["pSD.d1"], "pSD.d1",
              "pSD of the row that shares VDD to the ntap1"),
        Bound("ntap.top", "max", template["nwell.top"] - rules["NW.e"], "NW.e", "NWell enclosure of the ntap1"),
        Bound("ptap.bottom", "max", -contact_pad, "Cnt.c", "ptap1 encloses its contact under VSS"),
        Bound("ptap.top", "min", contact_pad, "Cnt.c", "ptap1 encloses its contact under VSS"),
        Bound("ptap.top", "max", template["nmos.bottom"] - rules["pSD.j"] - rules["pSD.c1"], "pSD.j",
              "ptap1 implant to the NFET gate"),
        Bound("ptap.top", "max", template["nmos.bottom"] - rules["Gat.c"] - rules["Gat.d"], "Gat.d",
              "NFET gate end cap to the ptap1 diffusion"),

        # gate contact track
        Bound("gate.contact_track", "min", template["metal1.first_track"], "Metal1 pitch", "a signal track"),
        Bound("gate.contact_track", "max", template["metal1.last_track"], "Metal1 pitch", "a signal track"),

        # tap policy
        Bound("slice.tap_every_bits", "max",
              math.floor(min(rules["LU.a"], rules["LU.b"]) * 2
                         / (template["slice.bit_pitch_sites"] * template["site.width"])),
              "LU.a", "diffusion to the nearest tie"),
        Bound("slice.bit_pitch_sites", "max",
              math.floor(min(rules["LU.a"], rules["LU.b"]) * 2
                         / (template["slice.tap_every_bits"] * template["site.width"])),
              "LU.b", "diffusion to the nearest tie"),
    ]
    return [bound for bound in found if not (isinstance(bound.value, float) and math.isnan(bound.value))]


def violations(template, rules):
    messages = []
    first, last = template["metal1.first_track"], template["metal1.last_track"]
    if not first <= template["gate.contact_track"] <= last:
        messages.append(f"gate.contact_track = {template['gate.contact_track']} is not a signal track")
    for bound in bounds(template, rules):
        if not bound.holds(template):
            relation = ">=" if bound.sense == "min" else "<="
            messages.append(f"{bound.field} = {template[bound.field]:g} breaks {bound.rule} "
                            f"({bound.about}): needs {relation} {bound.value:.4g}")
    return messages


def check(template, rules):
    messages = violations(template, rules)
    if messages:
        raise TemplateError(f"{template.path}: template breaks the rule table:\n  " + "\n  ".join(messages))
    return template
