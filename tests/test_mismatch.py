import re

import numpy as np
import pytest

from lizendo import dtc, mismatch, model, spice
from lizendo.measure import MeasurementError
from lizendo.spice import ROOT

SHARED = """.subckt top vdd vss a y
Na y a vss vss nmos_rvt l=20n nfin=1 $ input
X1 vdd vss a b leaf drive=1 $ first
X2 vdd vss b y leaf drive=2 $ second
.ends top
.subckt leaf vdd vss a y drive=1
Nn y a vss vss nmos_rvt l=20n nfin={drive}
Np y a vdd vdd pmos_rvt l=20n nfin={drive}
.ends leaf
"""


def offsets(text, subckt):
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.M | re.S).group(0)
    return [float(v) for v in re.findall(r"delvtrand=(\S+)", body)]


# netlist

def test_each_instance_gets_its_own_offsets():
    text, copies = mismatch.instance_netlist(SHARED, "top")
    assert copies == ["leaf_x1", "leaf_x2"]
    assert "X1 vdd vss a b leaf_x1 drive=1 $ first" in text
    seeded, drawn = seeded_copies(text, copies)
    assert len(drawn) == 5
    first, second = offsets(seeded, "leaf_x1"), offsets(seeded, "leaf_x2")
    assert len(first) == len(second) == 2
    assert first != second
    assert offsets(seeded, "leaf") == []


def seeded_copies(text, copies):
    from lizendo.pump import mismatch_netlist
    return mismatch_netlist(text, 7, 0.01, blocks=("top", *copies))


def test_every_device_of_the_block_is_offset_once():
    text = (ROOT / "spice" / "lz_dtc.sp").read_text()
    seeded, drawn = mismatch.seeded_netlist(text, 1)
    block = re.search(r"^\.subckt lz_dtc .*?^\.ends", text, re.M | re.S).group(0)
    direct = len(re.findall(r"^N", block, re.M))
    calls = re.findall(r"^X\S+ .*? (lz_dtc_\w+)", block, re.M)
    inside = {name: len(re.findall(r"^N", re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S).group(0),
                                    re.M)) for name in set(calls)}
    assert len(drawn) == direct + sum(inside[name] for name in calls)
    assert len(re.findall(r"delvtrand=", seeded)) == len(drawn)
    values = np.array([offset for _, _, offset in drawn])
    assert 0.005 < values.std() < 0.015


def test_seeds_repeat_and_differ():
    text = (ROOT / "spice" / "lz_dtc.sp").read_text()
    assert mismatch.seeded_netlist(text, 3)[0] == mismatch.seeded_netlist(text, 3)[0]
    assert mismatch.seeded_netlist(text, 3)[0] != mismatch.seeded_netlist(text, 4)[0]


def test_missing_block_fails():
    with pytest.raises(MeasurementError):
        mismatch.instance_netlist(SHARED, "lz_dtc")


def test_call_to_an_undefined_subcircuit_fails():
    with pytest.raises(MeasurementError):
        mismatch.instance_netlist(SHARED.replace(".subckt leaf ", ".subckt other "), "top")


# codes

def test_codes_pin_every_boundary_and_fine_bit():
    codes = mismatch.seed_codes(511)
    assert {0, 1, 2, 8, 16, 32, 511} <= set(codes) and 4 not in codes
    for boundary in range(64, 512, 64):
        assert {boundary - 1, boundary} <= set(codes)
    assert len(codes) == 21


def test_codes_stop_at_the_limit():
    codes = mismatch.seed_codes(212)
    assert max(codes) == 212
    assert 191 in codes and 192 in codes and 255 not in codes


@pytest.mark.parametrize("limit", [40, 512, 100.5])
def test_bad_limit_fails(limit):
    with pytest.raises(ValueError):
        mismatch.seed_codes(limit)


# runs of a seed

def test_plan_covers_every_seed_code():
    for limit in (511, 212):
        patterns, checks = mismatch.seed_plan(limit)
        seen = set().union(*(dtc.stage_keys(code) for code in patterns))
        assert all(set(dtc.stage_keys(code)) <= seen for code in mismatch.seed_codes(limit))
        assert max(patterns + checks) <= limit
        assert len(checks) == 1 and checks[0] not in patterns and checks[0] in mismatch.seed_codes(limit)
    assert len(mismatch.seed_plan(511)[0]) == 4
    assert mismatch.seed_plan(511, check=False)[1] == []


