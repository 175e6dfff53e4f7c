# ==============================================================================
# vaskor/frontend.py   Front-end transistor measurements for the model
# ==============================================================================
import math
import pathlib
import re
import resource

import numpy

from vaskor import driver, measure, spice

PROJECT  = pathlib.Path(__file__).resolve().parent.parent
UI       = driver.BIT_PERIOD
CHANNELS = {"long": True, "short": False}

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
MAX_STEP        = "1p"
PULSE_LEAD_UI   = 2
PULSE_SPAN_UI   = 10
AC_POINTS       = 2048
AC_SPACING      = 1 / (256 * UI)
AC_LOW          = 10e6
FINE_FACTOR     = 8
KERNEL_LEAD_UI  = 2
KERNEL_SPAN_UI  = 40
SWEEP_PAD_V     = 0.9
SWEEP_STEP_V    = 0.005
STAGE_SWEEP_V   = 0.6
NOISE_START     = 1e6
NOISE_STOP      = 100e9
SETTLE_START    = 0.15e-9
SETTLE_SPAN     = 2.37e-9
SETTLE_BAND     = 0.10
SETTLE_TAIL     = 3
APERTURE_STEP_V = 0.15
APERTURE_SOURCE = 230.0         # LA output resistance at rest, tt
APERTURE_EDGE   = 20e-12
APERTURE_CENTRE = 25e-12
APERTURE_SPAN   = 56e-12
APERTURE_WIDTH  = 1e-12
APERTURE_RUNS   = 8
APERTURE_DRIFT  = 0.1e-12
RING_PERIOD     = 2 * UI
LA_BALANCE_V    = 1e-3

SAMPLER_CLOCKS  = ("0", "0", "hi", "hi")


class FrontEndError(RuntimeError):
    pass


