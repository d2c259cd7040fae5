# =============================================================================
# test_model.py : real-number model in Icarus against known answers
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model as bench  # noqa: E402
from measure.spectrum import analyse  # noqa: E402

LSB = 2.4 / 1024
VREF = 1.2
SETTINGS = {"fclk": 70e6, "vref": VREF, "vrefmid": 0.6, "vincm": 0.9}

# The plates of bits 4 and 2 follow the input while tracking and so hold
# none of it: with 20 of 532 units' worth of steps on them, a converter whose
# steps are 512/532 of binary LSBs holds 512/532 of the input and spans
# exactly +-1.2 V.
IDEAL_STEPS = LSB * 2.0 ** np.arange(9) * 512 / 532
HELD_GAIN = 512 / 532


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    return bench.build_model(tmp_path_factory.mktemp("model"))


def parameters(steps=IDEAL_STEPS, offset=0.0, noise=0.0, ktc=0.0, delays=None, sampler=None, seed=1, memory=0.0):
    return bench.model_parameters(steps, VREF, offset, noise, ktc, delays, sampler, seed, memory)


def convert(executable, folder, inputs, text=None):
    (folder / "inputs.txt").write_text("".join(f"{value:.9e}\n" for value in inputs))
    codes, held = bench.run_model(executable, folder, "dc", text or parameters(), SETTINGS, len(inputs),
                                  mode="list", inputs=str(folder / "inputs.txt"))
    return codes, held


# ------------------------------------------------------------------------------
# Ideal converter
# ------------------------------------------------------------------------------

def test_ideal_sine_gives_quantiser_sndr(executable, tmp_path):
    level = 1.2 * 10 ** (-0.5 / 20)
    codes, held = bench.run_model(executable, tmp_path, "sine", parameters(), SETTINGS, 4096,
                                  mode="sine", amplitude=level, cycles=1983)
    result = analyse(codes)
    assert result["bin"] == 1983
    # 6.02 N + 1.76 dB at full scale, less the 0.5 dB of the level
    assert result["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.15)
    assert np.all(codes == np.clip(np.floor(held / IDEAL_STEPS[0]) + 512, 0, 1023))


def test_ideal_codes_of_dc_inputs(executable, tmp_path):
    inputs = [-1.25, -0.6005, -1e-4, 1e-4, 0.5998, 1.08, 1.25]
    codes, _ = convert(executable, tmp_path, inputs)
    assert list(codes) == [0, 255, 511, 512, 767, 972, 1023]


def test_tracked_bits_take_their_share_of_the_input(executable, tmp_path):
    _, held = convert(executable, tmp_path, [1.0, -0.5])
    assert held == pytest.approx([HELD_GAIN, -0.5 * HELD_GAIN], abs=1e-9)


@pytest.mark.parametrize("bit, tracked", [(4, True), (2, True), (5, False), (3, False)])
def test_only_the_tracked_bits_set_the_share(executable, tmp_path, bit, tracked):
    steps = IDEAL_STEPS.copy()
    steps[bit] *= 1.5
    _, held = convert(executable, tmp_path, [1.0], parameters(steps=steps))
    expected = HELD_GAIN - (0.5 * IDEAL_STEPS[bit] / VREF if tracked else 0.0)
    assert held[0] == pytest.approx(expected, abs=1e-9)


def test_attenuation_moves_the_top_code(executable, tmp_path):
    ideal, _ = convert(executable, tmp_path, [1.08])
    attenuated, _ = convert(executable, tmp_path, [1.08], parameters(steps=IDEAL_STEPS * 0.99))
    assert 4 <= attenuated[0] - ideal[0] <= 5


def test_offset_shifts_the_transition(executable, tmp_path):
    inputs = [1e-3, 3e-3]
    assert list(convert(executable, tmp_path, inputs, parameters(offset=2e-3))[0]) == [511, 512]
    assert list(convert(executable, tmp_path, inputs, parameters(offset=-2e-3))[0]) == [513, 514]


def test_memory_moves_decisions_after_a_one(executable, tmp_path):
    inputs = [0.3 + 0.37e-3 * k for k in range(24)]
    plain, _ = convert(executable, tmp_path, inputs)
    moved, _ = convert(executable, tmp_path, inputs, parameters(memory=2e-3))
    assert list(convert(executable, tmp_path, inputs, parameters(memory=0.0))[0]) == list(plain)
    assert any(moved != plain)
    assert all(moved <= plain)


# ------------------------------------------------------------------------------
# Sampler distortion with the slope
# ------------------------------------------------------------------------------

def test_slope_term_changes_sign_with_the_slope(executable, tmp_path):
    # 1 mV times the normalised slope: positive on the rising side of the sine
    sampler = (1.2, 2.421875e6, np.zeros(16), np.r_[1e-3, np.zeros(15)])
    text = parameters(sampler=sampler)
    _, held = bench.run_model(executable, tmp_path, "held", text, SETTINGS, 64, mode="sine", amplitude=1.2,
                              cycles=31)
    conversion = 200e-9
    instants = 24 * 0.5 / 70e6 + conversion * np.arange(64)
    phase = 2 * np.pi * 2.421875e6 * instants
    error = held - HELD_GAIN * 1.2 * np.sin(phase)
    assert np.sign(error) == pytest.approx(np.sign(np.cos(phase)))
    assert error == pytest.approx(1e-3 * np.cos(phase), abs=2e-5)


# ------------------------------------------------------------------------------
# Regeneration delay against the time left
# ------------------------------------------------------------------------------

HARNESS = """
`timescale 1ns / 1ps
module harness;
    real vinp, vinn, vref, vrefmid;
    logic sample = 0, cmp_clk = 0, cmp;
    logic [8:0] set = 0, bitp = 0, bitn = 0;
    real high_ns;
    real inputs [0:2];
    integer index;
    sar_core_model core (.vinp(vinp), .vinn(vinn), .vref(vref), .vrefmid(vrefmid), .sample(sample),
                         .cmp_clk(cmp_clk), .set(set), .bitp(bitp), .bitn(bitn), .cmp(cmp));
    initial begin
        if (!$value$plusargs("high=%f", high_ns)) $fatal(1, "no +high");
        inputs[0] = 10e-3; inputs[1] = -1e-3; inputs[2] = -10e-3;
        vref = 1.2; vrefmid = 0.6;
        for (index = 0; index < 3; index = index + 1) begin
            vinp = 0.9 + inputs[index] / 2; vinn = 0.9 - inputs[index] / 2;
            #10 sample = 1; #10 sample = 0;
            #5 cmp_clk = 1; #(high_ns) cmp_clk = 0;
            #1 $display("cmp %0d", cmp);
        end
        $finish;
    end
endmodule
"""


def decisions(tmp_path, text, high_ns):
    (tmp_path / "harness.sv").write_text(HARNESS)
    (tmp_path / "core.parameters").write_text(text)
    executable = tmp_path / "harness.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), str(ROOT / "model" / "snecta_model.sv"),
                    str(tmp_path / "harness.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(executable), f"+model_parameters={tmp_path / 'core.parameters'}",
                             f"+high={high_ns}"], capture_output=True, text=True, check=True)
    return [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("cmp ")]


