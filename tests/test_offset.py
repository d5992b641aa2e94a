# ----------------------------------------------------------------------------
# test_offset.py    Known-offset source planted in a netlist copy
# ----------------------------------------------------------------------------

import math

import pytest

from curdrop import offset
from curdrop.ngspice import SimulationError

NETLIST = [
    ".subckt stage2 vdd vss pbias ncas pcas inp ref out2 fb2",
    "XMM a inn tail tail sg13_hv_pmos w=600u l=1u ng=6 m=1",
    ".ends stage2",
    ".subckt stage1 vdd vss nbias pbias inp ref out1 fb1 a b",
    "XMP b inp tail tail sg13_hv_pmos w=4000u l=1u ng=40 m=1",
    "XMM a inn tail tail sg13_hv_pmos w=4000u l=1u ng=40 m=1",
    "XRG inn ref vss rppd w=0.5u l=77u m=1 b=0",
    ".ends stage1",
]

# an extracted stage 1: renumbered, the pair in units
EXTRACTED = [
    ".subckt stage1 vdd vss nbias pbias inp ref out1 fb1 a b",
    "XM4 a inn tail tail sg13_hv_pmos w=2000u l=1u ng=20 m=1",
    "XM1 b inp tail tail sg13_hv_pmos w=2000u l=1u ng=20 m=1",
    "XM2 a inn tail tail sg13_hv_pmos w=2000u l=1u ng=20 m=1",
    "C5 inn vss 2f",
    ".ends",
]


def test_source_in_series_with_stage1_gate_only():
    planted = offset.plant_source(NETLIST)
    assert planted[1] == NETLIST[1]
    assert "XMM a inn_planted tail tail sg13_hv_pmos w=4000u l=1u ng=40 m=1" in planted
    assert "vplanted inn inn_planted dc 0" in planted
    assert "XRG inn ref vss rppd w=0.5u l=77u m=1 b=0" in planted
    assert len(planted) == len(NETLIST) + 1


def test_source_moves_every_pair_unit_on_inn():
    planted = offset.plant_source(EXTRACTED)
    assert [line.split()[2] for line in planted if line.startswith("XM")] == ["inn_planted", "inp", "inn_planted"]
    assert planted[-2:] == ["vplanted inn inn_planted dc 0", ".ends"]
    assert "C5 inn vss 2f" in planted


def test_no_gate_to_plant_fails():
    with pytest.raises(SimulationError, match="no stage-1 pair gate"):
        offset.plant_source(NETLIST[:3])


# ----------------------------------------------------------------------------
# Flat top cell
# ----------------------------------------------------------------------------

PORTS = "vdd vss inp ref out trim0 trim1 trim2 trim3 trim4 trim5 pd"

# a drawn channel extracted flat: inner nets carry their instance path
FLAT = [
    "* curdrop, extracted by Magic",
    f".subckt curdrop {PORTS}",
    "X0 xchannel_xstage1_tail xchannel_xstage1_inn xchannel_xstage1_a xchannel_xstage1_tail sg13_hv_pmos ad=4.75p w=25u l=1u pre_layout=0",
    "X1 xchannel_xstage1_b inp xchannel_xstage1_tail xchannel_xstage1_tail sg13_hv_pmos ad=4.75p w=25u l=1u pre_layout=0",
    "X2 xchannel_xstage1_a xchannel_xstage1_inn xchannel_xstage1_tail xchannel_xstage1_tail sg13_hv_pmos ad=4.75p w=25u l=1u pre_layout=0",
    "X3 xchannel_xstage1_inn xchannel_xstage1_x vdd vdd sg13_hv_pmos ad=4.75p w=2u l=1u pre_layout=0",
    "X4 xchannel_xstage2_a xchannel_xstage2_inn xchannel_xstage2_tail xchannel_xstage2_tail sg13_hv_pmos w=100u l=1u pre_layout=0",
    "X5 xchannel_xstage1_inn ref vss rppd l=77u w=0.5u",
    "X6 xchannel_xbias_rtop xchannel_xbias_rbot vss rppd l=40u w=1u",
    "C7 xchannel_xstage1_inn vss 2.1f",
    ".ends curdrop",
]


def test_flat_top_cell_is_recognised():
    assert offset.netlist_form(FLAT) is offset.FLAT
    assert offset.netlist_form(NETLIST) is offset.HIERARCHICAL
    assert offset.netlist_form([line.upper() if line.startswith(".") else line for line in FLAT]) is offset.FLAT


