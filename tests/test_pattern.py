import pytest

from twinport.pattern import Access, Pattern, preload, pwl, read, write


def test_reads_expect_the_latest_write_of_either_port():
    pattern = Pattern({(3, 0): 0x1, (3, 1): 0x2})
    pattern.cycle(write(3, 0, 0xA), read(3, 1))
    pattern.cycle(read(3, 0), write(3, 1, 0x5))
    pattern.cycle(None, read(3, 1))
    expected = [(read.port, read.value) for read in pattern.reads]
    assert expected == [("b", 0x2), ("a", 0xA), ("b", 0x5)]


def test_trim_steps_fall_between_cycles():
    pattern = Pattern({(0, 0): 0}, trim=0, start_ns=10.0)
    pattern.cycle(read(0, 0))
    pattern.set_trim(3)
    pattern.cycle(read(0, 0))
    assert pattern.trim_steps == [(0.0, 0), (17.5, 3)]
    assert [read.trim for read in pattern.reads] == [0, 3]


def test_address_map():
    assert Access("read", 15, 3).address == 63
    assert Access("read", 1, 2).address == 6


@pytest.mark.parametrize("args", [("read", 16, 0), ("read", 0, 4), ("erase", 0, 0), ("write", 0, 0, 16),
                                  ("write", 0, 0, None)])
def test_bad_access(args):
    with pytest.raises(ValueError):
        Access(*args)


def test_pwl_has_real_edges():
    assert pwl([(0.0, "0"), (5.0, "1.2"), (10.0, "0")]) == "0 0 5.000n 0 5.050n 1.2 10.000n 1.2 10.050n 0"


def test_preload_puts_bit_k_of_word_w_in_column_4k_plus_w():
    lines = preload({(2, 1): 0b1000}, supply="1.2")
    assert ".ic v(xmacro.xarray.xr2c13.q)=1.2 v(xmacro.xarray.xr2c13.qb)=0" in lines
    assert ".ic v(xmacro.xarray.xr2c1.q)=0 v(xmacro.xarray.xr2c1.qb)=1.2" in lines