def test_late_decision_keeps_the_previous_one(tmp_path):
    # 1 ns tau from 1 V: 4.6 ns at 10 mV and 6.9 ns at 1 mV
    delays = {"rise": (0.0, 1e-9), "fall": (0.0, 1e-9)}
    assert decisions(tmp_path, parameters(delays=delays), 8.0) == [1, 0, 0]
    assert decisions(tmp_path, parameters(delays=delays), 5.5) == [1, 1, 0]


def test_each_polarity_has_its_own_delay(tmp_path):
    # q falling is slow: the 10 mV fall is late at 5.5 ns, the rise is not
    slow_fall = {"rise": (0.0, 1e-9), "fall": (2e-9, 1e-9)}
    assert decisions(tmp_path, parameters(delays=slow_fall), 5.5) == [1, 1, 1]
    slow_rise = {"rise": (2e-9, 1e-9), "fall": (0.0, 1e-9)}
    assert decisions(tmp_path, parameters(delays=slow_rise), 5.5) == [0, 0, 0]


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def garbled(text):
    lines = text.splitlines()
    return {
        "missing name": "\n".join(lines[1:]) + "\n",
        "unknown name": text + "weight_9 0.5\n",
        "twice": text + lines[0] + "\n",
        "unread value": text.replace(lines[3], lines[3].split()[0] + " half"),
    }


@pytest.mark.parametrize("case", ["missing name", "unknown name", "twice", "unread value"])
def test_garbled_parameter_file_fails(executable, tmp_path, case):
    with pytest.raises(bench.BenchError):
        convert(executable, tmp_path, [0.1], garbled(parameters())[case])


def test_missing_parameter_file_fails(executable, tmp_path):
    result = subprocess.run(["vvp", "-n", str(executable), f"+model_parameters={tmp_path / 'none'}",
                             "+mode=list", f"+inputs={tmp_path / 'none'}", "+points=1",
                             f"+output={tmp_path / 'out'}", "+fclk=70e6", "+vref=1.2", "+vrefmid=0.6",
                             "+vincm=0.9"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out").exists() or (tmp_path / "out").read_text() == ""
