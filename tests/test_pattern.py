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
    assert ".ic v(xmacro.xarray.xr2c13_q)=1.2 v(xmacro.xarray.xr2c13_qb)=0" in lines
    assert ".ic v(xmacro.xarray.xr2c1_q)=0 v(xmacro.xarray.xr2c1_qb)=1.2" in lines


def ic_levels(lines):
    levels = {}
    for line in lines:
        for item in line.split()[1:]:
            node, value = item.split("=")
            levels[node] = value
    return levels


def test_power_up_holds_rows_shut_on_precharged_bitlines():
    from twinport.pattern import power_up

    levels = ic_levels(power_up(supply="1.2", bias="0.5"))
    assert levels["v(xmacro.wl_a15)"] == "0" and levels["v(xmacro.wl_b0)"] == "0"
    assert levels["v(xmacro.xrowdec_b.wl7_n)"] == "1.2"
    assert levels["v(xmacro.blb_a15)"] == "1.2" and levels["v(xmacro.dl_b3)"] == "1.2"
    assert levels["v(xmacro.vddp)"] == "1.2" and levels["v(xmacro.vssa)"] == "0"
    assert levels["v(xmacro.clamp)"] == "0" and levels["v(iref)"] == "0.5"


def test_asleep_collapses_the_periphery_and_raises_vssa():
    from twinport.pattern import asleep

    levels = ic_levels(asleep(supply="1.32", vddp="0.03", vssa="0.21"))
    assert levels["v(xmacro.vddp)"] == "0.03" and levels["v(xmacro.xrowdec_a.wl3_n)"] == "0.03"
    assert levels["v(xmacro.vssa)"] == "0.21" and levels["v(xmacro.clamp)"] == "1.32"
    assert levels["v(xmacro.bl_b9)"] == "1.32" and levels["v(xmacro.wl_a9)"] == "0"
    assert levels["v(iref)"] == "0"


def test_preload_puts_a_stored_zero_at_the_given_low_level():
    lines = preload({(0, 0): 0b0001}, supply="1.32", low="0.21")
    assert ".ic v(xmacro.xarray.xr0c0_q)=1.32 v(xmacro.xarray.xr0c0_qb)=0.21" in lines
    assert ".ic v(xmacro.xarray.xr0c4_q)=0.21 v(xmacro.xarray.xr0c4_qb)=1.32" in lines
