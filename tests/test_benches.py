import pytest

from novum import benches, spice
from novum.kits import kit


@pytest.mark.slow
def test_clock_is_high_for_the_sample_time(tmp_path):
    # between the 50 % points: 0.5 ns of the rise, the flat top and 0.5 ns of the fall make 6.7 us;
    # 10 % to 90 % of a 1 ns edge is 0.8 ns
    clock = benches.clock_source()
    deck = "\n".join([
        "* clock of the testbenches",
        ".param vdd=1.2",
        f"vclk {clock.pins['p']} {clock.pins['m']} {clock.properties['value']}",
        "rload CLK 0 1meg",
        ".control", "tran 1n 25u",
        "meas tran clock_high trig v(CLK) val=0.6 rise=2 targ v(CLK) val=0.6 fall=2",
        "meas tran clock_period trig v(CLK) val=0.6 rise=2 targ v(CLK) val=0.6 rise=3",
        "meas tran clock_rise trig v(CLK) val=0.12 rise=2 targ v(CLK) val=1.08 rise=2",
        "meas tran clock_fall trig v(CLK) val=1.08 fall=2 targ v(CLK) val=0.12 fall=2",
        "quit 0", ".endc", ".end", ""])
    names = ["clock_high", "clock_period", "clock_rise", "clock_fall"]
    found = spice.measured(kit.ngspice(deck, tmp_path, "clock"), names)
    assert set(found) == set(names) and None not in found.values()
    assert found["clock_high"] == pytest.approx(6.7e-6, abs=0.05e-9)
    assert found["clock_period"] == pytest.approx(10e-6, abs=0.05e-9)
    assert found["clock_rise"] == pytest.approx(0.8e-9, abs=0.01e-9)
    assert found["clock_fall"] == pytest.approx(0.8e-9, abs=0.01e-9)