def stage_row(code, bend=0.0):
    """Stage delays in s of a line whose coarse stages add bend ps when the fine stage before them is loaded."""
    return [(stage + 3.0 * bool(output) + 0.5 * bool(before) + bend * (stage == 6) * bool(before)) * 1e-12
            for stage, before, output in dtc.stage_keys(code)]


def seed_record(codes, bends=None):
    bends = bends or {}
    rows = [stage_row(code, bends.get(code, 0.0)) for code in codes]
    return dtc.Record(codes=list(codes), stages=rows, delays=[sum(row) for row in rows])


def test_seed_delays_rebuild_the_seed_codes():
    patterns, checks = mismatch.seed_plan(511)
    delays, error = mismatch.seed_delays(seed_record(patterns + checks), mismatch.seed_codes(511), patterns)
    assert error == pytest.approx(0, abs=1e-9)
    for code in mismatch.seed_codes(511):
        assert delays[code] == pytest.approx(sum(stage_row(code)) * 1e12)


def test_seed_delays_report_a_check_that_misses():
    patterns, checks = mismatch.seed_plan(511)
    record = seed_record(patterns + checks)
    record.delays[-1] += 0.7e-12
    delays, error = mismatch.seed_delays(record, mismatch.seed_codes(511), patterns)
    assert error == pytest.approx(0.7)
    assert delays[checks[0]] == pytest.approx(record.delays[-1] * 1e12)


def test_seed_delays_need_every_pattern():
    patterns, checks = mismatch.seed_plan(511)
    with pytest.raises(MeasurementError):
        mismatch.seed_delays(seed_record(patterns[1:] + checks), mismatch.seed_codes(511), patterns)


# fit

SEGMENTS = np.array([0.0, 1.5, -0.8, 2.2, 0.4, -1.1, 0.9, 0.3]) * 1e-12
BITS = np.array([0.05, -0.1, 0.2, -0.3, 0.15, 0.4]) * 1e-12


def transfer(codes, segments=SEGMENTS, bits=BITS):
    codes = np.asarray(codes)
    u = codes / 511
    return 240e-12 + 1.16e-12 * codes + 3e-12 * u * (1 - u) \
        + model.delay_line_corrections(codes, segments, bits)


def test_fit_predicts_codes_it_did_not_see():
    codes = mismatch.seed_codes(511)
    fit = model.fit_segmented_delay_line(codes, transfer(codes))
    assert fit["misfit"] < 1e-15
    params = model.ModelParameters(**{key: value for key, value in fit.items() if key != "misfit"})
    every = np.arange(512)
    assert np.max(np.abs(params.dtc_delay(every) - transfer(every))) < 1e-15


def test_fit_sees_fine_bits_that_do_not_add():
    # the fine bits weigh 0.4 ps more in segment 3 than elsewhere, which one weight a bit cannot carry
    codes = mismatch.seed_codes(511)
    delays = transfer(codes) + np.where(np.array(codes) == 255, 0.4e-12, 0.0)
    assert model.fit_segmented_delay_line(codes, delays)["misfit"] > 0.1e-12


def test_fit_below_a_limit_leaves_upper_segments_at_zero():
    codes = mismatch.seed_codes(212)
    fit = model.fit_segmented_delay_line(codes, transfer(codes))
    assert fit["dtc_segments"][4:] == (0.0,) * 4
    params = model.ModelParameters(**{key: value for key, value in fit.items() if key != "misfit"})
    assert np.max(np.abs(params.dtc_delay(np.arange(213)) - transfer(np.arange(213)))) < 1e-15


def test_fit_without_fine_bits_fails():
    codes = [0, 63, 64, 127, 128, 191, 192, 255, 256]
    with pytest.raises(ValueError):
        model.fit_segmented_delay_line(codes, transfer(codes))


