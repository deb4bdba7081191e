import math

import numpy as np
import pytest

from model import blocks

DECK = """title
.include fixture.inc
vdda_source vdda_pad 0 {vdd}
{extra}
.control
let high = 1
.endc
.end
"""


def write(tmp_path, extra=""):
    (tmp_path / "fixture.inc").write_text((blocks.DECKS / "fixture.inc").read_text())
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.replace("{extra}", extra))
    return blocks.expand(deck)


# draw order of the block decks

@pytest.mark.parametrize("name", blocks.BLOCK_RUNS)
def test_every_block_deck_instantiates_the_top_as_the_conversion_benches(name):
    lines = blocks.expand(blocks.DECKS / f"{name}.sp")
    blocks.check_draw_order(lines[1:], name)
    cards = blocks.instances(blocks.joined(lines[1:]))
    assert cards == blocks.instances(blocks.joined(blocks.FIXTURE.read_text().splitlines()))


def test_the_top_is_written_out_without_its_leaf_blocks(tmp_path):
    lines = write(tmp_path)
    assert any(line.lower().startswith(".subckt taper_slope") for line in lines)
    assert not any(line.lower().startswith(".include") for line in lines)


def test_bench_elements_on_the_pins_keep_the_order(tmp_path):
    blocks.check_draw_order(write(tmp_path, "bvin vin_pad 0 v = v(xdut.int)\nrload cmp 0 1meg\ncload cmp 0 5f")[1:], "deck")


@pytest.mark.parametrize("extra", [
    "xdiode nb 0 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2",
    "xcmp2 int vcm clk cmp2 nb 0 0 comparator",
    "rpoly a b sky130_fd_pr__res_generic_po w=1 l=10",
    "mbench a b 0 0 nmos",
])
def test_another_device_fails_the_draw_order(tmp_path, extra):
    with pytest.raises(blocks.BlockRunError):
        blocks.check_draw_order(write(tmp_path, extra)[1:], "deck")


def test_a_device_ahead_of_the_top_fails(tmp_path):
    (tmp_path / "fixture.inc").write_text((blocks.DECKS / "fixture.inc").read_text())
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxfirst a 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\n.include fixture.inc\n.end\n")
    with pytest.raises(blocks.BlockRunError):
        blocks.check_draw_order(blocks.expand(deck)[1:], "deck")


def test_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.inc\n.end\n")
    with pytest.raises(blocks.BlockRunError):
        blocks.expand(deck)


# op-amp swing from the two ramps

def ramps(saturation=0.7, gain=8000.0, offset=0.5e-3, reach=0.98):
    """A tanh output stage: INT - VCM = s tanh(A e / s), so the gain A (1 - ((INT - VCM) / s)^2) falls
    20 dB where |INT - VCM| = s sqrt(0.9)."""
    levels = np.linspace(0.0, reach * saturation, 400)
    middle = 0.9 + offset
    time = np.concatenate((np.linspace(0, 1e-4, 400), np.linspace(1.1e-4, 2e-4, 400)))
    vint = np.concatenate((middle - levels, middle + levels))
    error = saturation / gain * np.arctanh((vint - middle) / saturation) - offset
    vcm = np.full(time.size, 0.9)
    values = {"fall_start_s": 0.0, "fall_end_s": 1e-4, "rise_start_s": 1.1e-4, "rise_end_s": 2e-4,
              "opamp_offset_v": offset}
    return values, time, vint, vcm - error, vcm


def test_swing_where_the_gain_has_fallen_20_db():
    # the middle gain is the median within 0.2 V of the middle, A (1 - (0.1 / s)^2)
    values, *columns = ramps()
    swing = blocks.swing_from_ramps(values, *columns)
    middle = 1 - (0.1 / 0.7) ** 2
    edge = 0.7 * math.sqrt(1 - middle / 10)
    assert swing["mid_gain"] == pytest.approx(8000 * middle, rel=0.005)
    assert swing["swing_low_v"] == pytest.approx(0.9005 - edge, abs=3e-3)
    assert swing["swing_high_v"] == pytest.approx(0.9005 + edge, abs=3e-3)


def test_swing_that_the_ramp_never_reaches_fails():
    values, *columns = ramps(reach=0.9)
    with pytest.raises(blocks.BlockRunError, match="never saw the gain fall"):
        blocks.swing_from_ramps(values, *columns)


def test_swing_with_too_few_points_fails():
    values, time, vint, vsum, vcm = ramps()
    values["fall_end_s"] = 1e-6
    with pytest.raises(blocks.BlockRunError):
        blocks.swing_from_ramps(values, time, vint, vsum, vcm)


# comparator noise from each device's integrated noise

NOISE = """onoise_total = 1.0e-03
onoise_total.m.xdut.xcmp.xpre_in_p.msky130_fd_pr__nfet_01v8_lvt = 3.0e-04
onoise_total.m.xdut.xcmp.xpre_in_p.msky130_fd_pr__nfet_01v8_lvt.id = 2.9e-04
onoise_total.m.xdut.xcmp.xpre_in_p.msky130_fd_pr__nfet_01v8_lvt.1overf = 0.7e-04
onoise_total.m.xdut.xcmp.xpre_in_n.msky130_fd_pr__nfet_01v8_lvt = 4.0e-04
onoise_total.m.xdut.xcmp.xpre_in_n.msky130_fd_pr__nfet_01v8_lvt.id = 4.0e-04
onoise_total.m.xdut.xcore.xamp.xin_n1.msky130_fd_pr__nfet_01v8_lvt = 9.0e-04
onoise_total.m.xdut.xcore.xamp.xin_n1.msky130_fd_pr__nfet_01v8_lvt.id = 9.0e-04
inoise_total = 0.1
"""


def test_comparator_noise_sums_its_own_devices(tmp_path):
    path = tmp_path / "noise_totals.txt"
    path.write_text(NOISE)
    assert blocks.comparator_noise(path, 20.0) == pytest.approx(5.0e-4 / 20.0, rel=1e-12)


@pytest.mark.parametrize("text", ["", NOISE.replace("xcmp", "xother"), NOISE.replace("= 4.0e-04\n", "= 4.0e-0x4\n", 1)])
def test_comparator_noise_without_its_devices_fails(tmp_path, text):
    path = tmp_path / "noise_totals.txt"
    path.write_text(text)
    with pytest.raises(blocks.BlockRunError):
        blocks.comparator_noise(path, 20.0)


def test_comparator_noise_without_a_file_fails(tmp_path):
    with pytest.raises(blocks.BlockRunError):
        blocks.comparator_noise(tmp_path / "noise_totals.txt", 20.0)