def spice_cpu():
    """CPU seconds of every finished child process, ngspice runs included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _channel(channel):
    if channel not in CHANNELS:
        raise FrontEndError(f"channel must be long or short, got {channel!r}")
    return CHANNELS[channel]


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------
def includes(header, netlist, parents=("ctle", "la"), channel=None):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {PROJECT / 'circuits' / (parent + '.sp')}" for parent in parents]
    if channel:
        lines.append(f".include {PROJECT / 'benches' / 'channels' / f'channel_{channel}.sp'}")
    return lines


def receiver_lines(long_mode, enable="hi"):
    """Termination, bias, CTLE, LA and the four samplers with their clocks held.

    Two samplers have their clock held low and two held high, as the lane's
    ci, cq, cib and cqb sit in the front-end run.
    """
    lines = [
        "vdd   vdd   0  {vdd}",
        "vtt   vtt   0  {vdd}",
        "vhi   hi    0  {vdd}",
        "vref  ref   0  {vdd}",
        "iref  ref   ibias  dc 50u",
        "xterm padp padn vtt 0 rx_term",
        f"xbias ibias {enable} nbias_ctle nbias_la nref vdd 0 bias",
        f"xctle padp padn ctlep ctlen {'hi' if long_mode else '0'} nbias_ctle vdd 0 ctle",
        "xla   ctlep ctlen lap lan nbias_la vdd 0 la",
    ]
    for index, clock in enumerate(SAMPLER_CLOCKS):
        lines.append(f"xs{index}   lap lan {clock} s{index}p s{index}n vdd 0 sampler")
    for node in ("padp", "padn", "ctlep", "ctlen", "lap", "lan", "nbias_ctle", "nbias_la",
                 "nref", "ibias"):
        lines.append(f"cw_{node} {node} 0 {{wire_cap}}")
    return lines


def pulse_source_lines(levels, start, outputs=("txp", "txn"), name="drv"):
    """Bench driver legs that start from a settled level.

    levels holds one value a UI in units of the driver's leg amplitude. The
    first level is the DC level, so the coupling capacitors charge to it and
    the pads start balanced, as after a long run of that level. Source
    resistance, coupling and ramps are the driver's own.
    """
    points = [(0.0, levels[0])]
    level = levels[0]
    for index, new_level in enumerate(levels):
        if new_level != level:
            time = start + index * UI
            points += [(time, level), (time + driver.RAMP_TIME, new_level)]
            level = new_level
    lines = []
    for leg, node, sign in (("p", outputs[0], 1), ("n", outputs[1], -1)):
        pairs = " ".join(f"{time * 1e12:.4f}p {sign * value * driver.LEG_AMPLITUDE:+.5f}"
                         for time, value in points)
        lines += [f"v{name}{leg} {name}_src{leg} 0 PWL({pairs})",
                  f"r{name}{leg} {name}_src{leg} {name}_out{leg} {driver.SOURCE_RESISTANCE:g}",
                  f"c{name}{leg} {name}_out{leg} {node} {driver.COUPLING_CAP:g}"]
    return lines


def transient_lines(stop, saves, raw):
    return [
        ".control",
        f"save {' '.join(saves)}",
        f"tran {MAX_STEP} {stop * 1e12:.1f}p 0 {MAX_STEP}",
        f"write {raw} {' '.join(saves)}",
        ".endc",
        ".end",
    ]


def read_transient(folder, name, stop, vectors):
    """Vectors of a transient raw file, after checking that it reached stop."""
    path = pathlib.Path(folder) / f"{name}.raw"
    if not path.exists():
        raise FrontEndError(f"{path} was not written")
    waves = spice.read_raw(path)
    if "time" not in waves:
        raise FrontEndError(f"{path} holds no time vector")
    end = float(waves["time"][-1])
    if not end >= stop - 0.5e-12:
        raise FrontEndError(f"{path} ends at {end:.4g} s before the stop time {stop:.4g} s, "
                            f"so the run was cut short")
    missing = [vector for vector in vectors if vector not in waves]
    if missing:
        raise FrontEndError(f"{path} lacks {', '.join(missing)}")
    for vector in vectors:
        if not numpy.all(numpy.isfinite(waves[vector])):
            raise FrontEndError(f"{path}: {vector} holds a value that is not finite")
    return waves


def _differential(waves, positive, negative):
    return numpy.real(waves[positive] - waves[negative])


# ------------------------------------------------------------------------------
# Full-swing pulse
# ------------------------------------------------------------------------------
def pulse_response(header, netlist, folder, channel):
    """Transient response to one full-swing bit after a settled run of zeros.

    Returns time from the start of the bit's ramp at the driver and the
    differential pad, CTLE output and sampler input, less their values
    before the bit.
    """
    long_mode = _channel(channel)
    start = PULSE_LEAD_UI * UI
    stop = PULSE_SPAN_UI * UI

    # The run ends 8 UI after the bit, well past the main cursor, because the
    # pulse serves only the LA delay fit and the peak that checks the model.
    # Runs of 28 UI (long) and 20 UI (short) gave the same delays and peaks.
    levels = [-1] * PULSE_LEAD_UI + [1] + [-1] * (PULSE_SPAN_UI - PULSE_LEAD_UI - 1)
    name = f"pulse_{channel}"

    lines = [f"vaskor front end, full-swing pulse over the {channel} channel"]
    lines += includes(header, netlist, channel=channel)
    lines += pulse_source_lines(levels, start)
    lines += [f"xchannel txp txn padp padn 0 channel_{channel}"]
    lines += receiver_lines(long_mode)
    saves = ["v(padp)", "v(padn)", "v(ctlep)", "v(ctlen)", "v(lap)", "v(lan)"]
    lines += transient_lines(stop, saves, f"{name}.raw")
    spice.run("\n".join(lines), folder, name)
    waves = read_transient(folder, name, stop, saves)

    t = waves["time"]
    result = {"t": t - start}
    for key, (positive, negative) in (("pad", ("v(padp)", "v(padn)")),
                                      ("ctle", ("v(ctlep)", "v(ctlen)")),
                                      ("la", ("v(lap)", "v(lan)"))):
        value = _differential(waves, positive, negative)
        result[key] = value - numpy.interp(start, t, value)
    return result


# ------------------------------------------------------------------------------
# Small-signal pulse from an AC sweep
# ------------------------------------------------------------------------------
def symbol_spectrum(frequency):
    """Spectrum of one +1 symbol of the driver, open-circuit differential volts.

    The leg swings LEG_AMPLITUDE for one UI with linear ramps of RAMP_TIME, so
    the pulse is a UI-wide rectangle smoothed by a RAMP_TIME box.
    """
    amplitude = 2 * driver.LEG_AMPLITUDE
    ramp = driver.RAMP_TIME
    return (amplitude * UI * numpy.sinc(frequency * UI) * numpy.sinc(frequency * ramp)
            * numpy.exp(-1j * numpy.pi * frequency * (UI + ramp)))


def impulse_to_symbol(frequency, transfer, fine=FINE_FACTOR):
    """Symbol response on a uniform grid from a transfer on a uniform frequency grid.

    frequency must run from 0 in equal steps. The response repeats with the
    period 1 / step, so the step must be small enough for the tail to die out.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    transfer = numpy.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 8 or frequency.size != transfer.size:
        raise FrontEndError("the AC sweep must hold matching frequency and transfer vectors")
    if not numpy.all(numpy.isfinite(transfer)):
        raise FrontEndError("the AC transfer holds a value that is not finite")
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or step <= 0 or not numpy.allclose(numpy.diff(frequency), step,
                                                            rtol=1e-6, atol=0):
        raise FrontEndError("the AC sweep must start at 0 Hz in equal steps")
    spectrum = transfer * symbol_spectrum(frequency)
    count = 2 * (frequency.size - 1) * fine
    dt = 1 / (step * count)
    response = numpy.fft.irfft(spectrum, count) / dt
    return numpy.arange(count) * dt, response


