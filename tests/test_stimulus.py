"""The converter benches' stimulus: the committed input files are the generator's, and the step order holds
what the specification asks of it."""

from pathlib import Path

from meas import stimulus

ROOT = Path(__file__).resolve().parents[1]


def test_committed_input_files_equal_the_generated_ones():
    for path, make in stimulus.GENERATED.items():
        assert (ROOT / path).read_text() == make(), f"{path} is stale: run python3 -m meas.stimulus"


def test_step_order_visits_every_code_and_all_twelve_segment_changes():
    codes = stimulus.STEP_CODES
    assert sorted(set(codes)) == list(range(16))
    assert stimulus.segment_changes(codes) == {(a, b) for a in range(4) for b in range(4) if a != b}
    pairs = list(zip(codes, codes[1:]))
    assert (0, 15) in pairs and (15, 0) in pairs


def test_step_order_crosses_each_coarse_tap_both_ways():
    pairs = list(zip(stimulus.STEP_CODES, stimulus.STEP_CODES[1:]))
    for tap in (4, 8, 12):
        assert any(b == tap and a < tap for a, b in pairs), f"no code {tap} after a lower code"
        assert any(b == tap - 1 and a >= tap for a, b in pairs), f"no code {tap - 1} after a higher code"


def test_testmode_schedule_covers_full_ramp_and_each_segment():
    pieces = stimulus.testmode_pieces()
    assert pieces[0][:2] == (0, 0) and pieces[0][3] == 256
    assert [(test, seg) for test, seg, *_ in pieces[1:]] == [(1, s) for s in range(4)]
    assert stimulus.testmode_total() == sum(lead + count for _, _, lead, count, _ in pieces)


def test_toggle_codes():
    assert [stimulus.toggle_code(s, 6) for s in range(4)] == [3, 6, 8, 12]
