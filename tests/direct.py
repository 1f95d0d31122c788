# ---------------------------------------------------------------------------
# direct.py  direct ngspice runs of single devices for the tests
# ---------------------------------------------------------------------------

from macro_conveyor import gmid, kit, spice


def operating_points(tmp_path, process, temperature, devices):
    """ID, gm and gds of each device from one ngspice operating point.

    Each entry of DEVICES is a device type, L, W, finger count and the
    magnitudes VGS, VDS and VSB; every device has nodes of its own.
    """
    lines = [f"* direct operating points at {process}, {temperature} C",
             kit.model_library(process), kit.SIMULATOR_OPTIONS, f".temp {temperature}"]
    prints = []
    for index, (device, length, width, fingers, vgs, vds, vsb) in enumerate(devices, start=1):
        sign = -1 if kit.DEVICES[device]["polarity"] == "p" else 1
        finger = width / fingers
        area = finger * gmid.DIFFUSION_LENGTH * fingers
        perimeter = 2 * (finger + gmid.DIFFUSION_LENGTH) * fingers
        lines += [f"Vd{index} d{index} 0 {sign * vds:.6f}",
                  f"Vg{index} g{index} 0 {sign * vgs:.6f}",
                  f"Vb{index} b{index} 0 {-sign * vsb:.6f}",
                  f"X{index} d{index} g{index} 0 b{index} {kit.model_name(device)} W={width:g} L={length:g} "
                  f"nf={fingers} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"]
        instance = f"@m.x{index}.m{kit.model_name(device)}"
        prints += [f"let id{index} = abs({instance}[id])", f"let gm{index} = {instance}[gm]",
                   f"let gds{index} = {instance}[gds]", f"print id{index} gm{index} gds{index}"]
    lines += [".control", "op"] + prints + [".endc", ".end", ""]
    values = spice.parse_values(spice.run("\n".join(lines), tmp_path / f"op_{process}"))
    return [{"id": values[f"id{index}"], "gm": values[f"gm{index}"], "gds": values[f"gds{index}"]}
            for index in range(1, len(devices) + 1)]


def ac_capacitances(tmp_path, device, process, temperature, length, width, vgs, vds, vsb):
    """C_gg, C_gd and C_dd of one device from the imaginary terminal currents."""
    sign = -1 if kit.DEVICES[device]["polarity"] == "p" else 1
    area = width * gmid.DIFFUSION_LENGTH
    perimeter = 2 * (width + gmid.DIFFUSION_LENGTH)
    frequency = 1e6
    values = {}
    for driven in ("gate", "drain"):
        gate_ac = "ac 1" if driven == "gate" else ""
        drain_ac = "ac 1" if driven == "drain" else ""
        deck = "\n".join([
            f"* AC capacitances, {driven} driven",
            kit.model_library(process), kit.SIMULATOR_OPTIONS, f".temp {temperature}",
            f"Vd d 0 dc {sign * vds:.6f} {drain_ac}",
            f"Vg g 0 dc {sign * vgs:.6f} {gate_ac}",
            f"Vb b 0 dc {-sign * vsb:.6f}",
            f"X1 d g 0 b {kit.model_name(device)} W={width:g} L={length:g} nf=1 "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}",
            ".control",
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let gate_{driven} = -imag(i(vg)) / (2 * pi * {frequency:g})",
            f"let drain_{driven} = -imag(i(vd)) / (2 * pi * {frequency:g})",
            f"print gate_{driven} drain_{driven}",
            ".endc", ".end", ""])
        values.update(spice.parse_values(spice.run(deck, tmp_path / f"ac_{driven}")))
    return {"cgg": values["gate_gate"], "cgd": -values["gate_drain"], "cdd": values["drain_drain"]}


def mismatch_pairs(tmp_path, size, vgs, vds, copies=40, seed=1):
    """Currents of COPIES matched pairs of one size, each pair drawing its own mismatch.

    Both devices of a pair share gate, source and drain voltages, given as
    magnitudes; the well or body sits at the source. Returns (first, second)
    current magnitudes of every pair.
    """
    sign = -1 if kit.DEVICES[size.type]["polarity"] == "p" else 1
    model = kit.model_name(size.type)
    device = f"{model} W={size.width:g} L={size.length:g} nf={size.fingers}"
    lines = [
        f"* {copies} mismatched pairs of {size.type} {size.width:g}/{size.length:g}",
        kit.model_library("tt", mismatch=True),
        kit.SIMULATOR_OPTIONS,
        f".option seed={seed}",
        ".subckt pair gate drain",
        "Vfirst drain first 0",
        "Vother drain other 0",
        f"X1 first gate 0 0 {device}",
        f"X2 other gate 0 0 {device}",
        ".ends pair",
        f"Vgate gate 0 {sign * vgs:.6f}",
        f"Vdrain drain 0 {sign * vds:.6f}",
    ]
    lines += [f"Xpair{index} gate drain pair" for index in range(1, copies + 1)]
    lines += [".control", "op"]
    for index in range(1, copies + 1):
        lines += [f"let first{index} = abs(i(v.xpair{index}.vfirst))",
                  f"let second{index} = abs(i(v.xpair{index}.vother))",
                  f"print first{index} second{index}"]
    lines += [".endc", ".end", ""]
    values = spice.parse_values(spice.run("\n".join(lines), tmp_path / f"mismatch_{size.type}"))
    return [(values[f"first{index}"], values[f"second{index}"]) for index in range(1, copies + 1)]