def small_signal_pulse(header, netlist, folder, channel):
    """Symbol responses of the front end linearised at its operating point.

    An AC sweep from the driver through the channel gives the transfer to the
    pad, the first CTLE stage's output (mid), the CTLE output and the sampler
    input, and its product with the driver's symbol spectrum gives the
    response to one +1 symbol from a balanced line. Returns time from the
    start of the bit's ramp, the four responses, and the second stage's own
    impulse response as kernel_t and kernel (see stage_kernel).
    """
    long_mode = _channel(channel)
    name = f"ac_{channel}"
    top = AC_POINTS * AC_SPACING
    lines = [f"vaskor front end, small-signal transfer over the {channel} channel"]
    lines += includes(header, netlist, channel=channel)
    lines += [
        "vsrcp srcp 0 dc 0 ac 0.5",
        "vsrcn srcn 0 dc 0 ac 0.5 180",
        f"rsrcp srcp outp {driver.SOURCE_RESISTANCE:g}",
        f"rsrcn srcn outn {driver.SOURCE_RESISTANCE:g}",
        f"csrcp outp txp {driver.COUPLING_CAP:g}",
        f"csrcn outn txn {driver.COUPLING_CAP:g}",
        f"xchannel txp txn padp padn 0 channel_{channel}",
    ]
    lines += receiver_lines(long_mode)
    lines += [
        ".control",
        f"ac lin {AC_POINTS} {AC_SPACING:.12e} {top:.12e}",
        "let pad = v(padp) - v(padn)",
        "let mid = v(xctle.midp) - v(xctle.midn)",
        "let ctle = v(ctlep) - v(ctlen)",
        "let la = v(lap) - v(lan)",
        f"write {name}.raw pad mid ctle la",
        f"ac lin 1 {AC_LOW:g} {AC_LOW:g}",
        "let pad = v(padp) - v(padn)",
        "let mid = v(xctle.midp) - v(xctle.midn)",
        "let ctle = v(ctlep) - v(ctlen)",
        "let la = v(lap) - v(lan)",
        f"write {name}_low.raw pad mid ctle la",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(lines), folder, name)

    sweep = _ac_plot(pathlib.Path(folder) / f"{name}.raw", AC_POINTS)
    low = _ac_plot(pathlib.Path(folder) / f"{name}_low.raw", 1)
    frequency = numpy.concatenate(([0.0], sweep["frequency"]))
    transfers = {key: numpy.concatenate((low[key][:1], sweep[key]))
                 for key in ("pad", "mid", "ctle", "la")}
    result = {}
    for key, transfer in transfers.items():
        t, result[key] = impulse_to_symbol(frequency, transfer)
    result["t"] = t
    second = transfers["ctle"] / transfers["mid"]
    result["kernel_t"], result["kernel"] = stage_kernel(frequency, second)
    result["dc_gain"] = {key: float(numpy.real(low[key][0])) for key in transfers}
    return result


def stage_kernel(frequency, transfer, fine=FINE_FACTOR):
    """Impulse response times the grid step, from KERNEL_LEAD_UI before zero on.

    The grid is the one impulse_to_symbol gives for the same sweep, and the
    lags before zero hold the ringing that the inverse FFT wraps to the end.
    """
    transfer = numpy.asarray(transfer, dtype=complex)
    if not numpy.all(numpy.isfinite(transfer)):
        raise FrontEndError("the stage transfer holds a value that is not finite")
    step = frequency[1] - frequency[0]
    count = 2 * (frequency.size - 1) * fine
    dt = 1 / (step * count)
    response = numpy.fft.irfft(transfer, count)
    lead = int(round(KERNEL_LEAD_UI * UI / dt))
    span = int(round(KERNEL_SPAN_UI * UI / dt))
    kernel = numpy.concatenate((response[count - lead:], response[:span]))
    return (numpy.arange(kernel.size) - lead) * dt, kernel


