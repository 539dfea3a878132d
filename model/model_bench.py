#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py                   front-end model against the transistors
# ----------------------------------------------------------------------------
"""Measures the preamps at the corner that signoff names, runs the front-end
model with those parameters around the loop logic in Icarus, and prints
figures as "name = value" lines. Every failed simulation or reading stops
the bench with a message and a non-zero exit."""

import math
import os
import re
import resource
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402

# ----------------------------------------------------------------------------
# Offset difference sigma
# ----------------------------------------------------------------------------
# Sample standard deviation of offset_difference_mv over the 30 mismatch
# samples of each corner, from the offset rows of the sign-off run of
# powder_lag.toml on the extracted pair (commit e77b495, 2026-12-20).

OFFSET_SIGMA_MV = {
    "tt":      0.4894,
    "ss_cold": 0.4864,
    "ss_hot":  0.4912,
    "ff_hot":  0.5632,
}

TONE_HZ      = 150.0
BAND_LOW_HZ  = 60.0
RELEASE_US   = 100.0
RECORD_MS    = 500.0
# The comparators sample every 20 us, and a 5 us model step keeps the
# preamps' corners: its backward-Euler low-pass delays a slow signal by
# exactly its time constant at any step. The step holds each output for
# 5 us, so the phase delay is read on a 1 us step.
MODEL_STEP_US = 5.0
TRACE_MS     = 50.0
TRACE_START  = 10e-3
NOISE_STEP_S = 10e-6
NOISE_BAND   = (60.0, 200.0)
NOISE_SEED   = 20261220
MODEL_SEED   = 7


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# AC readings
# ----------------------------------------------------------------------------

def _level_crossing(frequency, magnitude_db, level, below, above):
    """Frequency at which magnitude_db passes level, by interpolation in
    log frequency. Searches down from index below, or up from index above."""
    if below is not None:
        for index in range(below, 0, -1):
            if magnitude_db[index] >= level > magnitude_db[index - 1]:
                break
        else:
            return None
        low, high = index - 1, index
    else:
        for index in range(above, len(frequency) - 1):
            if magnitude_db[index] >= level > magnitude_db[index + 1]:
                break
        else:
            return None
        low, high = index, index + 1
    share = (level - magnitude_db[low]) / (magnitude_db[high] - magnitude_db[low])
    return 10 ** (math.log10(frequency[low]) + share * (math.log10(frequency[high]) - math.log10(frequency[low])))


