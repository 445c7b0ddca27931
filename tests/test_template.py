"""Row template against the kit's rules."""

import math
import os
import pathlib
import re

import pytest

from scant import template as t
from scant.layout import geometry

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
DECK = KIT / "libs.tech/klayout/drc/sky130A.lydrc"
MAGIC = KIT / "libs.tech/magic/sky130A.tech"
TLEF = KIT / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
MODELS = KIT / "libs.tech/combined/continuous/models_fet.spice"

# rules that the KLayout deck does not code, taken from Magic's deck
MAGIC_ONLY = {"licon.5c": r"\(licon\.5c\)", "licon.9": r"\(licon\.9 \+ psdm\.5a\)"}
# the KLayout deck gives two figures for difftap.2; the template uses the one inside areaid.sc
CHOICE = {"difftap.2": "inside areaid.sc"}


def read(path):
    if not path.is_file():
        pytest.fail(f"the kit file {path} is missing")
    return path.read_text(errors="replace")


def deck_value(name, text):
    """A rule's figure in nm from the KLayout deck's output message."""
    found = [float(value) for message, value in re.findall(rf'output\("{re.escape(name)}", "([^"]*?): ?([0-9.]+)um"\)', text)
             if CHOICE.get(name, "") in message]
    if len(found) != 1:
        raise ValueError(f"the deck states {name} {len(found)} times: {found}")
    return round(found[0] * 1000)


def magic_value(pattern, text):
    """The figure of the first Magic rule whose message matches."""
    statement = re.search(rf"\n([^\n\"]*?)(?:\\\n[^\n\"]*?)?\n?\s*\"[^\"]*{pattern}[^\"]*\"", text)
    if not statement:
        raise ValueError(f"Magic's deck has no rule {pattern}")
    return int(re.findall(r"\b(\d+)\b", statement[0].split('"')[0])[-1])


@pytest.fixture(scope="module")
def deck():
    return read(DECK)


@pytest.fixture(scope="module")
def magic():
    return read(MAGIC)


def test_each_rule_is_the_kits(deck, magic):
    for name, value in t.RULE.items():
        if name == "licon.9":
            # Magic states licon.9 only summed with the implant enclosure
            kit = magic_value(MAGIC_ONLY[name], magic) - deck_value("n/psdm.5a", deck)
        elif name in MAGIC_ONLY:
            kit = magic_value(MAGIC_ONLY[name], magic)
        else:
            kit = deck_value(name, deck)
        print(f"{name}: template {value} nm, kit {kit} nm")
        assert value == kit, name


def test_deck_reader_refuses_a_missing_or_doubled_rule():
    with pytest.raises(ValueError):
        deck_value("poly.2", 'output("poly.1a", "poly.1a : min. poly width : 0.15um")')
    with pytest.raises(ValueError):
        deck_value("poly.2", 'output("poly.2", "poly.2 : a : 0.21um") output("poly.2", "poly.2 : b : 0.3um")')
    with pytest.raises(ValueError):
        magic_value(r"\(nokit\.1\)", 'width poly 150 \\\n\t"poly width < %d (poly.1a)"')


