import dataclasses
import itertools
import re
from pathlib import Path

from . import characterise, kit, tools

REQUEST_IN = "req_in"
REQUEST_OUT = "req_out"
SUPPLIES = ("VDD", "VSS")


class MacroError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    cell: str                       # kit cell, full name
    pins: dict                      # kit pin -> macro net


@dataclasses.dataclass
class Macro:
    name: str
    flavour: str
    length: int
    chain_cell: str
    chain_pin: str
    join_cell: str
    join_pins: dict                 # join gate's side pins -> macro pin
    instances: list
    function: str                   # Liberty function of req_out over the macro's input pins
    area: float

    @property
    def inputs(self):
        return [REQUEST_IN, *self.join_pins.values()]

    @property
    def output(self):
        return REQUEST_OUT

    def sense(self, pin):
        return unateness(self.function, self.inputs, pin)

    def stages(self):
        """(instance, input pin, output pin) of every cell on the path from req_in, in order, as the instances
        connect them."""
        *chain, join = self.instances
        driven = chain[-1].pins["Y"] if chain else REQUEST_IN
        first = next(pin for pin, net in join.pins.items() if net == driven)
        return [*((instance.name, self.chain_pin, "Y") for instance in chain), (join.name, first, "Y")]


# NAMES AND LOGIC

def macro_name(line, flavour):
    return f"afm_n{line.length}_{line.drive}_{line.chain_pin}_{line.join}_{flavour}".lower()


def chain_net(stage):
    return REQUEST_IN if stage == 0 else f"stage{stage}"


def join_pin_name(pin):
    return f"join_{pin.lower()}"


def substitute(function, names):
    """A Liberty function with each pin name replaced by an expression."""
    return re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda match: names.get(match.group(0), match.group(0)), function)


def unateness(function, inputs, pin):
    """positive_unate, negative_unate or non_unate of one input, found by evaluating every state of the others."""
    rises, falls = False, False
    others = [name for name in inputs if name != pin]
    for levels in itertools.product((False, True), repeat=len(others)):
        state = dict(zip(others, levels))
        low = characterise.evaluate(function, {**state, pin: False})
        high = characterise.evaluate(function, {**state, pin: True})
        rises |= high and not low
        falls |= low and not high
    if rises and falls:
        return "non_unate"
    if not rises and not falls:
        raise MacroError(f"{function!r} does not depend on {pin}")
    return "positive_unate" if rises else "negative_unate"


# BUILD

def build(line, flavour, corner="tt"):
    """The macro's instances, function and area from the request alone. Each NAND2 stage inverts, so the chain
    output is req_in after an even number of stages and its complement after an odd one."""
    chain = kit.find_cell(line.chain_cell, flavour, corner)
    join = kit.find_cell(line.join, flavour, corner)
    if line.chain_pin not in chain.inputs:
        raise MacroError(f"{chain.name} has no pin {line.chain_pin}")
    tied = next(pin for pin in chain.inputs if pin != line.chain_pin)

    instances = []
    for stage in range(1, line.length + 1):
        pins = {line.chain_pin: chain_net(stage - 1), tied: "1'b1", chain.output: chain_net(stage)}
        instances.append(Instance(f"chain{stage}", chain.name, pins))
    first, *sides = join.inputs
    join_pins = {pin: join_pin_name(pin) for pin in sides}
    instances.append(Instance("join_gate", join.name, {first: chain_net(line.length), **join_pins, join.output: REQUEST_OUT}))

    chain_out = REQUEST_IN if line.length % 2 == 0 else f"(!{REQUEST_IN})"
    function = substitute(join.function, {first: chain_out, **join_pins}).replace(f"!(!{REQUEST_IN})", REQUEST_IN)
    area = round(line.length * chain.area + join.area, 6)
    return Macro(macro_name(line, flavour), flavour, line.length, chain.name, line.chain_pin, join.name, join_pins,
                 instances, function, area)


# VIEWS

def _wires(macro):
    """Nets of the instances that are neither ports nor constants, in the order they first appear."""
    ports = {*macro.inputs, macro.output, "1'b0", "1'b1"}
    return [net for net in dict.fromkeys(net for instance in macro.instances for net in instance.pins.values())
            if net not in ports]


def verilog_text(macro):
    ports = ", ".join([*macro.inputs, macro.output])
    lines = [f"module {macro.name} ({ports});", *(f"  input {pin};" for pin in macro.inputs), f"  output {macro.output};"]
    lines += [f"  wire {net};" for net in _wires(macro)]
    for instance in macro.instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({connections});")
    return "\n".join(lines + ["endmodule", ""])


def top_text(macro):
    """A top module holding the macro as one cell, for timing it with its own Liberty."""
    ports = [*macro.inputs, macro.output]
    lines = [f"module {macro.name}_top ({', '.join(ports)});", *(f"  input {pin};" for pin in macro.inputs),
             f"  output {macro.output};",
             f"  {macro.name} line ({', '.join(f'.{pin}({pin})' for pin in ports)});", "endmodule", ""]
    return "\n".join(lines)


