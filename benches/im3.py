from kokab import bench, devices, ngspice

TONES = (3e6, 4e6)
LEVEL_VPPD = 0.4     # each tone at the LP output
SETTLE = 4e-6        # about 16 time constants of the Q = 4 pole; 6 us gave IM3 within 0.001 dB
RECORD = 4e-6        # four periods of the 1 MHz common frequency
SAMPLES = 4000

# wrdata prints time to 9 digits, which puts up to 1e-5 of a 1 ns step on each difference
STEP_SLACK = 1e-4


def headroom_fingers(netlist):
    """Label, op-amp, device and finger of every finger in a headroom group, from each op-amp's own core."""
    fingers = {}
    for amp, found in devices.core_devices(netlist).items():
        for group in devices.GROUPS:
            if not any(device.group == group for device in found):
                raise ValueError(f"the core of {amp} has no {group} device")
        for device in found:
            if device.group:
                fingers.update({f"margin{len(fingers) + index}": (amp, device, finger)
                                for index, finger in enumerate(device.fingers)})
    return fingers


def headroom(log, fingers):
    """Smallest margin in mV over the record, overall and by group, each with the finger that sets it."""
    values = ngspice.require(ngspice.values(log), [f"{label}_min" for label in fingers])
    found = {}
    for label, (amp, device, finger) in fingers.items():
        margin = 1e3 * values[f"{label}_min"]
        for name in ("all", device.group):
            if name not in found or margin < found[name][0]:
                found[name] = (margin, amp, device.name, finger)
    return found


def record_step(result):
    """The two-tone run's largest step over the record, which must be the step it asks for."""
    if result["step"] > bench.TONE_STEP * (1 + STEP_SLACK):
        raise ValueError(f"the transient took a step of {1e9 * result['step']:.6g} ns over the record, "
                         f"more than the {1e9 * bench.TONE_STEP:g} ns it asks for")
    return result["step"]


def measure(run):
    fingers = headroom_fingers(run.netlist.read_text())
    elements = {label: devices.element(bench.OPAMPS[amp], finger, device.kind)
                for label, (amp, device, finger) in fingers.items()}
    readings = devices.margin_probes(elements, SETTLE, SETTLE + RECORD)

    code, _, _ = bench.best_code(run)
    result = bench.two_tone(run, code, TONES, LEVEL_VPPD, SETTLE, RECORD, SAMPLES, readings=readings)
    print(f"largest time step over the record: {1e9 * result['step']:.6g} ns")
    record_step(result)

    # Headroom
    margins = headroom(result["log"], fingers)
    for name, (margin, amp, device, finger) in margins.items():
        print(f"headroom {'overall' if name == 'all' else name}: {margin:+.1f} mV at {amp} {device} (finger {finger})")

    return {
        "code": code,
        "im3_dbc": result["im3_dbc"],
        "im3_low_dbc": result["im3_2f1_f2_dbc"],
        "im3_high_dbc": result["im3_2f2_f1_dbc"],
        "tone_min_vppd": min(result["tone1_vpp"], result["tone2_vpp"]),
        "tone_max_vppd": max(result["tone1_vpp"], result["tone2_vpp"]),
        "headroom_mv": margins["all"][0],
        **{f"headroom_{group}_mv": margins[group][0] for group in devices.GROUPS},
        "max_step_ns": 1e9 * result["step"],
    }


if __name__ == "__main__":
    bench.main(measure)
