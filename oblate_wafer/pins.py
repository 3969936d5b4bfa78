import math
import re
from dataclasses import dataclass

from . import globalmodels, netlist, readslice

SUPPLIES = {readslice.SUPPLY: "vdd", readslice.GROUND: "0"}
# the ramp of the pin and the windows over which its charge is taken, in seconds
RAMP_START, RAMP, HOLD = 1e-9, 100e-12, 2e-9
# frequency of the second simulation, an AC analysis of the same cell at each rail
AC_FREQUENCY = 1e6


class PinError(ValueError):
    pass


@dataclass
class PinCell:
    """The cells that an input pin drives, with the nets that enter them from elsewhere."""
    pin: str
    devices: list
    inputs: list


def input_pins(transistors, ports):
    """Top-level ports that reach only transistor gates: the macro's inputs."""
    terminals = {}
    for device in transistors:
        for position, net in enumerate(device.nets):
            terminals.setdefault(net, set()).add(position)
    found = [port for port in ports if port not in SUPPLIES and terminals.get(port) == {1}]
    if not found:
        raise PinError("the netlist has no input pin that reaches only gates")
    return found


def pin_cell(transistors, pin):
    """Every device of each cell instance that holds a device whose gate is on the pin."""
    cells = sorted({readslice.cell_of(device.path) for device in transistors if device.nets[1] == pin})
    if not cells:
        raise PinError(f"pin {pin} drives no gate")
    devices = [device for device in transistors if readslice.cell_of(device.path) in cells]
    inner = {net for cell in cells for device in devices for net in device.nets if net.startswith(f"{cell}.")}
    driven = {net for device in devices for net in (device.nets[0], device.nets[2])}
    # a net from outside that reaches only gates of the cells is one of their other inputs
    inputs = sorted({net for device in devices for net in device.nets
                     if net not in inner and net != pin and net not in SUPPLIES and net not in driven})
    return PinCell(pin, devices, inputs)


def _node(net):
    return SUPPLIES.get(net, readslice.node_name(net))


def pin_deck(cell, header_text, vdd, analysis="tran"):
    """The pin's cells on the global-scope library, the pin ramped up and down by a source whose charge is taken
    (tran), or held at each rail for a small-signal analysis (ac). Other inputs are held low."""
    library = globalmodels.library(header_text, sorted({(d.model, d.w_um, d.l_um) for d in cell.devices}), 0.0)
    lines = [library.device(readslice.instance_name(device.path), *(_node(net) for net in device.nets), device.model,
                             device.w_um, device.l_um, device.m) for device in cell.devices]
    pin = _node(cell.pin)
    held = [f"vin{k} {_node(net)} 0 0" for k, net in enumerate(cell.inputs)]
    title = f"* oblate-wafer input pin {cell.pin}, {len(cell.devices)} devices of the cells it drives"
    if analysis == "tran":
        up, down = RAMP_START, RAMP_START + RAMP + HOLD
        end = down + RAMP + HOLD
        source = (f"vpin {pin} 0 pwl(0 0 {up:.6e} 0 {up + RAMP:.6e} {vdd:g} {down:.6e} {vdd:g} "
                  f"{down + RAMP:.6e} 0)")
        control = [f"tran 1e-12 {end:.6e} 0 5e-12",
                   f"meas tran charge_rise integ i(vpin) from={up - 0.5e-9:.6e} to={down - 0.1e-9:.6e}",
                   f"meas tran charge_fall integ i(vpin) from={down - 0.1e-9:.6e} to={end:.6e}",
                   f"let rise_cap = -charge_rise / {vdd:g}", f"let fall_cap = charge_fall / {vdd:g}",
                   "print rise_cap fall_cap"]
        expected = ["rise_cap", "fall_cap"]
    elif analysis == "ac":
        source = f"vpin {pin} 0 dc 0 ac 1"
        control = []
        for name, level in (("low", 0.0), ("high", vdd)):
            control += [f"alter vpin dc = {level:g}", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                        f"let ac_cap_{name} = -imag(i(vpin)) / (2 * pi * {AC_FREQUENCY:g})", f"print ac_cap_{name}"]
        expected = ["ac_cap_low", "ac_cap_high"]
    else:
        raise PinError(f"no analysis {analysis}; tran or ac")
    text = "\n".join([title, header_text.strip(), library.text, f"vdd vdd 0 {vdd:g}", source, *held, *lines,
                      ".control", *control, ".endc", ".end", ""])
    return text, expected


def pin_capacitances(context, transistors, pins, executor=None):
    """Charge over swing of each pin, rising and falling, in farads."""
    from . import spice
    cells = [pin_cell(transistors, pin) for pin in pins]
    jobs = []
    for cell in cells:
        text, expected = pin_deck(cell, context.header, context.vdd)
        jobs.append((text, f"pin_{context.corner}_{readslice.node_name(cell.pin)}", expected))
    results = spice.run_all(jobs, executor)
    found = {}
    for cell, values in zip(cells, results):
        for figure in ("rise_cap", "fall_cap"):
            if not values[figure] > 0:
                raise PinError(f"pin {cell.pin}: {figure} is {values[figure]:g} F, no positive capacitance")
        found[cell.pin] = (values["rise_cap"], values["fall_cap"])
    return found


def pin_bench(context, netlist_path):
    """Every input pin's capacitance, and the first pin's against a second simulation at each rail."""
    from . import spice
    subcircuits = netlist.parse(readslice.netlist_text(netlist_path))
    transistors = netlist.flatten(subcircuits, readslice.MACRO)
    pins = input_pins(transistors, subcircuits[readslice.MACRO.lower()].ports)
    found = pin_capacitances(context, transistors, pins)
    result = {"input_pins": len(found)}
    for pin, (rise, fall) in found.items():
        result[f"pin_cap_ff_{readslice.node_name(pin)}"] = (rise + fall) / 2 * 1e15
    result["pin_cap_ff_least"] = min(result[f"pin_cap_ff_{readslice.node_name(pin)}"] for pin in found)
    result["pin_cap_ff_greatest"] = max(result[f"pin_cap_ff_{readslice.node_name(pin)}"] for pin in found)

    # second simulation: the small-signal capacitance at each rail, whose mean the charge over swing must follow
    first = pins[0]
    text, expected = pin_deck(pin_cell(transistors, first), context.header, context.vdd, "ac")
    values = spice.run(text, f"pin_ac_{context.corner}", expected)
    small_signal = (values["ac_cap_low"] + values["ac_cap_high"]) / 2
    result["pin_cap_over_small_signal"] = sum(found[first]) / 2 / small_signal
    return result
