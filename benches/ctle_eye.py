#!/usr/bin/env python3
# ==============================================================================
# ctle_eye.py   CTLE output eye, transistors against the model
# ==============================================================================
import pathlib
import sys

import numpy

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from vaskor import bench, driver, eye, frontend, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
UI            = driver.BIT_PERIOD
CHANNEL       = "long"
LEAD_BITS     = 4
COMPARED_BITS = 127
MAX_DELAY     = 4
SOURCE_START  = 50e-12
SENT_BITS     = LEAD_BITS + COMPARED_BITS + MAX_DELAY + 1


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------
def transistor_run(env, bits):
    """CTLE output for the bits over the long channel in long mode."""
    name = "prbs_long"
    stop = SOURCE_START + len(bits) * UI
    lines = ["vaskor ctle_eye, PRBS7 over the long channel in long mode"]
    lines += frontend.includes(env["header"], env["netlist"], channel=CHANNEL)
    lines += driver.driver_lines(bits, start_delay=SOURCE_START, outputs=("txp", "txn"))
    lines += [f"xchannel txp txn padp padn 0 channel_{CHANNEL}"]
    lines += frontend.receiver_lines(long_mode=True)
    saves = ["v(ctlep)", "v(ctlen)"]
    lines += frontend.transient_lines(stop, saves, f"{name}.raw")

    before = frontend.spice_cpu()
    spice.run("\n".join(lines), env["folder"], name)
    waves = frontend.read_transient(env["folder"], name, stop, saves)
    print(f"transistor run: {len(bits)} bits, {frontend.spice_cpu() - before:.1f} CPU s")
    return waves["time"], numpy.real(waves["v(ctlep)"] - waves["v(ctlen)"])


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def model_run(env, bits, t):
    """Model CTLE output at the transistor run's time points, noise off."""
    before = frontend.spice_cpu()
    linear = frontend.small_signal_pulse(env["header"], env["netlist"], env["folder"], CHANNEL)
    static = frontend.static_transfer(env["header"], env["netlist"], env["folder"], CHANNEL)

    # Only the CTLE output is compared here, so the LA delay plays no part.
    model = eye.FrontEndModel(linear["t"], linear["mid"], linear["kernel_t"], linear["kernel"],
                              static, la_delay_s=0.0)
    print(f"model pieces: small-signal pulse and static transfer, "
          f"{frontend.spice_cpu() - before:.1f} CPU s, DC gain {model.gain:.3f}")
    return model.ctle(bits, t - SOURCE_START)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    env = bench.environment("ctle_eye")
    env["folder"].mkdir(parents=True, exist_ok=True)
    bits = driver.prbs7(SENT_BITS)
    compared = bits[LEAD_BITS:LEAD_BITS + COMPARED_BITS]
    t_first = SOURCE_START + LEAD_BITS * UI

    t, transistors = transistor_run(env, bits)
    model = model_run(env, bits, t)

    measured = eye.eye_height(t, transistors, compared, t_first, max_delay=MAX_DELAY)
    predicted = eye.eye_height(t, model, compared, t_first, max_delay=MAX_DELAY)
    if not measured[0] > 0:
        raise bench.BenchError(f"the transistor eye is closed ({measured[0] * 1e3:.1f} mV), "
                               f"so the model error has no meaning")
    error = 100 * abs(predicted[0] - measured[0]) / measured[0]
    numpy.savez(env["folder"] / "ctle_eye.npz", t=t, transistors=transistors, model=model,
                bits=numpy.array(bits), t_first=t_first, ui=UI)

    print(f"{env['corner']}: {COMPARED_BITS} PRBS7 bits compared, noise off")
    print(f"transistors (schematic): {measured[0] * 1e3:.1f} mVppd at phase {measured[1]:.3f} UI, "
          f"delay {measured[2]} UI")
    print(f"model: {predicted[0] * 1e3:.1f} mVppd at phase {predicted[1]:.3f} UI, "
          f"delay {predicted[2]} UI")
    print(f"eye_height_mv = {measured[0] * 1e3:.2f}")
    print(f"model_eye_mv = {predicted[0] * 1e3:.2f}")
    print(f"eye_error_pct = {error:.2f}")


if __name__ == "__main__":
    bench.run(main, "ctle_eye", errors=(frontend.FrontEndError,))