def _ac_plot(path, points):
    if not path.exists():
        raise FrontEndError(f"{path} was not written")
    plot = spice.read_raw(path)
    for key in ("frequency", "pad", "mid", "ctle", "la"):
        if key not in plot:
            raise FrontEndError(f"{path} lacks {key}")
        if plot[key].size != points:
            raise FrontEndError(f"{path}: {key} has {plot[key].size} points, not {points}")
        if not numpy.all(numpy.isfinite(plot[key])):
            raise FrontEndError(f"{path}: {key} holds a value that is not finite")
    plot["frequency"] = numpy.real(plot["frequency"])
    return plot


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------
def static_transfer(header, netlist, folder, channel):
    """DC sweep of the differential pad voltage through both CTLE stages and the LA.

    Each pad is driven through the driver's 50 ohm from a source at vdd plus
    or minus half the differential, so the termination halves it as it does
    the driver. Returns pad, mid (first stage output), ctle and la arrays
    sorted by pad voltage, and mid_alone and ctle_alone sorted by mid_alone:
    a copy of the second stage driven on its own over STAGE_SWEEP_V at the
    first stage's output common mode. The copy reaches the inputs that the
    second stage's peaking asks for, which the first stage can't give
    statically.
    """
    long_mode = _channel(channel)
    name = f"dc_{channel}"
    source = 2 * SWEEP_PAD_V
    lines = [f"vaskor front end, static transfer in {channel} mode"]
    lines += includes(header, netlist)
    lines += [
        "vsweep sweep 0 dc 0",
        "bsrcp srcp 0 v = {vdd} + v(sweep) / 2",
        "bsrcn srcn 0 v = {vdd} - v(sweep) / 2",
        f"rsrcp srcp padp {driver.SOURCE_RESISTANCE:g}",
        f"rsrcn srcn padn {driver.SOURCE_RESISTANCE:g}",
    ]
    lines += receiver_lines(long_mode)
    lines += [
        "* second stage alone, at the first stage's output common mode",
        "vcm   cm    0  dc 0",
        f"balonep alonep 0 v = v(cm) + v(sweep) * {STAGE_SWEEP_V / source / 2:.6g}",
        f"balonen alonen 0 v = v(cm) - v(sweep) * {STAGE_SWEEP_V / source / 2:.6g}",
        f"xalone alonep alonen aloneop aloneon {'hi' if long_mode else '0'} nbias_ctle vdd 0 "
        f"ctle_stage",
        ".control",
        "op",
        "let common = (v(xctle.midp) + v(xctle.midn)) / 2",
        "alter vcm dc = $&common",
        f"dc vsweep {-source:g} {source:g} {2 * SWEEP_STEP_V:g}",
        "let pad = v(padp) - v(padn)",
        "let mid = v(xctle.midp) - v(xctle.midn)",
        "let ctle = v(ctlep) - v(ctlen)",
        "let la = v(lap) - v(lan)",
        "let mid_alone = v(alonep) - v(alonen)",
        "let ctle_alone = v(aloneop) - v(aloneon)",
        f"write {name}.raw pad mid ctle la mid_alone ctle_alone",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(lines), folder, name)
    path = pathlib.Path(folder) / f"{name}.raw"
    if not path.exists():
        raise FrontEndError(f"{path} was not written")
    plot = spice.read_raw(path)
    result = {}
    for key in ("pad", "mid", "ctle", "la", "mid_alone", "ctle_alone"):
        if key not in plot:
            raise FrontEndError(f"{path} lacks {key}")
        result[key] = numpy.real(plot[key])
        if not numpy.all(numpy.isfinite(result[key])):
            raise FrontEndError(f"{path}: {key} holds a value that is not finite")
    order = numpy.argsort(result["pad"])
    alone = numpy.argsort(result["mid_alone"])
    result = {key: value[alone if key.endswith("_alone") else order]
              for key, value in result.items()}
    if result["pad"][0] > -0.8 * SWEEP_PAD_V or result["pad"][-1] < 0.8 * SWEEP_PAD_V:
        raise FrontEndError(f"{path}: the sweep covers {result['pad'][0]:.3f} to "
                            f"{result['pad'][-1]:.3f} V at the pad")
    if result["mid_alone"][0] > -0.8 * STAGE_SWEEP_V or \
            result["mid_alone"][-1] < 0.8 * STAGE_SWEEP_V:
        raise FrontEndError(f"{path}: the second stage alone was swept over "
                            f"{result['mid_alone'][0]:.3f} to {result['mid_alone'][-1]:.3f} V")
    return result


# ------------------------------------------------------------------------------
# LA figures
# ------------------------------------------------------------------------------
def la_figures(static, pulse, search_ps=40):
    """Small-signal gain, limited swing and delay of the LA.

    Gain and limit come from the static transfer of CTLE output to sampler
    input. The delay is the shift of the CTLE output through that transfer
    that best matches the sampler input in the full-swing pulse, to 0.5 ps.
    """
    ctle = numpy.asarray(static["ctle"], dtype=float)
    la = numpy.asarray(static["la"], dtype=float)
    order = numpy.argsort(ctle)
    ctle, la = ctle[order], la[order]
    if numpy.any(numpy.diff(ctle) <= 0):
        raise FrontEndError("the CTLE output does not rise through the static sweep")
    slope = numpy.gradient(la, ctle)
    gain = float(numpy.interp(0.0, ctle, slope))
    limit = float(0.5 * (la[-1] - la[0]))
    if not gain > 1 or not limit > 0:
        raise FrontEndError(f"LA gain {gain:.3g} and limit {limit:.3g} V are not those of an "
                            f"amplifier")

    t = numpy.asarray(pulse["t"], dtype=float)
    best = None
    for delay in numpy.arange(0.0, search_ps + 0.25, 0.5) * 1e-12:
        shifted = numpy.interp(t - delay, t, pulse["ctle"])
        error = float(numpy.sqrt(numpy.mean((numpy.interp(shifted, ctle, la) - pulse["la"]) ** 2)))
        if best is None or error < best[0]:
            best = (error, delay)
    if best[1] >= search_ps * 1e-12:
        raise FrontEndError(f"the LA delay lies at the end of the {search_ps} ps search")
    return {"gain": gain, "limit_v": limit, "delay_s": float(best[1]), "fit_rms_v": best[0]}


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
SOLVER_LINE = re.compile(r"using\s+(\S+).*direct linear solver", re.IGNORECASE)