def subcircuit_text(macro):
    """The macro as a subcircuit of kit cells, each instance in its cell's own port order."""
    lines = [f".subckt {macro.name} {' '.join(macro.inputs)} {macro.output} {' '.join(SUPPLIES)}"]
    for instance in macro.instances:
        nets = {**{supply: supply for supply in SUPPLIES}, **instance.pins}
        order = kit.ports(instance.cell, macro.flavour)
        if set(order) != set(nets):
            raise MacroError(f"{instance.cell} has ports {' '.join(order)}, not {' '.join(sorted(nets))}")
        nodes = " ".join("VDD" if nets[port] == "1'b1" else nets[port] for port in order)
        lines.append(f"X{instance.name} {nodes} {instance.cell}")
    return "\n".join(lines + [f".ends {macro.name}", ""])


def netlist_text(macro, kit_folder):
    """The macro's subcircuit followed by the simulation copies of its kit cells, so the file stands alone."""
    cells = sorted({instance.cell for instance in macro.instances})
    copies = [kit.write_simulation_copy(cell, macro.flavour, kit_folder).read_text() for cell in cells]
    return subcircuit_text(macro) + "\n" + "\n".join(copies)


def write(macro, folder, kit_folder=None):
    """build/NAME/verilog/MACRO.v and build/NAME/netlist/MACRO.sp, and the copy of the netlist that decks include.

    Decks name the netlist by its path, which is part of their run folder's hash, so they include one copy per
    macro name in the kit folder, build/kit/macros/MACRO.sp. Requests that share a macro then share its runs."""
    folder = Path(folder)
    kit_folder = Path(kit_folder or folder.parent / "kit")
    verilog = folder / "verilog" / f"{macro.name}.v"
    netlist = folder / "netlist" / f"{macro.name}.sp"
    text = netlist_text(macro, kit_folder)
    tools.write_atomic(verilog, verilog_text(macro))
    if isinstance(macro, Macro):
        tools.write_atomic(verilog.with_name(f"{macro.name}_top.v"), top_text(macro))
    tools.write_atomic(netlist, text)
    return verilog, simulation_copy(macro.name, text, kit_folder)


def simulation_copy(name, text, kit_folder):
    path = Path(kit_folder) / "macros" / f"{name}.sp"
    if not path.is_file() or path.read_text() != text:
        tools.write_atomic(path, text)
    return path


# LOGIC PATHS AND FAN-OUT LOADS

PATH_IN = "path_in"
PATH_OUT = "path_out"
CAPTURE_OUT = "capture_y"


@dataclasses.dataclass
class LogicPath:
    """A chain of NAND2 stages at fan-out one, its last stage loaded by one more NAND2 of the same kind, the capture
    gate, which stands for the pin that takes the path's output and is not part of the path."""
    name: str
    flavour: str
    length: int
    chain_cell: str
    chain_pin: str
    instances: list
    area: float

    @property
    def inputs(self):
        return [PATH_IN]

    @property
    def output(self):
        return PATH_OUT

    def stages(self):
        return [(instance.name, self.chain_pin, "Y") for instance in self.instances[:-1]]


def path_name(length, drive, chain_pin, flavour):
    return f"afm_path_n{length}_{drive}_{chain_pin}_{flavour}".lower()


def capture_instance(chain, chain_pin, net):
    """One chain cell taking net on the chain pin, the other pin tied high, its output left open."""
    tied = next(pin for pin in chain.inputs if pin != chain_pin)
    return Instance("capture", chain.name, {chain_pin: net, tied: "1'b1", chain.output: CAPTURE_OUT})


def build_path(length, drive, chain_pin, flavour, corner="tt"):
    """A logic path of length NAND2 stages on chain_pin, with its capture gate."""
    if length < 1:
        raise MacroError(f"a logic path needs at least one stage, not {length}")
    chain = kit.find_cell(f"NAND2{drive}", flavour, corner)
    if chain_pin not in chain.inputs:
        raise MacroError(f"{chain.name} has no pin {chain_pin}")
    tied = next(pin for pin in chain.inputs if pin != chain_pin)
    nets = [PATH_IN, *(f"stage{stage}" for stage in range(1, length)), PATH_OUT]
    instances = [Instance(f"chain{stage}", chain.name, {chain_pin: nets[stage - 1], tied: "1'b1",
                                                         chain.output: nets[stage]})
                 for stage in range(1, length + 1)]
    instances.append(capture_instance(chain, chain_pin, PATH_OUT))
    return LogicPath(path_name(length, drive, chain_pin, flavour), flavour, length, chain.name, chain_pin, instances,
                     round(length * chain.area, 6))


def fanout_top_text(macro, capture):
    """A top module holding the macro as one cell with the capture gate on req_out, so that req_out has fan-out
    one. Read with the macro's own Verilog it is timed through the kit cells, and with the macro's Liberty through
    the macro view."""
    ports = [*macro.inputs, macro.output]
    connections = ", ".join(f".{pin}({net})" for pin, net in capture.pins.items())
    lines = [f"module {macro.name}_fo1 ({', '.join(ports)});", *(f"  input {pin};" for pin in macro.inputs),
             f"  output {macro.output};", f"  wire {CAPTURE_OUT};",
             f"  {macro.name} line ({', '.join(f'.{pin}({pin})' for pin in ports)});",
             f"  {capture.cell} {capture.name} ({connections});", "endmodule", ""]
    return "\n".join(lines)