def test_flat_top_cell_with_other_ports_fails():
    garbled = [".subckt curdrop vdd vss inp out ref trim0 trim1 trim2 trim3 trim4 trim5 pd", *FLAT[2:]]
    with pytest.raises(SimulationError, match="ports"):
        offset.netlist_form(garbled)


def test_flat_source_moves_only_stage1_gates_on_inn():
    planted = offset.plant_source(FLAT, offset.FLAT)
    gates = {line.split()[0]: line.split()[2] for line in planted if line.startswith("X")}
    assert gates == {
        "X0": "xchannel_xstage1_inn_planted",
        "X1": "inp",
        "X2": "xchannel_xstage1_inn_planted",
        "X3": "xchannel_xstage1_x",
        "X4": "xchannel_xstage2_inn",
        "X5": "ref",
        "X6": "xchannel_xbias_rbot",
    }
    assert planted[3] == FLAT[3].replace(" xchannel_xstage1_inn ", " xchannel_xstage1_inn_planted ")
    assert FLAT[5] in planted and FLAT[6] in planted and FLAT[7] in planted and "C7 xchannel_xstage1_inn vss 2.1f" in planted
    assert planted[-2:] == ["vplanted xchannel_xstage1_inn xchannel_xstage1_inn_planted dc 0", ".ends curdrop"]
    assert len(planted) == len(FLAT) + 1


def test_flat_netlist_without_the_flattened_inn_fails():
    hierarchical_names = [line.replace("xchannel_xstage1_inn", "inn") for line in FLAT]
    with pytest.raises(SimulationError, match="xchannel_xstage1_inn in curdrop"):
        offset.plant_source(hierarchical_names, offset.FLAT)


def test_flat_deck_takes_neither_top_nor_leaves(tmp_path):
    (tmp_path / "stage1.spice").write_text("\n".join(NETLIST[3:]) + "\n")
    lines, form = offset.deck(["* header"], FLAT, 3.3, planted=True, leaves=str(tmp_path), top=str(tmp_path / "absent.spice"))
    assert form is offset.FLAT
    assert offset.subcircuits(lines) == {"curdrop"}
    assert "xdut  vdd 0 inp ref out trim0 trim1 trim2 trim3 trim4 trim5 0 curdrop" in lines
    assert lines[-1] == ".end"

    # the probe and the planted source name nets and devices of the flat cell
    assert form.rtop == "xdut." + FLAT[8].split()[1]
    body = lines[lines.index(FLAT[1]):lines.index(".ends curdrop")]
    assert form.planted == "v.xdut." + [line for line in body if line.startswith("vplanted")][0].split()[0]


def test_hierarchical_deck_takes_the_top_cell(tmp_path):
    top = tmp_path / "curdrop.spice"
    top.write_text(".subckt curdrop vdd vss inp ref out trim0 trim1 trim2 trim3 trim4 trim5 pd\n.ends curdrop\n")
    lines, form = offset.deck(["* header"], NETLIST, 3.0, planted=True, top=str(top))
    assert form is offset.HIERARCHICAL
    assert offset.subcircuits(lines) == {"stage1", "stage2", "curdrop"}
    assert "vplanted inn inn_planted dc 0" in lines
    assert "vdd   vdd 0 dc 3.0" in lines


# ----------------------------------------------------------------------------
# Leaves added from their schematic netlists
# ----------------------------------------------------------------------------

def test_leaves_add_only_the_missing_subcircuits(tmp_path):
    (tmp_path / "stage1.spice").write_text("\n".join(NETLIST[3:]) + "\n")
    (tmp_path / "trim_dac.spice").write_text(".subckt trim_dac vdd vss a b\nXMU0 bit0 pdac vdd vdd sg13_hv_pmos w=2u l=20u\n.ends\n")
    (tmp_path / "notes.txt").write_text(".subckt bias vdd vss\n.ends\n")
    extracted = ["* trim_dac, extracted by Magic", ".SUBCKT trim_dac vdd vss a b", "X0 vdd pdac bit0 vdd sg13_hv_pmos w=2u l=20u", ".ends"]
    lines = offset.add_leaves(extracted, str(tmp_path))
    assert lines[:4] == extracted
    assert lines[4:] == NETLIST[3:]
    assert offset.subcircuits(lines) == {"stage1", "trim_dac"}


