"""Corrected res_xhigh_po over temperature"""

import pytest

from veralo import restc, spice

WIDTH = 0.69
LENGTH = 20.0
DRIVE = 0.01

# reshead card of the kit device
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5

# sheet resistance and head factor of each res corner, from the kit's res parameter files
RES_CORNERS = {"nom": (2000.0, 1.0), "high": (2300.0, 1.125)}


def hand_ohm(corner):
    """Two heads and the body from the card, each with its own tc about the card's 25 C."""
    sheet, head_factor = RES_CORNERS[corner.res]
    weff = WIDTH - 0.056
    delta = corner.temp - 25.0
    head = 188.2 / (weff + 1.41) * head_factor * (1 + HEAD_TC1 * delta + HEAD_TC2 * delta ** 2)
    body = sheet * (LENGTH - 0.0592) / weff * restc.body_factor(corner.temp, sheet)
    return 2 * head + body


def simulate(device, corner, models=None):
    lines = [f"{device} l={LENGTH:g} at {corner.name}"] + spice.header(corner)
    if models:
        lines.append(f".include {models}")
    lines += [f"Vdrive top 0 {DRIVE}", f"Xres top end 0 {device} l={LENGTH:g}", "Vsense end 0 0",
              ".control", "set num_threads=1", "op", f"let ohm = {DRIVE} / i(Vsense)", "print ohm",
              ".endc", ".end", ""]
    return spice.need(spice.run("\n".join(lines)), ("ohm",), f"{device} at {corner.name}")[0]


def corners(process):
    res = spice.PROCESSES[process][0]
    return [spice.Corner(process, res, res, temp) for temp in spice.TEMPERATURES]


def test_card_parse():
    card = restc.read_card()
    print(f"body card: tc1 = {card.offset:g} {card.slope:+g}*sheet, tc2 = {card.tc2:g}, tnom = {card.tnom:g}")
    assert (card.offset, card.slope, card.tc2, card.tnom) == (-1.47e-3, -5e-7, 2.7e-6, 25.0)
    assert restc.body_factor(25.0, 2000.0) == 1.0


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_corrected_against_hand(tmp_path, process):
    models = restc.write(tmp_path)
    device = "veralo_res_xhigh_po_0p69_tc"
    for corner in corners(process):
        simulated = simulate(device, corner, models)
        hand = hand_ohm(corner)
        print(f"{device} {corner.name} res {corner.res}: ngspice {simulated:.1f} ohm, "
              f"hand {hand:.1f} ohm ({100 * (simulated / hand - 1):+.3f} %)")
        assert simulated == pytest.approx(hand, rel=0.005)


def test_kit_device_is_flat():
    device = "sky130_fd_pr__res_xhigh_po_0p69"
    figures = {corner.temp: simulate(device, corner) for corner in corners("tt")}
    for temp, ohm in figures.items():
        print(f"{device} tt {temp:g} C: ngspice {ohm:.1f} ohm")
    for temp in (-40.0, 125.0):
        assert figures[temp] == pytest.approx(figures[27.0], rel=0.001)


def test_kit_body_is_noiseless():
    """ngspice 45 gives the voltage-dependent body no thermal noise; this keeps the fault in view."""
    corner = spice.Corner("tt", "nom", "nom", 27.0)
    lines = ["two kit segments as a divider"] + spice.header(corner) + [
        "Vin top 0 dc 0 ac 1", f"Xupper top mid 0 sky130_fd_pr__res_xhigh_po_0p69 l={LENGTH:g}",
        f"Xlower mid 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={LENGTH:g}",
        ".control", "set num_threads=1", "noise v(mid) Vin lin 1 100k 100k", "let density = onoise_spectrum",
        "print density", ".endc", ".end", ""]
    density = spice.need(spice.run("\n".join(lines)), ("density",), "divider noise")[0]
    each = simulate("sky130_fd_pr__res_xhigh_po_0p69", corner)
    thermal = (4 * 1.380649e-23 * (27 + 273.15) * each / 2) ** 0.5
    print(f"divider of two {each / 1e3:.1f} kohm segments: {density * 1e9:.2f} nV/rtHz in ngspice, "
          f"{thermal * 1e9:.2f} nV/rtHz by hand")
    assert density < 0.1 * thermal, "the kit body now makes noise; drop veralo:review:res_noise"


# kit file faults

@pytest.fixture
def kit_copy(tmp_path):
    """A combined folder holding a copy of the kit's resistor models and a link to its wrappers."""
    source = restc.kit_file(restc.MODELS)
    (tmp_path / "continuous").mkdir()
    (tmp_path / "rescap").mkdir()
    (tmp_path / restc.WRAPPERS).symlink_to(restc.kit_file(restc.WRAPPERS))
    return tmp_path, source.read_text()


def refuses(combined, match):
    with pytest.raises(restc.ResistorModelError, match=match) as error:
        restc.generate(combined=combined)
    print(f"  refused: {error.value}")


def test_missing_kit_file(tmp_path):
    print("no models_resistors.spice")
    refuses(tmp_path, r"models_resistors\.spice is missing")


def test_missing_rbody(kit_copy):
    combined, text = kit_copy
    start = text.index("rbody t1 t2 resbody")
    end = text.index("\n\n", start)
    (combined / restc.MODELS).write_text(text[:start] + text[end:])
    print("rbody line removed")
    refuses(combined, r"holds 0 rbody instance lines")


def test_garbled_tc1(kit_copy):
    combined, text = kit_copy
    card = "tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}"
    assert text.count(card) == 1, "the kit's body card is not in the form this test edits"
    (combined / restc.MODELS).write_text(text.replace(card, "tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs**2}"))
    print("body tc1 squared")
    refuses(combined, r"body tc1 .* is not 'number \+/- number\*sw_sky130_fd_pr__res_xhigh_po_rs'")
    with pytest.raises(restc.ResistorModelError, match="body tc1"):
        restc.body_factor(-40.0, 2000.0, combined=combined)