def check_solver(log, name="the log"):
    """Fail unless every solver line of an ngspice log names Sparse, not KLU."""
    solvers = {match.group(1).lower() for match in map(SOLVER_LINE.search, log.splitlines())
               if match}
    if not solvers:
        raise FrontEndError(f"{name} names no linear solver, so KLU can't be ruled out")
    if any("klu" in solver for solver in solvers):
        raise FrontEndError(f"{name} shows the KLU solver, which breaks .noise")


def noise(header, netlist, folder, channel):
    """rms noise at the CTLE output and at the sampler input, and input-referred.

    The line is the driver's two 50 ohm legs with the channel left out. The
    noise is integrated from NOISE_START to NOISE_STOP. KLU gives wrong .noise
    results, so the deck selects the Sparse solver and the log is checked.
    """
    long_mode = _channel(channel)
    name = f"noise_{channel}"
    lines = [f"vaskor front end, noise in {channel} mode"]
    lines += includes(header, netlist)
    lines += [
        ".options sparse",
        "vsource srcp srcn dc 0 ac 1",
        f"rsrcp srcp padp {driver.SOURCE_RESISTANCE:g}",
        f"rsrcn srcn padn {driver.SOURCE_RESISTANCE:g}",
    ]
    lines += receiver_lines(long_mode)
    lines += [".control"]
    for node, (positive, negative) in (("ctle", ("ctlep", "ctlen")), ("la", ("lap", "lan"))):
        lines += [
            f"noise v({positive},{negative}) vsource dec 20 {NOISE_START:g} {NOISE_STOP:g}",
            f"let {node}_out = onoise_total",
            f"let {node}_in = inoise_total",
            f'echo "noise_{node}_out = $&{node}_out"',
            f'echo "noise_{node}_in = $&{node}_in"',
        ]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder, name)

    check_solver(log, f"{name}.log")
    values = spice.require(log, ["noise_ctle_out", "noise_ctle_in", "noise_la_out", "noise_la_in"])
    for key, value in values.items():
        if not value > 0:
            raise FrontEndError(f"{key} = {value} is not a positive noise voltage")
    return {"ctle_v": values["noise_ctle_out"], "la_v": values["noise_la_out"],
            "input_v": values["noise_ctle_in"]}


# ------------------------------------------------------------------------------
# Bias settling
# ------------------------------------------------------------------------------
def settle_time(t, v, start, window=2 * UI, band=SETTLE_BAND, tail=SETTLE_TAIL):
    """Time after start from which the swing of v stays within band of its final value.

    The swing of each window is the largest |v| in it, so a window must hold
    a transition of the pattern. The final swing is the mean of the last tail
    windows, which must themselves agree within a quarter of band.
    """
    try:
        t, v = measure.waveform(t, v)
    except ValueError as error:
        raise FrontEndError(f"the settling waveform: {error}") from None
    edges = numpy.arange(start, t[-1] + 1e-18, window)
    if edges.size < 2 * tail + 2:
        raise FrontEndError(f"the run holds {edges.size - 1} windows after the enable, "
                            f"{2 * tail + 1} are needed")
    index = numpy.searchsorted(t, edges)
    swing = numpy.array([numpy.abs(v[low:high]).max() if high > low else 0.0
                         for low, high in zip(index[:-1], index[1:])])
    final = swing[-tail:].mean()
    if not final > 0:
        raise FrontEndError("the output has no swing at the end of the run")
    if numpy.abs(swing[-tail:] - final).max() > 0.25 * band * final:
        raise FrontEndError("the swing is still moving at the end of the run")
    outside = numpy.nonzero(numpy.abs(swing - final) > band * final)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= swing.size - tail:
        raise FrontEndError("the swing settles only in the last windows of the run")
    return float(edges[outside[-1] + 1] - start)