def test_leaves_from_an_empty_folder_fail(tmp_path):
    with pytest.raises(SimulationError, match="no leaf netlists"):
        offset.add_leaves(NETLIST, str(tmp_path))



# ----------------------------------------------------------------------------
# Null by sweeps of the terminal source
# ----------------------------------------------------------------------------

def channel(offset_volts, gain=1040.0, rail=1.6, curvature=0.0):
    """Sweeps of out - ref of a channel with an input offset, clipped at its rails.

    curvature adds curvature * (source + offset)^2 at out.
    """
    sweeps = []

    def error_at(source):
        x = source + offset_volts
        return max(-rail, min(rail, gain * x + curvature * x * x))

    def sweep(start, stop, points):
        sources = [start + (stop - start) * k / (points - 1) for k in range(points)]
        sweeps.append((start, stop))
        return sources, [error_at(source) for source in sources]

    return sweep, sweeps


@pytest.mark.parametrize("offset_volts", [-4.2e-3, -137e-6, 0.0, 61e-6, 3.9e-3])
def test_null_finds_minus_the_offset(offset_volts):
    sweep, sweeps = channel(offset_volts)
    source, bound, slope = offset.sweep_null(sweep, 0.0)
    assert abs(source + offset_volts) < 0.01e-6
    assert bound <= offset.NULL_TOLERANCE
    assert abs(slope - 1040.0) < 1.0
    assert len(sweeps) <= 4


def test_null_inside_the_first_sweep_takes_one():
    sweep, sweeps = channel(-137e-6)
    offset.sweep_null(sweep, 100e-6)
    assert len(sweeps) == 1


def test_null_from_a_railed_guess_with_half_the_gain():
    sweep, _ = channel(250e-6, gain=520.0)
    source, _, slope = offset.sweep_null(sweep, 5e-3)
    assert abs(source + 250e-6) < 0.01e-6
    assert abs(slope - 520.0) < 1.0


def test_curved_transfer_narrows_the_sweep_until_its_bound_holds():
    # 6e5 V/V^2 bounds the reading between points 10 uV apart by 15 uV at
    # out, and keeps out - ref rising over the first sweep
    sweep, sweeps = channel(33e-6, curvature=6e5)
    source, bound, _ = offset.sweep_null(sweep, 0.0)
    assert len(sweeps) == 2
    assert sweeps[1][1] - sweeps[1][0] == pytest.approx(0.1e-3)
    assert bound <= offset.NULL_TOLERANCE
    assert abs(source + 33e-6) < 0.01e-6


def test_bound_is_the_curvature_over_the_step():
    xs = [0.0, 1e-5, 2e-5, 3e-5]
    errors = [-0.015, -0.005, 0.006, 0.018]
    x, bound, slope = offset.interpolate_null(xs, errors, 1)
    assert slope == pytest.approx(1100.0)
    assert x == pytest.approx(1e-5 + 0.005 / 1100.0)
    # second divided differences: 0.001 / (1e-5)^2 / 2 and 0.001 / (1e-5)^2 / 2, times 2
    assert bound == pytest.approx(2 * 0.001 / 2e-10 * 1e-10 / 8)


def test_bracket_without_neighbours_has_no_bound():
    _, bound, _ = offset.interpolate_null([0.0, 1e-5], [-0.005, 0.005], 0)
    assert bound == math.inf


def test_null_that_never_settles_fails_after_its_sweeps():
    sweeps = []

    def sweep(start, stop, points):
        sweeps.append(start)
        sources = [start + (stop - start) * k / (points - 1) for k in range(points)]
        return sources, [1.0 if len(sweeps) % 2 else -1.0] * points

    with pytest.raises(offset.trim.NullError, match="after 5 sweeps"):
        offset.sweep_null(sweep, 0.0, sweeps=5)
    assert len(sweeps) == 5


def test_null_with_a_falling_output_fails():
    # a channel wired the other way round crosses zero falling
    sweep, _ = channel(-1e-4, gain=-1040.0)
    with pytest.raises(offset.trim.NullError, match="falls"):
        offset.sweep_null(sweep, 0.0)


def test_sweep_that_returns_too_few_points_fails():
    with pytest.raises(offset.trim.NullError, match="a sweep gave"):
        offset.sweep_null(lambda start, stop, points: ([start], [0.1]), 0.0)


