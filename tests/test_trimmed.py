"""Known-answer tests for the trim code's decoding (pestrip.trimmed)."""
import pytest

from pestrip.trimmed import decode, fused

VDD = 1.2


def levels(code, done=1):
    v = {f"v_f{k}": VDD * ((code >> k) & 1) for k in range(5)}
    v["v_done"] = VDD * done
    return v


@pytest.mark.parametrize("code", [0, 1, 16, 21, 30, 31])
def test_codes_decode(code):
    assert decode(levels(code), VDD) == code


def test_bit_order_is_lsb_first():
    v = levels(0)
    v["v_f4"] = VDD
    assert decode(v, VDD) == 16


def test_near_rail_levels_count():
    v = levels(5)
    v["v_f0"] = 0.97 * VDD
    v["v_f1"] = 0.03 * VDD
    assert decode(v, VDD) == 5


def test_done_low_fails():
    with pytest.raises(RuntimeError):
        decode(levels(7, done=0), VDD)


@pytest.mark.parametrize("bad", [-1.0, 0.6, 0.5 * VDD, 2 * VDD])
def test_unread_or_undecided_level_fails(bad):
    v = levels(7)
    v["v_f2"] = bad
    with pytest.raises(RuntimeError):
        decode(v, VDD)


def test_missing_bit_fails():
    v = levels(7)
    del v["v_f3"]
    with pytest.raises(RuntimeError):
        decode(v, VDD)


def test_missing_done_fails():
    v = levels(7)
    del v["v_done"]
    with pytest.raises(RuntimeError):
        decode(v, VDD)


def test_fused_is_the_larger_in_both_orders():
    assert fused((12, 19)) == 19
    assert fused((19, 12)) == 19


def test_cosim_program_is_copied_under_a_lower_case_name(tmp_path):
    from pestrip.ngspice import local_cosim
    src = tmp_path / "Build" / "Trim_SAR.vvp"
    src.parent.mkdir()
    src.write_text("program")
    run = tmp_path / "run"
    run.mkdir()
    body = f'.model m d_cosim simulation="ivlng" sim_args=["{src}"] delay=10p'
    out = local_cosim(body, run)
    assert 'sim_args=["./cosim_trim_sar.vvp"]' in out
    assert (run / "cosim_trim_sar.vvp").read_text() == "program"
    with pytest.raises(RuntimeError):
        local_cosim(body.replace("Trim_SAR", "absent"), run)


def test_trim_body_sets_the_word_in_place():
    """The all-on search must run with won = 1: the deck's own `.param won = 0` is replaced, not
    preceded (ngspice keeps the last .param of a name)."""
    from pestrip.trimmed import trim_body
    for won in (0, 1):
        lines = [ln for ln in trim_body(won).splitlines() if ln.startswith(".param won")]
        assert lines == [f".param won = {won}"]