def bias_settle(header, netlist, folder):
    """rx_en rising to CTLE and LA outputs within 10% of their final swing, in seconds.

    The driver sends 1100 repeated into the pads with no channel, in long
    mode, and rx_en rises with a 20 ps edge through 100 ohm.
    """
    name = "bias_settle"

    # Ten 2 UI windows follow rx_en. The swing may take seven to settle, and
    # the last three give its final value. Every corner settled within five.
    stop = SETTLE_START + SETTLE_SPAN
    bits = [1, 1, 0, 0] * int(math.ceil(stop / (4 * UI)) + 1)
    ramp = driver.EDGE_TIME / 0.8
    lines = ["vaskor front end, bias settling after rx_en rises"]
    lines += includes(header, netlist)
    lines += driver.driver_lines(bits, outputs=("padp", "padn"))
    lines += [f"ven en_src 0 PWL(0 0 {SETTLE_START * 1e12:.3f}p 0 "
              f"{(SETTLE_START + ramp) * 1e12:.3f}p {{vdd}})",
              "ren en_src en 100",
              "cw_en en 0 {wire_cap}"]
    lines += receiver_lines(True, enable="en")
    saves = ["v(ctlep)", "v(ctlen)", "v(lap)", "v(lan)"]
    lines += transient_lines(stop, saves, f"{name}.raw")
    spice.run("\n".join(lines), folder, name)
    waves = read_transient(folder, name, stop, saves)

    t = waves["time"]
    enable = SETTLE_START + ramp / 2
    ctle = settle_time(t, _differential(waves, "v(ctlep)", "v(ctlen)"), enable)
    la = settle_time(t, _differential(waves, "v(lap)", "v(lan)"), enable)
    return max(ctle, la), {"ctle_s": ctle, "la_s": la}


# ------------------------------------------------------------------------------
# LA output common mode
# ------------------------------------------------------------------------------
def rest_deck(header, netlist, raw):
    """Operating point of rx_term, bias, CTLE in long mode, LA and four samplers, pads at rest."""
    lines = ["vaskor front end operating point"] + includes(header, netlist)
    lines += receiver_lines(long_mode=True)
    lines += [".control", "op", f"write {raw} v(lap) v(lan)", ".endc", ".end"]
    return "\n".join(lines)


def common_mode(point, vdd):
    """The LA's output common mode and split, in volts, from its operating point."""
    levels = {}
    for name in ("v(lap)", "v(lan)"):
        values = numpy.atleast_1d(point.get(name, []))
        if values.size != 1:
            raise FrontEndError(f"the front end's operating point holds {values.size} values "
                                f"of {name}, not one")
        levels[name] = float(numpy.real(values[0]))
        if not 0 < levels[name] < vdd:
            raise FrontEndError(f"{name} of the front end at rest is {levels[name]!r} V, outside "
                                f"the supply of {vdd:g} V")
    split = levels["v(lap)"] - levels["v(lan)"]
    if abs(split) > LA_BALANCE_V:
        raise FrontEndError(f"the LA outputs sit {split * 1e3:+.3f} mV apart at rest, more than "
                            f"{LA_BALANCE_V * 1e3:g} mV")
    return 0.5 * (levels["v(lap)"] + levels["v(lan)"]), split


def la_common_mode(header, netlist, folder, vdd):
    """(common mode, split) of the LA outputs at rest, from one operating point."""
    name = "la_common_mode"
    spice.run(rest_deck(header, netlist, f"{name}.raw"), folder, name)
    path = pathlib.Path(folder) / f"{name}.raw"
    if not path.exists():
        raise FrontEndError(f"{path} was not written")
    return common_mode(spice.read_raw(path), vdd)


# ------------------------------------------------------------------------------
# Sampler aperture
# ------------------------------------------------------------------------------
DIRECTIONS = {"rise": 1, "fall": -1}