def test_row_is_seven_met1_pitches():
    text = read(TLEF)
    met1 = re.search(r"LAYER met1\b(.*?)END met1", text, re.S)[1]
    pitch, offset = (round(float(re.search(rf"{key}\s+([0-9.]+)", met1)[1]) * 1000) for key in ("PITCH", "OFFSET"))
    assert (pitch, offset) == (t.PITCH, t.PITCH // 2)
    assert t.ROW == 7 * pitch == 2380


def test_site_matches_the_kits_li1_and_site_pitch():
    text = read(TLEF)
    li1 = re.search(r"LAYER li1\b(.*?)END li1", text, re.S)[1]
    x_pitch = round(float(re.search(r"PITCH\s+([0-9.]+)", li1)[1]) * 1000)
    site = round(float(re.search(r"SITE unithd\b.*?SIZE\s+([0-9.]+)", text, re.S)[1]) * 1000)
    assert t.SITE_WIDTH == x_pitch == site == 460
    assert t.COLUMN * 2 == t.SITE_WIDTH


def test_five_free_met1_tracks():
    # a track is free where a least-width wire keeps m1.2 from both rails
    free = []
    for j in range(t.TRACKS + 1):
        y = t.PITCH // 2 + t.PITCH * j
        low, high = y - t.RULE["m1.1"] // 2, y + t.RULE["m1.1"] // 2
        if low - t.RAIL // 2 >= t.RULE["m1.2"] and t.ROW - t.RAIL // 2 - high >= t.RULE["m1.2"]:
            free.append(y)
    assert free == t.FREE_TRACKS == [510, 850, 1190, 1530, 1870]


def test_pin_points_are_site_centres_on_free_tracks():
    points = t.pin_points(3)
    assert len(points) == 15
    assert {x for x, _ in points} == {230, 690, 1150}
    assert all(y in t.FREE_TRACKS for _, y in points)


def test_rail_mcon_keeps_m1_5():
    assert (t.RAIL - t.MCON) // 2 >= t.RULE["m1.5"]
    assert t.SITE_WIDTH - t.MCON >= t.RULE["li.3"]


def test_diffusion_edge_keeps_poly_2_to_the_mirrored_row():
    assert t.EDGE == 235
    assert 2 * (t.EDGE - t.RULE["poly.8"]) >= t.RULE["poly.2"]


def test_diffusion_side_keeps_difftap_3_to_any_neighbour():
    assert t.SIDE == 135
    assert 2 * t.SIDE >= t.RULE["difftap.3"]


def test_end_diffusion_holds_its_contact_and_poly_7():
    assert t.END == t.RULE["licon.1"] // 2 + t.RULE["licon.5"] == 125
    gate_edge_to_end = t.CONTACT_TO_GATE - t.GATE_LENGTH // 2 + t.END
    assert gate_edge_to_end >= t.RULE["poly.7"]


# least pitches of the columns

def test_contacted_pitch_from_licon_11a():
    # licon 0.17 + 2 x licon.11a 0.05 + gate 0.15
    assert t.CONTACT_TO_GATE - t.RULE["licon.1"] // 2 - t.GATE_LENGTH // 2 == t.RULE["licon.11a"]
    assert t.CONTACTED_PITCH == t.RULE["licon.1"] + 2 * t.RULE["licon.11a"] + t.RULE["poly.1a"] == 420


def test_uncontacted_pitch_from_poly_2():
    assert t.GATE_PITCH == t.RULE["poly.2"] + t.RULE["poly.1a"] == 360
    # the node between the gates is as wide as poly.2
    assert t.GATE_PITCH - t.GATE_LENGTH == t.RULE["poly.2"]


def test_island_pitch_from_difftap_3():
    assert t.ISLAND_PITCH == 2 * (t.RULE["licon.1"] // 2 + t.RULE["licon.5"]) + t.RULE["difftap.3"] == 520


def test_first_contact_from_the_side():
    assert t.FIRST_CONTACT == t.RULE["difftap.3"] // 2 + t.RULE["licon.1"] // 2 + t.RULE["licon.5"] == 260


def test_edge_crossing_moves_the_first_contact_to_300():
    # a li1 crossing at the side keeps half of li.3 to it and all of li.3 to the pad on the first gate
    first = t.EDGE_CROSSING_CONTACT
    crossing_right = t.LI_SIDE + t.RULE["li.1"]
    pad_left = first + t.CONTACT_TO_GATE - t.RULE["li.1"] // 2
    assert pad_left - crossing_right == t.RULE["li.3"]
    assert first == 300
    # at the plain first contact a crossing on the contact column comes 0.04 um from the pad, and one
    # moved clear of the pad comes 0.09 um from a mirrored neighbour's
    pad_left = t.FIRST_CONTACT + t.CONTACT_TO_GATE - t.RULE["li.1"] // 2
    assert pad_left - (t.FIRST_CONTACT + t.RULE["li.1"] // 2) == 40
    assert 2 * (pad_left - t.RULE["li.3"] - t.RULE["li.1"]) == 90


def test_pad_pitches_across_both_rows_from_poly_2():
    assert t.PAD_PITCH == 2 * t.BAND_PAD_HALF + t.RULE["poly.2"] == 480
    assert t.PAD_TO_GATE == t.BAND_PAD_HALF + t.RULE["poly.2"] + t.RULE["poly.1a"] // 2 == 420
    assert t.BAND_GATE_PITCH == t.RULE["poly.1a"] + t.RULE["poly.2"] == 360


def test_pad_keeps_npc_2_and_poly_2_to_the_side():
    # Magic's npc grows the poly licon by licon.15 and merges it only inside a cell
    assert t.PAD_SIDE == t.RULE["licon.1"] // 2 + t.RULE["licon.15"] + t.RULE["npc.2"] // 2 == 320
    assert 2 * (t.PAD_SIDE - t.BAND_PAD_HALF) >= t.RULE["poly.2"]


def test_old_site_grid_positions_stay_legal():
    # gates on site centres, contacts on site edges, a break of two sites
    assert t.COLUMN >= t.CONTACT_TO_GATE
    assert t.SITE_WIDTH >= t.GATE_PITCH
    assert t.SITE_WIDTH >= t.FIRST_CONTACT
    assert 2 * t.SITE_WIDTH >= t.ISLAND_PITCH
    # a run of pads on neighbouring gates, each moved 0.01 um away from the next
    assert t.SITE_WIDTH + 2 * 10 >= t.PAD_PITCH
    assert t.SITE_WIDTH - 10 >= t.PAD_TO_GATE


def test_band_is_595():
    height = t.RULE["licon.14"] + t.RULE["licon.1"] + t.RULE["licon.9"] + t.RULE["n/psdm.5a"]
    assert height == 595
    assert (t.N_BOTTOM + t.N_MAX) + height == t.P_TOP - t.P_MAX


def test_widest_n_finger_from_licon_14():
    assert t.BAND_LICON[0] - (t.N_BOTTOM + t.N_MAX) == t.RULE["licon.14"]
    assert t.N_MAX == 450


def test_widest_p_finger_from_well_and_psdm():
    bottom = t.P_TOP - t.P_MAX
    assert bottom - t.NWELL_BOTTOM >= t.RULE["difftap.8"]
    assert bottom - t.IMPLANT >= t.RULE["n/psdm.5a"]
    assert t.P_MAX == 865
    # design review R1: N + P in a contacted column
    assert t.N_MAX + t.P_MAX == t.ROW - 2 * t.EDGE - 595 == 1315


def test_narrowest_fingers_from_the_kits_model_bins():
    text = read(MODELS)
    for device, least in t.MODEL_MIN.items():
        body = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends", text, re.M | re.S)[0]
        base = re.search(rf"^M{device}\s+(?:\S+\s+){{4}}(\S+)", body, re.M)[1]
        widths = [float(value) for value in re.findall(rf"^\.model\s+{re.escape(base)}\.\d+\s.*?wmin\s*=\s*(\S+)", text, re.M | re.S)]
        print(f"{device}: {len(widths)} bins, narrowest {min(widths) * 1e6:g} um")
        assert widths and round(min(widths) * 1e9) == least
    assert t.N_MIN == max(t.RULE["difftap.2"], t.MODEL_MIN["sky130_fd_pr__nfet_01v8"]) == 420
    assert t.P_MIN == 420


def test_well_edge_keeps_difftap_9_from_the_widest_n():
    assert t.NWELL_BOTTOM - (t.N_BOTTOM + t.N_MAX) >= t.RULE["difftap.9"]
    assert t.ROW + t.NWELL_OVER - t.NWELL_BOTTOM >= t.RULE["nwell.1"]


def test_hvtp_holds_the_widest_p_gate():
    assert t.HVTP_BOTTOM == 1100
    assert (t.P_TOP - t.P_MAX) - t.HVTP_BOTTOM == t.RULE["hvtp.3"]


def test_implant_boundary_from_licon_9():
    assert t.IMPLANT == t.BAND_LICON[1] + t.RULE["licon.9"] == 1155
    assert t.IMPLANT - (t.N_BOTTOM + t.N_MAX) >= t.RULE["n/psdm.5a"]


def test_band_pad_keeps_poly_4_and_licon_8():
    assert t.BAND_POLY[0] - (t.N_BOTTOM + t.N_MAX) >= t.RULE["poly.4"]
    assert (t.P_TOP - t.P_MAX) - t.BAND_POLY[1] >= t.RULE["poly.4"]
    assert t.BAND_PAD_HALF - t.RULE["licon.1"] // 2 == t.RULE["licon.8"]
    assert t.BAND_LICON[0] - t.BAND_POLY[0] == t.RULE["licon.8a"]


def test_band_li_pad_holds_the_routers_mcon_and_keeps_li_3():
    track = t.FREE_TRACKS[1]
    assert t.BAND_LI[0] == track - t.RULE["ct.1"] // 2 == 765
    n_contact_li_top = geometry.contact_row("n", t.N_MAX)[1] + t.RULE["li.5"]
    assert t.BAND_LI[0] - n_contact_li_top >= t.RULE["li.3"]
    assert t.BAND_LICON[0] - t.BAND_LI[0] >= t.RULE["li.5"] and t.BAND_LI[1] - t.BAND_LICON[1] >= t.RULE["li.5"]


def test_first_n_contact_keeps_li_3_from_the_rail():
    assert t.N_CONTACT_START - t.RULE["li.5"] - t.LI_RAIL // 2 == t.RULE["li.3"]
    assert t.P_CONTACT_START == t.ROW - t.N_CONTACT_START


@pytest.mark.parametrize("kind, width", [("n", 420), ("n", 450), ("p", 420), ("p", 840), ("p", 865)])
def test_one_contact_a_finger(kind, width):
    bottom, top = geometry.contact_row(kind, width)
    low, high = (t.N_BOTTOM, t.N_BOTTOM + width) if kind == "n" else (t.P_TOP - width, t.P_TOP)
    assert top - bottom == t.RULE["licon.1"]
    assert bottom - low >= t.RULE["licon.5c"] and high - top >= t.RULE["licon.5c"]


def test_finger_too_narrow_for_its_contact_is_refused():
    with pytest.raises(ValueError, match="holds no contact"):
        geometry.contact_row("n", 210)


def test_li1_lane_between_the_band_and_the_p_contacts():
    # the lane holds one li1 wire with li.3 to the band pads and to the P contact li1
    p_contact_li = geometry.contact_row("p", t.P_MAX)[0] - t.RULE["li.5"]
    assert p_contact_li - t.BAND_LI[1] >= 2 * t.RULE["li.3"] + t.RULE["li.1"]


def test_site_lef():
    text = t.site_lef()
    assert text.startswith("# Generated by scant.template")
    assert "SITE unit7t" in text and "SIZE 0.460 BY 2.380 ;" in text and "SYMMETRY Y ;" in text
    assert math.isclose(t.ROW / t.SITE_WIDTH, 2380 / 460)
