# Chain model bench helpers and the chain model in Icarus

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import model_sine  # noqa: E402
from model_runner import IcarusError, overrides, run_sine  # noqa: E402

from mallard.errors import MallardError  # noqa: E402
from mallard.rawfile import RawPlot  # noqa: E402

WEIGHTS = (7, 20, 33, 44, 54, 61, 67, 69, 69, 67, 61, 54, 44, 33, 20, 7)
UNIT = 0.282e-6
PERIOD = 1 / model_sine.FREQ


def plot(kind, vectors):
    # a plot as read_raw returns it, without a file
    header = {"Title": "case", "Plotname": kind, "Flags": "complex" if kind == "AC Analysis" else "real",
              "No. Points": str(len(next(iter(vectors.values()))))}
    return RawPlot("case.raw", header, list(vectors), vectors)


def staircase_fundamental(currents):
    # fundamental of the cells' square waves, each delayed by one of 32 steps
    phasor = sum(current * np.exp(-2j * math.pi * cell / 32) for cell, current in enumerate(currents))
    return 4 / math.pi * abs(phasor)


def test_fundamental_of_an_uneven_sine_with_images():
    print("fundamental of a sine on an uneven time axis, with its images")
    rng = np.random.default_rng(5)
    time = np.sort(np.concatenate([[0, 2 * PERIOD], rng.uniform(0, 2 * PERIOD, 4000)]))
    signal = (200e-6 * np.sin(2 * math.pi * model_sine.FREQ * time + 0.3)
              + 6e-6 * np.sin(2 * math.pi * 31 * model_sine.FREQ * time)
              + 6e-6 * np.sin(2 * math.pi * 33 * model_sine.FREQ * time) + 30e-6)
    amplitude, _ = model_sine.fundamental(time, signal)
    assert amplitude == pytest.approx(200e-6, rel=1e-4)


def test_fundamental_needs_a_whole_period():
    print("a transient shorter than one period is refused")
    time = np.linspace(0, 0.8 * PERIOD, 500)
    with pytest.raises(MallardError):
        model_sine.fundamental(time, np.sin(2 * math.pi * model_sine.FREQ * time))


def test_error_is_relative_to_the_transistors():
    print("error in percent of the transistors' amplitude")
    assert model_sine.error_pct(101.0, 100.0) == pytest.approx(1.0)
    assert model_sine.error_pct(98.0, 100.0) == pytest.approx(2.0)
    with pytest.raises(MallardError):
        model_sine.error_pct(1.0, 0.0)
    with pytest.raises(MallardError):
        model_sine.error_pct(1.0, math.nan)


def test_cells_are_read_from_their_cascodes():
    print("sixteen cell currents from an operating point")
    vectors = {f"i(@n.xdut.xc{cell}.nsg13_hv_pmos[ids])": np.array([UNIT * weight])
               for cell, weight in enumerate(WEIGHTS)}
    currents = model_sine.read_cells(plot("Operating Point", vectors))
    assert currents == pytest.approx([UNIT * weight for weight in WEIGHTS])


@pytest.mark.parametrize("value", [0.0, -1e-6, math.nan])
def test_a_dead_cell_fails(value):
    print(f"a cell carrying {value} A is refused")
    vectors = {f"i(@n.xdut.xc{cell}.nsg13_hv_pmos[ids])": np.array([UNIT]) for cell in range(16)}
    vectors["i(@n.xdut.xc5.nsg13_hv_pmos[ids])"] = np.array([value])
    with pytest.raises(MallardError, match="cell 5"):
        model_sine.read_cells(plot("Operating Point", vectors))


def test_a_missing_cell_fails():
    print("an operating point without cell 15 is refused")
    vectors = {f"i(@n.xdut.xc{cell}.nsg13_hv_pmos[ids])": np.array([UNIT]) for cell in range(15)}
    with pytest.raises(MallardError, match="xc15"):
        model_sine.read_cells(plot("Operating Point", vectors))


def test_filter_from_the_differential_impedance():
    print("R_L and the filter capacitor from 2 R_L || C")
    freq = np.logspace(3, 6, 31)
    rl, capacitance = 1013.0, 16.4e-12
    z_diff = 1 / (1 / (2 * rl) + 2j * math.pi * freq * capacitance)
    vectors = {"frequency": freq.astype(complex), "v(dacp)": z_diff / 2, "v(dacn)": -z_diff / 2}
    found_rl, found_capacitance = model_sine.read_filter(plot("AC Analysis", vectors))
    assert found_rl == pytest.approx(rl, rel=1e-3)
    assert found_capacitance == pytest.approx(capacitance, rel=1e-3)


