from harness import Period, Status
from observe import freq_path, skip_read_moves, skips, spacing

NULL, FREQ = 5, 3


def periods(dacs, skipped=(), state=NULL):
    return [Period(cycle, band=6, dac=dac, div_rst=False, divided_edges=2, status=Status(state),
                   inj_en=cycle not in skipped) for cycle, dac in enumerate(dacs)]


def test_dac_held_at_the_skip_read_edge():
    # pulse skipped at the edge after period 2, so the read lands at the edge that starts period 5
    assert skip_read_moves(periods([10, 11, 10, 11, 10, 10, 11, 10], skipped={2})) == (0, 1)


def test_dac_moving_at_the_skip_read_edge_counts():
    assert skip_read_moves(periods([10, 11, 10, 11, 10, 11, 10, 11], skipped={2})) == (1, 1)


def test_dac_move_one_edge_off_is_not_the_skip_read():
    assert skip_read_moves(periods([10, 10, 10, 10, 11, 11, 11, 11], skipped={2})) == (0, 1)


def test_skips_outside_the_servo_states_are_not_reads():
    assert skip_read_moves(periods([10, 11, 10, 11, 10, 11, 10], skipped={2}, state=FREQ)) == (0, 0)
    assert skips(periods([10] * 6, skipped={1, 4})) == [1, 4]
    assert skips(periods([10] * 6, skipped={1, 4}, state=FREQ)) == []


def test_spacing_takes_the_smallest_gap_in_either_order():
    assert spacing([0, 5, 7]) == 2
    assert spacing([0, 2, 7]) == 2
    assert spacing([3]) == 0


def test_freq_path_lists_each_code_once():
    assert freq_path(periods([256, 256, 128, 128, 208], state=FREQ)) == "256>128>208"
    assert freq_path(periods([256, 256], state=NULL)) == ""