def test_fit_with_a_garbled_delay_fails():
    codes = mismatch.seed_codes(511)
    delays = transfer(codes)
    delays[3] = np.nan
    with pytest.raises(ValueError):
        model.fit_segmented_delay_line(codes, delays)


def test_model_delay_takes_segment_and_bits():
    params = model.ModelParameters(dtc_offset=0.0, dtc_step=1e-12, dtc_segments=tuple(SEGMENTS),
                                   dtc_bits=tuple(BITS))
    assert params.dtc_delay(64 + 5) == pytest.approx(69e-12 + SEGMENTS[1] + BITS[0] + BITS[2])
    assert params.dtc_delay(5) == pytest.approx(5e-12 + BITS[0] + BITS[2])


def test_model_rejects_a_short_correction_list():
    with pytest.raises(ValueError):
        model.ModelParameters(dtc_bits=(0.0,) * 5)


# seed figures

def test_seed_figures_of_a_known_transfer():
    codes = mismatch.seed_codes(511)
    delays = transfer(codes) * 1e12
    figures = mismatch.seed_figures(codes, delays, 511)
    line = delays[0] + (delays[-1] - delays[0]) * np.asarray(codes) / 511
    assert figures["inl_ps"] == pytest.approx(np.max(np.abs(delays - line)))
    assert figures["step_ps"] == pytest.approx((delays[-1] - delays[0]) / 511)
    assert figures["misfit_ps"] < 1e-3


def test_seed_figures_need_the_limit_code():
    codes = mismatch.seed_codes(511)
    with pytest.raises(MeasurementError):
        mismatch.seed_figures(codes[:-1], transfer(codes[:-1]) * 1e12, 511)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_seed_in_both_orders(order):
    inl = {1: 0.8, 2: 1.9}
    results = {seed: {"inl_ps": inl[seed]} for seed in order}
    assert mismatch.worst_seed(results) == 2


def test_worst_seed_of_nothing_fails():
    with pytest.raises(MeasurementError):
        mismatch.worst_seed({})
    with pytest.raises(MeasurementError):
        mismatch.worst_seed({1: {"inl_ps": float("nan")}})


# delay line in the deck

def refd_edges(directory, params):
    # an integer channel holds the code at G (M - 1), here 200, which sets d3, d6 and d7
    run = model.Run(frac=0, gain=50.0, length=20e-9)
    directory.mkdir()
    spice.run(model.deck(params, run, directory), directory, "line", expect=["points"], extra_osdi=[model.OSDI])
    return model.read_vcd(directory / "edges.vcd")["refd_dig"]


def test_deck_delay_line_takes_the_segment_and_bits(tmp_path):
    model.build()
    plain = refd_edges(tmp_path / "plain", model.ModelParameters())
    segment = [0.0] * 8
    segment[3] = 20e-12
    moved = refd_edges(tmp_path / "moved", model.ModelParameters(dtc_segments=segment,
                                                                  dtc_bits=(0, 0, 0, 3e-12, 0, 0)))
    # segment 6 is segment 3 with the coarse bits reversed
    segment = [0.0] * 8
    segment[6] = 20e-12
    other = refd_edges(tmp_path / "other", model.ModelParameters(dtc_segments=segment))
    assert plain.size >= 8 and moved.size == plain.size == other.size
    assert moved[-4:] - plain[-4:] == pytest.approx([23e-12] * 4, abs=0.05e-12)
    assert other[-4:] - plain[-4:] == pytest.approx([0.0] * 4, abs=0.05e-12)


def test_boundary_step_splits_into_stages():
    patterns, _ = mismatch.seed_plan(511, check=False)
    table = dtc.StageTable(patterns, [stage_row(code, bend=2.0) for code in patterns])
    step, shares = mismatch.boundary_steps(table, 64)
    assert step == pytest.approx((sum(stage_row(64, 2.0)) - sum(stage_row(63, 2.0))))
    assert len(shares) == dtc.STAGES
    assert shares[5] == pytest.approx((6 + 3.0 + 2.0 * 0 + 0.0) * 1e-12 - (6 + 0.5 + 2.0) * 1e-12)
    with pytest.raises(MeasurementError):
        mismatch.boundary_steps(table, 100)