def aperture_deck(header, netlist, steps, raw, common, nodeset=()):
    """One clock cycle of two samplers at the LA's output common mode, one input step each.

    The rise sampler's input steps from negative to positive and the fall
    sampler's the other way, each crossing zero steps[direction] after the
    ring source's 50% rising point. Both inputs and the quiet spare's sit at
    common (volts). The clock is a ring-swing source through clk_buf with the
    sampler bench's retiming and divider load. nodeset holds .nodeset lines,
    and without them the run saves every node for operating_point(). Returns
    the deck, its stop time, the source's 50% point and the vectors saved.
    """
    swing = 0.45
    start = 50e-12
    source_edge = start + 10e-12

    # The samplers decide on the first clock edge after the operating point,
    # so a run holds one cycle. At tt the first edge gave 1.72 ps and the
    # third 1.56 ps, each bisected to 0.25 ps or less.
    stop = source_edge + RING_PERIOD / 2
    level = APERTURE_STEP_V / 2
    half_ramp = APERTURE_EDGE / 0.8 / 2

    # The ring sources sit at their mean level before the first edge, so the
    # clock buffers' coupling capacitors start charged as in steady state. The
    # clock pins are held apart for the operating point only, because the
    # buffers sit at their trip point there and Newton does not converge.
    clock = [(0.0, swing / 2), (start - 20e-12, swing / 2)]
    for cycle in range(2):
        rise = start + cycle * RING_PERIOD
        clock += [(rise, 0.0), (rise + 20e-12, swing),
                  (rise + RING_PERIOD / 2, swing), (rise + RING_PERIOD / 2 + 20e-12, 0.0)]
    ring = " ".join(f"{time * 1e12:.4f}p {value:.4f}" for time, value in clock)
    ringb = " ".join(f"{time * 1e12:.4f}p {swing - value:.4f}" for time, value in clock)

    lines = ["vaskor sampler aperture"]
    lines += includes(header, netlist, parents=())
    lines += [
        "vdd     vdd    0  {vdd}",
        f"vring   ringi  0  PWL({ring})",
        f"vringb  ringib 0  PWL({ringb})",
        "rring   ringi  ringr  500",
        "rringb  ringib ringbr 500",
        "xbuf    ringr  clk  vdd 0 clk_buf",
        "xbufb   ringbr clkb vdd 0 clk_buf",
        ".ic v(clk)=0 v(clkb)={vdd}",
    ]

    # Samplers under test
    saves = ["v(clk)"]
    for direction, sign in DIRECTIONS.items():
        centre = source_edge + steps[direction]
        points = [(0.0, -sign * level), (centre - half_ramp, -sign * level),
                  (centre + half_ramp, sign * level)]
        wave = " ".join(f"{time * 1e12:.4f}p {value:+.5f}" for time, value in points)
        lines += [
            f"v{direction}  {direction}_d 0 PWL({wave})",
            f"b{direction}p {direction}_srcp 0 v = {common:.6f} + v({direction}_d) / 2",
            f"b{direction}n {direction}_srcn 0 v = {common:.6f} - v({direction}_d) / 2",
            f"r{direction}p {direction}_srcp {direction}_inp {{{APERTURE_SOURCE:g}*res_scale}}",
            f"r{direction}n {direction}_srcn {direction}_inn {{{APERTURE_SOURCE:g}*res_scale}}",
            f"x{direction} {direction}_inp {direction}_inn clk {direction}_outp {direction}_outn "
            f"vdd 0 sampler",
            f"xretime_{direction} {direction}_outp clkb clk {direction}_retimed vdd 0 cmos_latch",
        ]
        for node in ("inp", "inn", "outp", "outn", "retimed"):
            lines.append(f"cw_{direction}_{node} {direction}_{node} 0 {{wire_cap}}")
        saves += [f"v({direction}_inp)", f"v({direction}_inn)", f"v({direction}_outp)",
                  f"v({direction}_outn)"]

    # The second retiming latch takes the place of a retiming pin of the
    # sampler bench's load, and the spare on clkb gets a quiet input of its
    # own, so both samplers see the same load. Sharing the rise sampler's
    # input with the spare moved that sampler's bracket by 0.1 ps at tt.
    lines += [
        "xpd1    0 clk  clkb pd1   vdd 0 cmos_latch",
        "xpd2    0 clk  clkb pd2   vdd 0 cmos_latch",
        "xpd3    0 clk  clkb pd3   vdd 0 cmos_latch",
        "xpd4    0 clk  clkb pd4   vdd 0 cmos_latch",
        "xdiv1   0 clk  clkb div1  vdd 0 cmos_latch",
        "xdiv2   0 clk  clkb div2  vdd 0 cmos_latch",
        "xdiv3   0 clkb clk  div3  vdd 0 cmos_latch size=4",
        "xdiv4   0 clkb clk  div4  vdd 0 cmos_latch size=4",
        f"vquiet  quiet  0  {common:.6f}",
        f"rquietp quiet quietp {{{APERTURE_SOURCE:g}*res_scale}}",
        f"rquietn quiet quietn {{{APERTURE_SOURCE:g}*res_scale}}",
        "xspareb quietp quietn clkb sparebp sparebn vdd 0 sampler",
    ]
    for node in ("ringr", "ringbr", "clk", "clkb"):
        lines.append(f"cw_{node} {node} 0 {{wire_cap}}")
    lines += list(nodeset)
    lines += transient_lines(stop, saves if nodeset else ["all"], raw)
    return "\n".join(lines), stop, source_edge, saves


def operating_point(waves):
    """.nodeset lines for every node voltage at the first time point of a run.

    The aperture runs share one operating point, which otherwise costs each
    run a gmin stepping of about 275 iterations.
    """
    lines = [f".nodeset {name}={numpy.real(values[0]):.9g}" for name, values in waves.items()
             if name.startswith("v(") and "#" not in name]
    if len(lines) < 10:
        raise FrontEndError(f"the first aperture run saved {len(lines)} node voltages, "
                            f"not the whole circuit")
    return lines