# ----------------------------------------------------------------------------
# Span bench on a model channel
# ----------------------------------------------------------------------------

class ModelChannel:
    """Channel with a binary trim DAC and a planted source, nulled exactly.

    out - ref = gain (source + offset), and the offset is the untrimmed one,
    plus the DAC, plus plant_sign times the planted source.
    """

    def __init__(self, units=(1, 2, 4, 8, 16, 32), lsb=140e-6, plant_sign=1, gain=1040.0):
        self.units, self.lsb, self.plant_sign, self.gain = units, lsb, plant_sign, gain
        self.planted = 0.0

    def offset(self, code):
        dac = sum(unit for bit, unit in enumerate(self.units) if code >> bit & 1)
        return 61e-6 + self.lsb * (dac - 31.5) + self.plant_sign * self.planted

    def plant(self, volts):
        self.planted = volts

    def held_error(self, code, source):
        return self.gain * (source + self.offset(code))


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def run_span(channel, capsys):
    assert offset.span(channel) == 0
    printed = capsys.readouterr()
    return figures(printed.out), printed.err


def test_span_of_a_correct_channel(capsys):
    channel = ModelChannel()
    printed, problems = run_span(channel, capsys)
    assert printed["planted_plus_read_uv"] == 1000.0
    assert printed["planted_minus_read_uv"] == -1000.0
    assert printed["planted_error_uv"] == 0.0
    assert printed["step_below_mv"] == pytest.approx(-145.6, abs=0.01)
    assert printed["step_above_mv"] == pytest.approx(145.6, abs=0.01)
    assert printed["weight_errors"] == 0 and problems == ""
    assert printed["lsb_uv"] == 140.0
    assert [printed[f"carry_step_{1 << bit}_lsb"] for bit in range(6)] == [1.0] * 6
    assert printed["carry_step_worst_lsb"] == 1.0
    assert channel.planted == 0.0


def test_span_with_a_swapped_plant_reads_2000_uv(capsys):
    printed, _ = run_span(ModelChannel(plant_sign=-1), capsys)
    assert printed["planted_plus_read_uv"] == -1000.0
    assert printed["planted_minus_read_uv"] == 1000.0
    assert printed["planted_error_uv"] == 2000.0


def test_span_with_a_gain_error_on_one_sign(capsys):
    class Lopsided(ModelChannel):
        def offset(self, code):
            return super().offset(code) + (3e-6 if self.planted < 0 else 0.0)

    printed, _ = run_span(Lopsided(), capsys)
    assert printed["planted_minus_read_uv"] == -997.0
    assert printed["planted_error_uv"] == 3.0


def test_span_with_the_bit_swap(capsys):
    printed, problems = run_span(ModelChannel(units=(1, 2, 4, 8, 14, 34)), capsys)
    assert printed["weight_errors"] == 0 and problems == ""
    assert printed["carry_step_16_lsb"] == -1.0
    assert printed["carry_step_32_lsb"] == 5.0
    assert printed["carry_step_worst_lsb"] == 5.0


def test_span_with_the_code_running_backwards(capsys):
    # the DAC wired the other way round lowers out - ref with the code
    channel = ModelChannel(lsb=-140e-6)
    with pytest.raises(ValueError, match="no LSB"):
        offset.span(channel)
    printed = capsys.readouterr()
    assert figures(printed.out)["step_above_mv"] < 0
    assert figures(printed.out)["weight_errors"] == 2
    assert "not rising" in printed.err and "not either side of zero" in printed.err


def test_planted_error_is_the_worse_signed_error():
    assert offset.planted_error({1e-3: 1.004e-3, -1e-3: -0.993e-3}) == pytest.approx(7e-6)
    assert offset.planted_error({-1e-3: -0.993e-3, 1e-3: 1.004e-3}) == pytest.approx(7e-6)
    assert offset.planted_error({1e-3: 1.009e-3, -1e-3: -0.995e-3}) == pytest.approx(9e-6)


def test_planted_error_of_an_unsigned_reading():
    # readings taken as absolute values fail on the minus side
    assert offset.planted_error({1e-3: 1e-3, -1e-3: 1e-3}) == pytest.approx(2e-3)


@pytest.mark.parametrize("readings", [{}, {1e-3: math.nan, -1e-3: -1e-3}])
def test_planted_error_without_readings_fails(readings):
    with pytest.raises(SimulationError):
        offset.planted_error(readings)