def response_figures(frequency, response, tone_hz=TONE_HZ, band_low_hz=BAND_LOW_HZ):
    """Gain at the tone, high-pass and low-pass corners (3 dB under the gain
    at the tone) and phase delay at the tone of an inverting channel whose
    complex response is output over input. Also the corner of the first-order
    high-pass that, with the low-pass corner, gives the channel's phase at
    the band's lower edge (highpass_phase_hz, 0 where the channel lags there
    more than its low-pass explains). The preamp's DC loop holds a low-pass,
    so its response falls below the 3 dB corner faster than a first-order
    high-pass and leads the band far less than one of the same corner."""
    frequency = numpy.real(numpy.asarray(frequency))
    response = numpy.asarray(response, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(response):
        raise BenchError("the AC table is too short or its columns differ in length")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise BenchError("the AC frequencies do not rise")
    if not frequency[0] < tone_hz < frequency[-1]:
        raise BenchError(f"the AC sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not hold {tone_hz:g} Hz")
    if numpy.any(response == 0) or not numpy.all(numpy.isfinite(response)):
        raise BenchError("the AC response holds a zero or a value that is not a number")

    log_frequency = numpy.log10(frequency)
    magnitude_db = 20 * numpy.log10(numpy.abs(response))
    phase = numpy.unwrap(numpy.angle(-response))
    gain_db = float(numpy.interp(math.log10(tone_hz), log_frequency, magnitude_db))
    tone_phase = float(numpy.interp(math.log10(tone_hz), log_frequency, phase))
    tone_phase = (tone_phase + math.pi) % (2 * math.pi) - math.pi
    if abs(tone_phase) > math.pi / 2:
        raise BenchError(f"the channel does not invert at {tone_hz:g} Hz (phase {math.degrees(tone_phase):.1f} deg from inverting)")

    tone_index = int(numpy.searchsorted(frequency, tone_hz))
    highpass = _level_crossing(frequency, magnitude_db, gain_db - 3, tone_index, None)
    lowpass = _level_crossing(frequency, magnitude_db, gain_db - 3, None, tone_index)
    if highpass is None:
        raise BenchError(f"the gain does not fall 3 dB below {tone_hz:g} Hz within the sweep")
    if lowpass is None:
        raise BenchError(f"the gain does not fall 3 dB above {tone_hz:g} Hz within the sweep")
    if not frequency[0] < band_low_hz < tone_hz:
        raise BenchError(f"the AC sweep does not hold the band edge {band_low_hz:g} Hz below the tone")
    edge_phase = float(numpy.interp(math.log10(band_low_hz), log_frequency, phase))
    edge_phase = (edge_phase + math.pi) % (2 * math.pi) - math.pi
    edge_lead = edge_phase + math.atan(band_low_hz / lowpass)
    highpass_phase = band_low_hz * math.tan(edge_lead) if edge_lead > 0 else 0.0
    return {"gain_db": gain_db, "highpass_hz": float(highpass), "lowpass_hz": float(lowpass),
            "highpass_phase_hz": float(highpass_phase),
            "delay_us": -tone_phase / (2 * math.pi * tone_hz) * 1e6}


def read_log_figure(path, name):
    """The one value that a deck printed as "name = value"."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: no such log")
    with open(path, errors="replace") as handle:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", handle.read(), re.M)
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} lines of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{path}: {name} is not finite")
    return value


# ----------------------------------------------------------------------------
# Code readings
# ----------------------------------------------------------------------------

def read_codes(path):
    if not os.path.exists(path):
        raise BenchError(f"{path}: no code record")
    with open(path) as handle:
        lines = handle.read().split()
    try:
        codes = numpy.array([int(line) for line in lines])
    except ValueError as error:
        raise BenchError(f"{path}: unreadable code ({error})") from None
    return codes


def settled(codes, share=0.5, least=100):
    """The last share of a code record."""
    codes = numpy.asarray(codes)
    tail = codes[int(round(len(codes) * (1 - share))):]
    if len(tail) < least:
        raise BenchError(f"{len(tail)} settled codes, fewer than {least}")
    if numpy.any(tail < -128) or numpy.any(tail > 127):
        raise BenchError("a code lies outside -128 to 127")
    return tail


def code_error(codes, target):
    return abs(float(numpy.mean(settled(codes))) - target)


def rms_error(codes, target=0.0):
    tail = settled(codes).astype(float)
    return float(numpy.sqrt(numpy.mean((tail - target) ** 2)))


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def band_noise(count, step, band, vpp, seed):
    """Gaussian noise limited to band (Hz) in the frequency domain and scaled
    so that its peak-to-peak over the record is vpp."""
    spectrum = numpy.fft.rfft(numpy.random.default_rng(seed).standard_normal(count))
    frequency = numpy.fft.rfftfreq(count, step)
    spectrum[(frequency < band[0]) | (frequency > band[1])] = 0
    noise = numpy.fft.irfft(spectrum, count)
    return noise * vpp / (noise.max() - noise.min())


def write_samples(path, values):
    with open(path, "w") as handle:
        handle.write(f"{len(values)}\n")
        numpy.savetxt(handle, values, fmt="%.9e")


# ----------------------------------------------------------------------------
# ngspice decks
# ----------------------------------------------------------------------------

DECK_HEAD = """{title}
.include {header}
.include {netlist}
.include {root}/spice/powder_lag.spice
{options}
Vavdd   AVDD   0       {{vdd}}
Iref    IREF   0       100n
Vrst    RST_S  0       {{dvdd}}
Rrst    RST_S  RST_N   1k
Vtest   TEST_S 0       0
Rtest   TEST_S TEST    1k
Vclk    CLK_S  0       0
Rclk    CLK_S  CLK     1k
Va      SRC_A  0       DC 0 AC 1
Ra      SRC_A  MIC_A   1k
Vb      SRC_B  0       DC 0 AC 1
Rb      SRC_B  MIC_B   1k

Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
Cla     SIGN_A 0       10f
Clb     SIGN_B 0       10f
"""

AC_CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 50 1e-4 1e6
let ha = (v(xdut.outa) - v(xdut.vcmp)) / v(mic_a)
let hb = (v(xdut.outb) - v(xdut.vcmp)) / v(mic_b)
wrdata {folder}/model_ac.txt ha hb
.endc
.end
"""

NOISE_CONTROL = """
.control
set num_threads=1
op
noise v(xdut.outa, xdut.vcmp) Va dec 20 60 500
setplot noise2
let noise_a_uvrms = 1e6 * inoise_total
print noise_a_uvrms
setplot op1
noise v(xdut.outb, xdut.vcmp) Vb dec 20 60 500
setplot noise4
let noise_b_uvrms = 1e6 * inoise_total
print noise_b_uvrms
.endc
.end
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.I | re.M)


def run(command, folder, log, what):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}; see {log}")


def run_deck(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    run(["ngspice", "-b", deck], folder, log, f"ngspice on {deck}")
    with open(log, errors="replace") as handle:
        error = ERROR_LINE.search(handle.read())
    if error:
        raise BenchError(f"ngspice reported an error in {log}: {error.group(0).strip()}")
    return log


def transistor_figures(folder, header, netlist):
    common = {"header": header, "netlist": netlist, "root": ROOT}
    run_deck(folder, "model_ac",
             DECK_HEAD.format(title="powder-lag model parameters, AC response of each channel", options="", **common)
             + AC_CONTROL.format(folder=folder))
    try:
        table = measure.read_table(os.path.join(folder, "model_ac.txt"))
        frequency = measure.column(table, "frequency")
        channels = {name: response_figures(frequency, measure.column(table, f"h{name}")) for name in "ab"}
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None

    # .noise does not run under KLU, which the header selects
    log = run_deck(folder, "model_noise",
                   DECK_HEAD.format(title="powder-lag model parameters, input noise of each channel",
                                    options=".option sparse", **common) + NOISE_CONTROL)
    for name in "ab":
        channels[name]["noise_uvrms"] = read_log_figure(log, f"noise_{name}_uvrms")
    return channels


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

TESTBENCH = r"""`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// model_tb.sv                  front-end model around the loop logic
// ----------------------------------------------------------------------------
// Written into each run folder by model/model_bench.py.

module model_tb;

  parameter real    GAIN_A_DB     = 20.0;
  parameter real    GAIN_B_DB     = 20.0;
  parameter real    HIGHPASS_A_HZ = 0.1;
  parameter real    HIGHPASS_B_HZ = 0.1;
  parameter real    LOWPASS_A_HZ  = 100.0e3;
  parameter real    LOWPASS_B_HZ  = 100.0e3;
  parameter real    OFFSET_A_MV   = 0.0;
  parameter real    OFFSET_B_MV   = 0.0;
  parameter real    NOISE_UVRMS   = 0.0;
  parameter integer SEED          = 1;
  parameter real    STEP_US       = 1.0;

  localparam real STEP_NS = 1000.0;
  localparam real PI      = 3.14159265358979;

  real               mic_a = 0.0;
  real               mic_b = 0.0;
  logic              clk   = 1'b0;
  logic              rst_n = 1'b0;
  logic              test  = 1'b0;
  logic signed [4:0] pdel  = '0;
  logic        [1:0] gsel  = 2'b10;
  logic              sign_a;
  logic              sign_b;
  logic signed [7:0] code;
  logic signed [9:0] acc;

  front_end_model #(
      .GAIN_DB      (GAIN_A_DB),
      .HIGHPASS_HZ  (HIGHPASS_A_HZ),
      .OFFSET_A_MV  (OFFSET_A_MV),
      .OFFSET_B_MV  (OFFSET_B_MV),
      .NOISE_UVRMS  (NOISE_UVRMS),
      .SEED         (SEED),
      .LOWPASS_HZ   (LOWPASS_A_HZ),
      .GAIN_B_DB    (GAIN_B_DB),
      .HIGHPASS_B_HZ(HIGHPASS_B_HZ),
      .LOWPASS_B_HZ (LOWPASS_B_HZ),
      .STEP_US      (STEP_US)
  ) front_end (
      .mic_a, .mic_b, .clk, .test, .sign_a, .sign_b
  );

  pcc_loop loop (
      .clk, .rst_n, .test, .pdel, .gsel, .sign_a, .sign_b, .code, .acc
  );

  always #10000 clk = ~clk;

  // --------------------------------------------------------------------------
  // Run settings
  // --------------------------------------------------------------------------

  string  stimulus;
  string  source_path;
  string  codes_path;
  string  trace_path;
  real    vpp;
  real    tone_hz;
  real    release_us;
  real    length_ms;
  integer setting;
  integer codes_file = 0;
  integer trace_file = 0;
  real    samples [];
  real    sample_step_us;

  function automatic real stimulus_at(input real seconds);
    real    position;
    integer index;
    if (seconds < 0.0) return 0.0;
    if (stimulus == "tone") return 0.5 * vpp * $sin(2.0 * PI * tone_hz * seconds);
    position = seconds * 1.0e6 / sample_step_us;
    index    = $rtoi(position);
    if (index + 1 >= samples.size()) return 0.0;
    return samples[index] + (samples[index + 1] - samples[index]) * (position - index);
  endfunction

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "model_tb: +stimulus missing");
    if (!$value$plusargs("vpp=%f", vpp))           $fatal(1, "model_tb: +vpp missing");
    if (!$value$plusargs("length_ms=%f", length_ms)) $fatal(1, "model_tb: +length_ms missing");
    if (!$value$plusargs("release_us=%f", release_us)) $fatal(1, "model_tb: +release_us missing");
    if ($value$plusargs("test=%d", setting)) test = setting[0];
    if ($value$plusargs("pdel=%d", setting)) pdel = setting[4:0];
    if ($value$plusargs("gsel=%d", setting)) gsel = setting[1:0];
    if (!$value$plusargs("tone_hz=%f", tone_hz)) tone_hz = 150.0;

    if (stimulus == "noise") begin
      integer source;
      integer count;
      if (!$value$plusargs("source=%s", source_path)) $fatal(1, "model_tb: +source missing");
      if (!$value$plusargs("sample_step_us=%f", sample_step_us)) $fatal(1, "model_tb: +sample_step_us missing");
      source = $fopen(source_path, "r");
      if (source == 0) $fatal(1, "model_tb: cannot open %s", source_path);
      if ($fscanf(source, "%d", count) != 1 || count < 2) $fatal(1, "model_tb: %s has no sample count", source_path);
      samples = new[count];
      for (int i = 0; i < count; i++) begin
        real value;
        if ($fscanf(source, "%f", value) != 1) $fatal(1, "model_tb: %s ends at sample %0d", source_path, i);
        samples[i] = value;
      end
      $fclose(source);
    end else if (stimulus != "tone") begin
      $fatal(1, "model_tb: unknown stimulus %s", stimulus);
    end

    if ($value$plusargs("codes=%s", codes_path)) begin
      codes_file = $fopen(codes_path, "w");
      if (codes_file == 0) $fatal(1, "model_tb: cannot write %s", codes_path);
    end
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "model_tb: cannot write %s", trace_path);
      $fdisplay(trace_file, "time mic_a out_a out_b");
    end

    #(release_us * 1000.0);
    rst_n = 1'b1;
    #(length_ms * 1.0e6);
    if (codes_file != 0) $fclose(codes_file);
    if (trace_file != 0) $fclose(trace_file);
    $finish;
  end

  // --------------------------------------------------------------------------
  // Pins
  // --------------------------------------------------------------------------
  // The pins change half a step before the model reads them, to the value of
  // the instant at which it reads them. MIC_B is quiet in test mode.

  initial begin
    real moment;
    real value;
    #(STEP_NS / 2.0);
    forever begin
      moment = ($realtime + STEP_NS / 2.0) * 1.0e-9;
      if (trace_file != 0 && $realtime > release_us * 1000.0)
        $fdisplay(trace_file, "%.9e %.9e %.9e %.9e", moment - STEP_NS * 1.0e-9, mic_a,
                  front_end.out_a, front_end.out_b);
      value = stimulus_at(moment - release_us * 1.0e-6);
      mic_a = value;
      mic_b = test ? 0.0 : value;
      #(STEP_NS);
    end
  end

  // --------------------------------------------------------------------------
  // Code record
  // --------------------------------------------------------------------------
  // The logic moves the code on the falling edge, so it is read on the rising one.

  always @(posedge clk)
    if (rst_n && codes_file != 0) $fdisplay(codes_file, "%0d", code);

endmodule
"""


def compile_model(folder, name, parameters):
    testbench = os.path.join(folder, "model_tb.sv")
    with open(testbench, "w") as handle:
        handle.write(TESTBENCH)
    image = os.path.join(folder, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", image]
    command += [f"-Pmodel_tb.{key}={value}" for key, value in parameters.items()]
    command += [os.path.join(ROOT, "model", name) for name in ("gaussian_pkg.sv", "front_end.sv")]
    command += [os.path.join(ROOT, "rtl", "pcc_loop.sv"), testbench]
    log = os.path.join(folder, f"{name}_build.log")
    run(command, folder, log, "iverilog")
    with open(log, errors="replace") as handle:
        if re.search(r"error", handle.read(), re.I):
            raise BenchError(f"iverilog reported an error; see {log}")
    return image


def run_model(folder, image, name, arguments):
    log = os.path.join(folder, f"{name}.log")
    run(["vvp", "-n", image] + [f"+{key}={value}" for key, value in arguments.items()], folder, log, f"vvp for {name}")
    with open(log, errors="replace") as handle:
        text = handle.read()
    if re.search(r"fatal|error", text, re.I) or "$finish called" not in text:
        raise BenchError(f"the model run {name} did not finish cleanly; see {log}")


def model_parameters(channels, offset_sigma_mv, noise_uvrms):
    """Top parameters of the testbench, as iverilog -P takes them."""
    values = {
        "GAIN_A_DB": channels["a"]["gain_db"], "GAIN_B_DB": channels["b"]["gain_db"],
        "HIGHPASS_A_HZ": channels["a"]["highpass_phase_hz"], "HIGHPASS_B_HZ": channels["b"]["highpass_phase_hz"],
        "LOWPASS_A_HZ": channels["a"]["lowpass_hz"], "LOWPASS_B_HZ": channels["b"]["lowpass_hz"],
        "OFFSET_A_MV": offset_sigma_mv / 2, "OFFSET_B_MV": -offset_sigma_mv / 2,
        "NOISE_UVRMS": noise_uvrms,
    }
    parameters = {key: repr(float(value)) for key, value in values.items()}
    parameters["SEED"] = str(MODEL_SEED)
    parameters["STEP_US"] = repr(MODEL_STEP_US)
    return parameters


def model_delays(folder, parameters):
    """Phase delay of each channel of the model's preamps, from their zero
    crossings on a quiet 150 Hz tone."""
    quiet = dict(parameters, NOISE_UVRMS="0.0", STEP_US="1.0")
    image = compile_model(folder, "model_quiet", quiet)
    trace = os.path.join(folder, "model_delay.txt")
    run_model(folder, image, "model_delay", {"stimulus": "tone", "vpp": 0.02, "tone_hz": TONE_HZ, "test": 0,
                                             "release_us": RELEASE_US, "length_ms": TRACE_MS, "trace": trace})
    try:
        table = measure.read_table(trace)
        time = measure.column(table, "time")
        source = measure.column(table, "mic_a")
        return {name: 1e6 * measure.channel_delay(time, source, measure.column(table, f"out_{name}"), 0.0,
                                                  TRACE_START, 1 / TONE_HZ)
                for name in "ab"}
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def delay_error(model, transistor):
    """Worst distance, over the channels, between the model's phase delay
    and the transistors' one."""
    if set(model) != set(transistor) or not model:
        raise BenchError("the model and the transistors name different channels")
    return max(abs(model[name] - transistor[name]) for name in model)


def model_codes(folder, image, name, arguments):
    codes = os.path.join(folder, f"{name}_codes.txt")
    run_model(folder, image, name, dict(arguments, release_us=RELEASE_US, length_ms=RECORD_MS, codes=codes))
    return read_codes(codes)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in OFFSET_SIGMA_MV:
        raise BenchError(f"no offset sigma for corner {corner}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} = {os.environ[name]} is not a file")
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    os.makedirs(folder, exist_ok=True)
    return corner, folder, os.path.abspath(os.environ["SIGNOFF_HEADER"]), os.path.abspath(os.environ["SIGNOFF_NETLIST"])


def bench():
    corner, folder, header, netlist = environment()
    figures = []

    channels = transistor_figures(folder, header, netlist)
    for name in "ab":
        for key in ("gain_db", "highpass_hz", "lowpass_hz", "delay_us", "noise_uvrms"):
            stem, unit = key.split("_")
            figures.append((f"{stem}_{name}_{unit}", channels[name][key]))
        figures.append((f"highpass_phase_{name}_hz", channels[name]["highpass_phase_hz"]))
    noise_uvrms = max(channels[name]["noise_uvrms"] for name in "ab")
    figures.append(("noise_uvrms", noise_uvrms))
    figures.append(("offset_sigma_mv", OFFSET_SIGMA_MV[corner]))

    parameters = model_parameters(channels, OFFSET_SIGMA_MV[corner], noise_uvrms)
    delays = model_delays(folder, parameters)
    for name in "ab":
        figures.append((f"model_delay_{name}_us", delays[name]))
    figures.append(("delay_error_us", delay_error(delays, {name: channels[name]["delay_us"] for name in "ab"})))

    image = compile_model(folder, "model", parameters)
    for suffix, gsel in (("", 2), ("_g1", 0)):
        for level, vpp in (("", 0.1), ("_20mvpp", 0.02)):
            name = f"testmode{suffix}{level}"
            codes = model_codes(folder, image, name, {"stimulus": "tone", "vpp": vpp, "tone_hz": TONE_HZ,
                                                      "test": 1, "pdel": 10, "gsel": gsel})
            figures.append((f"testmode_code_error{suffix}{level}", code_error(codes, 10)))

    errors = []
    for level, vpp in (("_20mvpp", 0.02), ("_5mvpp", 0.005)):
        source = os.path.join(folder, f"noise{level}.txt")
        count = int(round((RECORD_MS * 1e-3 + 2e-3) / NOISE_STEP_S))
        write_samples(source, band_noise(count, NOISE_STEP_S, NOISE_BAND, vpp, NOISE_SEED))
        codes = model_codes(folder, image, f"tracking{level}", {"stimulus": "noise", "source": source,
                                                                "sample_step_us": NOISE_STEP_S * 1e6, "vpp": vpp,
                                                                "test": 0, "pdel": 0, "gsel": 2})
        errors.append(rms_error(codes))
        figures.append((f"rms_error_codes{level}", errors[-1]))
    figures.append(("rms_error_codes", max(errors)))

    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.append(("cpu_s", sum(part.ru_utime + part.ru_stime for part in usage)))
    return figures


def main():
    try:
        figures = bench()
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model_bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