def clock_edge(t, clk, vdd, after):
    """First rising 50% crossing of the clock after a time."""
    edges = measure.crossings(t, numpy.real(clk), vdd / 2, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise FrontEndError(f"the clock does not rise after {after * 1e12:.1f} ps")
    return float(edges[0])


def aperture_trial(t, diff, out, edge, sign):
    """Input crossing less clock edge, and whether the step's new sign won.

    The decision is read at the end of the run, which must leave the
    sampler a quarter of a ring period after its edge.
    """
    t = numpy.asarray(t, dtype=float)
    crossings = measure.crossings(t, numpy.real(diff), 0.0, "both")
    if crossings.size != 1:
        raise FrontEndError(f"the sampler input crosses zero {crossings.size} times, not once")
    if t[-1] - edge < RING_PERIOD / 4:
        raise FrontEndError(f"the run ends {(t[-1] - edge) * 1e12:.1f} ps after the clock edge, "
                            f"too soon to read the decision")
    return float(crossings[0] - edge), bool(sign * numpy.real(out[-1]) > 0)


def aperture(header, netlist, folder, vdd, common, width=APERTURE_WIDTH, runs=APERTURE_RUNS):
    """Sampler decision instant after its clock's 50% rising crossing, in seconds.

    The sampler inputs sit at common, the LA's output common mode. Each run
    bisects the rise and fall brackets, which start as APERTURE_SPAN about
    APERTURE_CENTRE after the ring source's edge, and the first run's clock
    edge turns them into times after the clock edge. The runs stop once both
    brackets are width or less, and fail after runs. Both ends of each
    bracket must come from trials. The result is the mean of the two
    brackets' midpoints.
    """
    common = measure.number(common, "common", error=FrontEndError)
    if not 0 < common < vdd:
        raise FrontEndError(f"the sampler input common mode {common!r} V lies outside the "
                            f"supply of {vdd:g} V")
    folder = pathlib.Path(folder)
    earliest = APERTURE_CENTRE - APERTURE_SPAN / 2
    brackets = {direction: [earliest, earliest + APERTURE_SPAN] for direction in DIRECTIONS}
    found = {direction: [False, False] for direction in DIRECTIONS}
    delay, nodeset = 0.0, ()
    for run in range(runs):
        if max(high - low for low, high in brackets.values()) <= width:
            break
        steps = {direction: 0.5 * sum(bracket) + delay for direction, bracket in brackets.items()}
        name = f"aperture_{run}"
        deck, stop, source_edge, saves = aperture_deck(header, netlist, steps, f"{name}.raw",
                                                       common, nodeset)
        spice.run(deck, folder, name)
        waves = read_transient(folder, name, stop, saves)
        edge = clock_edge(waves["time"], waves["v(clk)"], vdd, source_edge)

        # Later runs start from the first run's operating point, so their
        # clock must be the first run's to well within the bracket.
        if run == 0:
            nodeset = operating_point(waves)
            delay = edge - source_edge
            for bracket in brackets.values():
                bracket[0] -= delay
                bracket[1] -= delay
        elif abs(edge - source_edge - delay) > APERTURE_DRIFT:
            raise FrontEndError(f"aperture run {run} has its clock edge "
                                f"{(edge - source_edge - delay) * 1e12:+.3f} ps from the first run")

        for direction, sign in DIRECTIONS.items():
            diff = waves[f"v({direction}_inp)"] - waves[f"v({direction}_inn)"]
            out = waves[f"v({direction}_outp)"] - waves[f"v({direction}_outn)"]
            offset, won = aperture_trial(waves["time"], diff, out, edge, sign)
            bracket = brackets[direction]
            if not bracket[0] < offset < bracket[1]:
                raise FrontEndError(f"aperture run {run} put the {direction} step at "
                                    f"{offset * 1e12:.2f} ps, outside its bracket")
            bracket[0 if won else 1] = offset
            found[direction][0 if won else 1] = True

    resolution = max(high - low for low, high in brackets.values())
    if resolution > width:
        raise FrontEndError(f"{runs} aperture runs left a bracket of {resolution * 1e12:.2f} ps")
    for direction, (early, late) in found.items():
        if not early or not late:
            raise FrontEndError(f"the {direction} steps do not bracket the decision instant "
                                f"within {APERTURE_SPAN * 1e12:.0f} ps of "
                                f"{APERTURE_CENTRE * 1e12:.0f} ps after the ring source's edge")
    middles = {direction: 0.5 * sum(bracket) for direction, bracket in brackets.items()}
    return float(numpy.mean(list(middles.values()))), {"rise_s": middles["rise"],
                                                       "fall_s": middles["fall"],
                                                       "resolution_s": resolution}