def test_chain_model_in_icarus(tmp_path):
    print("the chain model's output current against the staircase, the filter and Gm")
    rl, cfilter, gm = 1000.0, 16e-12, 1.0e-3
    parameters = {"rl_ohm": rl, "cfilter_f": cfilter, "gm_s": gm}
    (tmp_path / "model.cf").write_text("\n".join(overrides(parameters, model_sine.RUNNER)) + "\n")
    (tmp_path / "cells.txt").write_text("".join(f"{UNIT * weight:.9e}\n" for weight in WEIGHTS))
    stimulus = {"freq_hz": model_sine.FREQ, "first_step_s": 1e-6, "rload_ohm": 1e3, "settle_s": 1.25e-6,
                "periods": 1, "samples_per_period": 1000}
    samples = run_sine(tmp_path, stimulus, runner=model_sine.RUNNER, sources=model_sine.SOURCES,
                       plusargs=["+cells=cells.txt"])

    # filter and the driver's output pole at 100 kHz
    filtered = 1 / abs(1 + 2j * math.pi * model_sine.FREQ * 2 * rl * cfilter)
    expected = staircase_fundamental([UNIT * weight for weight in WEIGHTS]) * rl * filtered * gm
    amplitude, _ = model_sine.fundamental(samples[:, 0], samples[:, 2])
    assert amplitude == pytest.approx(expected, rel=2e-3)


def test_chain_model_needs_its_cells(tmp_path):
    print("a cell file with 15 currents stops the model")
    (tmp_path / "model.cf").write_text("")
    (tmp_path / "cells.txt").write_text("".join(f"{UNIT * weight:.9e}\n" for weight in WEIGHTS[:15]))
    stimulus = {"freq_hz": model_sine.FREQ, "settle_s": 0.0, "periods": 1, "samples_per_period": 100}
    with pytest.raises(IcarusError):
        run_sine(tmp_path, stimulus, runner=model_sine.RUNNER, sources=model_sine.SOURCES,
                 plusargs=["+cells=cells.txt"])


GUARD_TB = """
`timescale 1ns / 1fs
module guard_tb;
  logic clk = 1'b0, rst_n = 1'b1, run = 1'b1;
  logic park, unknown;
  real cell_a [0:15];
  real vdac_v, voutp_v, voutn_v, iout_a;
  localparam logic [127:0] WEIGHTS = {8'd7, 8'd20, 8'd33, 8'd44, 8'd54, 8'd61, 8'd67, 8'd69,
                                      8'd69, 8'd67, 8'd61, 8'd54, 8'd44, 8'd33, 8'd20, 8'd7};

  mallard_sine #(.timeout_s(20.0e-6), .step_s(10.0e-9))
    dut (.clk(clk), .rst_n(rst_n), .run(run), .en(1'b1), .cell_a(cell_a), .rload_ohm(1.0e3), .vdac_v(vdac_v),
         .voutp_v(voutp_v), .voutn_v(voutn_v), .iout_a(iout_a), .park(park), .unknown(unknown));

  initial begin
    for (int k = 0; k < 16; k++) cell_a[k] = 0.282e-6 * WEIGHTS[8 * k +: 8];
    #100 rst_n = 1'b0;
    #100 rst_n = 1'b1;

    // 40 steps leave the counter 8 steps past the park state, at the staircase's peak
    repeat (40) begin
      #156 clk = 1'b1;
      #156 clk = 1'b0;
    end
    #1000;
    if (park || vdac_v < 0.19) $fatal(1, "running: park %b, vdac %g V", park, vdac_v);

    // clock held: parked only past the time-out
    #15000;
    if (park) $fatal(1, "parked 16 us after the last tick, before the time-out");
    #10000;
    if (!park || vdac_v > 1.0e-6 || vdac_v < -1.0e-6) $fatal(1, "clock held: park %b, vdac %g V", park, vdac_v);

    // the next clock edge toggles tick and releases the park
    #156 clk = 1'b1;
    #100;
    if (park) $fatal(1, "still parked after a tick edge");
    $display("guard checks passed");
    $finish;
  end
endmodule
"""


def test_guard_parks_a_held_clock(tmp_path):
    print("the chain model parks once tick has been still for the time-out")
    (tmp_path / "guard_tb.sv").write_text(GUARD_TB)
    sources = [str(source) for source in model_sine.SOURCES if source.name != "mallard_sine_run.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "guard_tb", "-o", "guard.vvp", *sources, "guard_tb.sv"],
                              cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    done = subprocess.run(["vvp", "-n", "guard.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "guard checks passed" in done.stdout
