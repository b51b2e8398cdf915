import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import lock, spice
from .measure import pwl

FREF = 500e6
TREF = 1 / FREF
LOGIC_CELL = "INVx1_ASAP7_75t_R"
REF_CELLS = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
BOOT_STEP = 5e-12
BOOT_EDGE = 1e-12
BOOT_START = 10e-12
MAX_STEP = 4e-12
START_WRITE = 1.5e-9
CONTROL_ENABLE, CONTROL_START, CONTROL_ACQUIRE, CONTROL_BAND_MANUAL = 1, 2, 1 << 2, 1 << 5
SAVED = ["ref", "xcore.ref_d", "div", "xcore.ring", "xcore.vctrl", "xcore.xlf.n2", "xcore.vtune",
         "xcore.up", "xcore.dn", "early", "modsel0", "modsel1", "modsel2", "preset",
         "xcore.xbias.gate", "xcore.xcp.pgate", "xcore.xcp.dummy", "xcore.nbias"]
# nodes whose value when the loop closes sets a slow transient: the filter, and the nodes of
# lz_bias and lz_cp behind large capacitors or integrating a current difference
FILTER_NODES = {"vctrl": "xcore.vctrl", "n2": "xcore.xlf.n2", "vtune": "xcore.vtune"}
SLOW_BIAS_NODES = {"xbias.gate": "xcore.xbias.gate", "xcp.pgate": "xcore.xcp.pgate",
                   "xcp.dummy": "xcore.xcp.dummy"}


@dataclass
class Start:
    """Preset state of a transistor run, taken from the model at the same corner."""
    band: int
    nint: int
    frac: int
    modulus: int
    acc0: int
    gain_word: int
    code_limit: int
    icp_code: int
    vctrl: float
    vn2: float
    vtune: float
    step_ps: float
    length: float
    wire: float = 1.0
    bias_nodes: dict = field(default_factory=dict)


SETTLE_CORE = "lz_core_settle"
# lz_ctrl boots in the first 0.2 ns of a resumed deck, and the logic outputs are held until
# the start write has loaded the same values
RESUME_WRITE = 0.15e-9
HOLD_AFTER_WRITE = BOOT_STEP + 10e-12
# edge (10 to 90 %) of lz_mmd's last cell into its output inverter, where no free run gives it
DIV_EDGE = 20e-12
# nodes that only the behavioural oscillator and divider have
SETTLE_ONLY = ("xcore.divb", "xcore.freq", "xcore.theta", "xcore.m0", "xcore.m1", "xcore.m2")
# nodes of the transistor oscillator, divider and output buffer, which a resumed deck takes
# from the free run
RING_PREFIXES = ("xcore.xvco.", "xcore.xmmd.", "xcore.xout.")
RING_NODES = ("xcore.ring", "div", "clk_out")
# the boot sources play their own sequence in every deck
BOOT_PREFIX = "boot_"


@dataclass
class SettleCore:
    """Behavioural oscillator and divider of the settling run, the cubic of ModelParameters."""
    vdd: float
    f0: float
    v0: float
    k1: float
    k2: float
    k3: float
    nint: int
    edge: float = DIV_EDGE
    start_edge: float = 0.3e-9

    @property
    def sharp(self):
        """tanh gain that gives the divider's output inverter an input edge (10 to 90 %) of edge."""
        return 2 * np.arctanh(0.8) * (self.nint / self.f0) / (2 * np.pi * self.edge)

    @property
    def phase0(self):
        """Divided phase at time 0 that puts the first edge at start_edge, dividing by 8 until then."""
        return 1.0 - self.start_edge * self.f0 / 8


def settle_core_text(core):
    """lz_core with the transistor oscillator and divider replaced by lz_ring and lz_mmd's output inverter."""
    dtc = " ".join(f"dtc{k}" for k in range(9))
    trims = " ".join(f"trim{k}" for k in range(5))
    half = core.vdd / 2
    return f""".subckt {SETTLE_CORE} vdd vss ref clk_out band0 band1 band2 band3 band4 band5
+ modsel0 modsel1 modsel2 {dtc} icp0 icp1 preset enable div early {trims} track wire=1
xbias vdd vss enable nbias vmid lz_bias
xdtc vdd vss ref {dtc} ref_d lz_dtc wire={{wire}}
xpfd vdd vss ref_d div preset up upb dn dnb early {trims} lz_pfd
xcp vdd vss nbias up upb dn dnb icp0 icp1 vctrl lz_cp
xlf vdd vss vctrl vtune preset vmid lz_lf
xtrack vdd vss vctrl vmid nbias track enable vslow lz_track

* modsel retimed on the rising edge of div, as in lz_mmd
amodsel [modsel0 modsel1 modsel2] [s0 s1 s2] settle_level
adivider [div] [div_dig] settle_level
aret0 s0 div_dig null null r0 null settle_dff
aret1 s1 div_dig null null r1 null settle_dff
aret2 s2 div_dig null null r2 null settle_dff
aratio [r0 r1 r2] [m0 m1 m2] settle_ratio
.model settle_level adc_bridge in_low={half:.4f} in_high={half:.4f} rise_delay=1e-12 fall_delay=1e-12
.model settle_dff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model settle_ratio dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12

* oscillator and divided phase, then the output inverter of lz_mmd's last cell
Nring vtune m0 m1 m2 divb freq theta settle_ring
.model settle_ring lz_ring f0={core.f0:.9e} v0={core.v0:.6f} k1={core.k1:.9e} k2={core.k2:.9e}
+ k3={core.k3:.9e} vhigh={core.vdd:.4f} sharp={core.sharp:.4f} phase0={core.phase0:.9f}
Rfreq freq vss 1meg
xdivout vdd vss divb div lz_mmd_inv fin_n=2 fin_p=3

Cw_ref_d ref_d vss {{0.15f*wire*cap_scale}}
Cw_up up vss {{0.15f*cap_scale}}
Cw_upb upb vss {{0.15f*cap_scale}}
Cw_dn dn vss {{0.15f*cap_scale}}
Cw_dnb dnb vss {{0.15f*cap_scale}}
Cw_vctrl vctrl vss {{0.15f*cap_scale}}
Cw_vtune vtune vss {{0.15f*cap_scale}}
Cw_nbias nbias vss {{0.15f*cap_scale}}
Cw_vmid vmid vss {{0.15f*cap_scale}}
Cw_vslow vslow vss {{0.15f*cap_scale}}
.ends {SETTLE_CORE}
"""


def saved_nodes(core=None):
    """Nodes the deck writes: SAVED, with the behavioural core's frequency and phase in place of the ring."""
    if core is None:
        return list(SAVED)
    return [node for node in SAVED if node != "xcore.ring"] + list(SETTLE_ONLY[1:])


@dataclass
class Resume:
    """Start of the transistor deck from saved node voltages.

    held maps every logic output that drives the core (enable, preset,
    band, modsel, dtc, icp, trim bits) to the level it must keep while
    lz_ctrl boots, the level that the start write then loads.
    """
    nodes: dict
    held: dict
    start_write: float = RESUME_WRITE


def held_driver(name, level):
    """Driver of one logic output, forced to level while hold is high."""
    if level not in (0, 1):
        raise spice.SimulationError(f"{name} has no logic level to hold")
    gate = f"ah_{name} [{name}_d hold] {name}_h hold_or" if level else f"ah_{name} [{name}_d hold_n] {name}_h hold_and"
    return [gate, f"ad_{name} [{name}_h] [{name}_n] dacinv"]


def held_sources(release):
    """hold, high from the start of the run until release."""
    return f"""vhold hold_src 0 pwl(0 1 {release:.6e} 1 {release + BOOT_EDGE:.6e} 0)
ahold [hold_src] [hold] boot
ahold_n hold hold_n hold_not
.model hold_or d_or rise_delay=1e-12 fall_delay=1e-12
.model hold_and d_and rise_delay=1e-12 fall_delay=1e-12
.model hold_not d_inverter rise_delay=1e-12 fall_delay=1e-12
"""


STATE_LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.I)


def read_state(path):
    """Node voltages of a state file that wrnodev wrote, by lower-case node name."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    nodes = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = STATE_LINE.match(line.strip())
        if not match:
            raise spice.SimulationError(f"{path}: cannot read {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise spice.SimulationError(f"{path}: {match.group(2)!r} is not a number")
        if not np.isfinite(value):
            raise spice.SimulationError(f"{path}: {match.group(1)} is not finite")
        nodes[match.group(1).lower()] = value
    if not nodes:
        raise spice.SimulationError(f"{path} holds no node voltage")
    return nodes


def write_state(path, nodes):
    Path(path).write_text("".join(f".ic v({node})={value:.7g}\n" for node, value in sorted(nodes.items())))


def is_ring_node(node):
    return node in RING_NODES or node.startswith(RING_PREFIXES)


def resumed_nodes(settled, free):
    """Nodes of a resumed deck: the ring, divider and output buffer from free, every other from settled.

    settled holds the settling run's state at its end, free the transistor
    ring and divider at the matching instant. Nodes of the behavioural
    oscillator and of the boot sources are left out, and free must hold
    every ring node.
    """
    nodes = {node: value for node, value in settled.items()
             if not is_ring_node(node) and node not in SETTLE_ONLY and not node.startswith(BOOT_PREFIX)}
    ring = {node: value for node, value in free.items() if is_ring_node(node)}
    missing = [node for node in RING_NODES if node not in ring]
    if missing or not any(node.startswith(RING_PREFIXES[0]) for node in ring) \
            or not any(node.startswith(RING_PREFIXES[1]) for node in ring):
        raise spice.SimulationError(f"the free run holds no {', '.join(missing) or 'ring or divider node'}")
    if not any(node.startswith("xcore.xlf.") for node in nodes):
        raise spice.SimulationError("the settled state holds no filter node")
    return {**nodes, **ring}


BOOT_SIGNALS = (["boot_clk", "rst_n"] + [f"a{k}" for k in range(3, -1, -1)]
                + [f"w{k}" for k in range(15, -1, -1)] + ["write"])


def register_writes(start):
    """Writes that enter bias, then load the channel with the band given.

    Enable goes first, because lz_bias parks its pass device while enable is
    low and the replica loop of lz_cp needs microseconds to recover from that.
    """
    return [
        (0, CONTROL_ENABLE | CONTROL_BAND_MANUAL),
        (1, start.nint | (start.frac << 4) | (start.modulus << 8)),
        (2, start.band),
        (3, start.icp_code),
        (8, start.gain_word),
        (9, start.code_limit),
        (10, start.acc0),
    ]


def boot_events(start, start_write=START_WRITE):
    """(time, levels of BOOT_SIGNALS): reset, writes on a fast boot clock, then the start write.

    The writes end within 0.12 ns and leave the logic in bias, where the ring
    and bias run with preset high. The start write at start_write releases
    preset, after the divider's first edge and before the first reference edge.
    """
    def levels(clk, rst_n, addr, data, write):
        return [clk, rst_n] + [(addr >> k) & 1 for k in range(3, -1, -1)] \
            + [(data >> k) & 1 for k in range(15, -1, -1)] + [write]

    writes = register_writes(start) + [(0, CONTROL_ENABLE | CONTROL_BAND_MANUAL | CONTROL_START
                                        | CONTROL_ACQUIRE)]
    times = [BOOT_START + (3 * k + 1) * BOOT_STEP for k in range(len(writes) - 1)] + [start_write]
    if start_write <= times[-2] + 2 * BOOT_STEP:
        raise spice.SimulationError(f"the start write at {start_write:.3e} s falls inside the register writes")
    events = [(0.0, levels(0, 0, 0, 0, 0)), (BOOT_START - BOOT_STEP, levels(0, 1, 0, 0, 0))]
    for edge, (addr, data) in zip(times, writes):
        events.append((edge - BOOT_STEP, levels(0, 1, addr, data, 1)))
        events.append((edge, levels(1, 1, addr, data, 1)))
        events.append((edge + BOOT_STEP, levels(0, 1, 0, 0, 0)))
    return events, start_write + BOOT_STEP


def boot_sources(events):
    """One pwl source a boot signal, 0 or 1 V with 1 ps edges, read by an adc bridge.

    d_source drops events in the first 0.2 ns of a run, which would hold
    enable low for that long, so the boot is played from analog sources.
    """
    lines = []
    for index, name in enumerate(BOOT_SIGNALS):
        points = [(0.0, events[0][1][index])]
        for time, levels in events[1:]:
            if levels[index] != points[-1][1]:
                points += [(time - BOOT_EDGE, points[-1][1]), (time, levels[index])]
        lines.append(f"vboot_{name} boot_{name} 0 pwl({pwl(points, value='{:d}')})")
    return "\n".join(lines)


def deck(corner, start, ref_delay, stop, cosim, directory, core=None, resume=None, step=MAX_STEP):
    """The loop deck: lz_core on transistors, or core (settle_core) with the oscillator and divider behavioural.

    resume starts the deck from saved node voltages with the logic outputs
    held while lz_ctrl boots (Resume). A run with a behavioural core writes
    every node voltage at its end to state.ic.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    kit = spice.kit_cells(sorted({LOGIC_CELL, *REF_CELLS}), directory)
    events, boot_end = boot_events(start, START_WRITE if resume is None else resume.start_write)
    if ref_delay <= boot_end:
        raise spice.SimulationError(f"reference edge at {ref_delay:.3e} s falls inside the boot")
    if core is not None and resume is not None:
        raise spice.SimulationError("a deck resumed from a saved state runs the transistor core")

    inputs = ([f"band{k}" for k in range(5, -1, -1)] + [f"modsel{k}" for k in range(2, -1, -1)]
              + [f"dtc{k}" for k in range(8, -1, -1)] + ["icp1", "icp0"])
    trims = [f"trim{k}" for k in range(4, -1, -1)]
    drivers = []
    for name in ["enable", "preset"] + inputs + trims:
        if resume is None:
            drivers.append(f"ad_{name} [{name}_d] [{name}_n] dacinv")
        else:
            drivers += held_driver(name, resume.held[name])
        drivers.append(f"xd_{name} 0 vdd_logic {name}_n {name} {LOGIC_CELL}")
    # lz_ctrl asserts track in locked alone, which these runs never reach
    drivers.append("vtrack_n track_n 0 {vdd}")
    drivers.append(f"xd_track 0 vdd_logic track_n track {LOGIC_CELL}")
    data = " ".join(f"w{k}" for k in range(15, -1, -1))
    outputs = " ".join([f"rdata{k}" for k in range(15, -1, -1)] + ["track_dig"]
                       + [f"state{k}" for k in range(2, -1, -1)]
                       + [f"{name}_d" for name in ["enable", "preset"] + inputs]
                       + [f"{name}_d" for name in trims])
    core_inputs = " ".join(f"band{k}" for k in range(6)) + " " \
        + " ".join(f"modsel{k}" for k in range(3)) + " " + " ".join(f"dtc{k}" for k in range(9))
    saved = " ".join(f"v({node})" for node in saved_nodes(core))
    # bias and pump start at their operating point, because the replica amplifier
    # of the pump slews for about a microsecond from zero; the supplies get an
    # initial value too, or uic charges capacitors to vdd as if vdd were at 0 V
    bias_ic = "\n".join(f".ic v(xcore.{node})={value:.6f}" for node, value in start.bias_nodes.items())
    initial = f""".ic v(vdd)={corner.vdd} v(vdd_logic)={corner.vdd}
.ic v(xcore.vctrl)={start.vctrl:.6f} v(xcore.xlf.n2)={start.vn2:.6f} v(xcore.vtune)={start.vtune:.6f} v(xcore.vslow)={corner.vdd / 2:.6f}
{bias_ic}"""
    if resume is not None:
        # Without uic every node is held at its saved value while the operating point is found, so the
        # nodes inside the OSDI devices, which wrnodev does not write, start where the circuit puts
        # them. Under uic they started at 0 V and kicked div to 0.86 V and vtune by 1.6 mV.
        write_state(directory / "state.ic", resume.nodes)
        initial = ".include state.ic"
    instance = "lz_core" if core is None else SETTLE_CORE
    hold = "" if resume is None else held_sources(resume.start_write + HOLD_AFTER_WRITE)
    end_state = "" if core is None else "wrnodev state.ic\n"
    return f"""lizendo loop on transistors, {corner.name}
{corner.includes(["lz_core"])}.include {kit}{"" if core is None else chr(10) + settle_core_text(core)}

* supplies; the logic drivers have their own so that the core power is read alone
vdd_core vdd 0 {{vdd}}
vdd_logic vdd_logic 0 {{vdd}}

* reference through a 50 ohm source and kit buffers, 20 ps edges
vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {TREF / 2 - 20e-12:.6e} {TREF:.6e})
rref ref_src ref_in 50
xref1 0 vdd_logic ref_in ref_b {REF_CELLS[0]}
xref2 0 vdd_logic ref_b ref {REF_CELLS[1]}

xcore vdd 0 ref clk_out {core_inputs} icp0 icp1 preset enable div early {" ".join(reversed(trims))} track {instance} wire={start.wire}
ctrunk clk_out 0 {{200f*cap_scale}}

* div and early enter the logic through kit inverters, which load them
xload_div 0 vdd_logic div div_load {LOGIC_CELL}
xload_early 0 vdd_logic early early_load {LOGIC_CELL}

* lz_ctrl, booted on a fast clock, then clocked by the reference
{boot_sources(events)}
aboot [{" ".join(f"boot_{name}" for name in BOOT_SIGNALS)}] [{" ".join(BOOT_SIGNALS)}] boot
.model boot adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
aref_d [ref] [ref_dig] sense
adiv_d [div] [div_dig] sense
aearly_d [early] [early_dig] sense
aclk [boot_clk ref_dig] clk dor
actrl [clk rst_n a3 a2 a1 a0 {data} write early_dig div_dig] [{outputs}] cosim
.model cosim d_cosim simulation="{cosim}" delay=1e-12
.model sense adc_bridge in_low={corner.vdd / 2:.4f} in_high={corner.vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12
.model dor d_or rise_delay=1e-12 fall_delay=1e-12
.model dacinv dac_bridge out_low={corner.vdd:.4f} out_high=0 t_rise=15p t_fall=15p

* logic to circuit through kit inverters
{hold}{chr(10).join(drivers)}

* the operating point of the whole core does not converge, so the run starts
* from zero with the filter preset and the supplies on, or from a saved state
{initial}
.options method=trap rshunt=1e12
.save {saved} i(vdd_core)
.control
tran 1p {stop:.6e} 0 {step * 1e12:g}p{"" if resume is not None else " uic"}
{end_state}wrdata waves.txt {saved} i(vdd_core)
rusage totiter
echo "run_done = 1"
.endc
.end
"""


def waves(directory, core=None):
    saved = saved_nodes(core)
    time, columns = spice.read_wrdata(Path(directory) / "waves.txt", len(saved) + 1)
    return time, dict(zip(saved + ["i_core"], columns))


RING_SETTLE = 0.9e-9
BALANCE_FROM = 40e-9


def filter_charge(wave, filter_caps):
    c1, c2, c3 = filter_caps
    return c1 * wave["xcore.vctrl"] + c2 * wave["xcore.xlf.n2"] + c3 * wave["xcore.vtune"]


def preset_release(time, wave, vdd):
    """Instant at which preset falls after the start write."""
    falls = lock.crossings(time, wave["preset"], vdd / 2, rising=False)
    falls = falls[falls > START_WRITE]
    if falls.size == 0:
        raise spice.SimulationError("preset is not released after the start write")
    return float(falls[0])


def prerun_figures(time, wave, vdd, ref_delay):
    """What the run with the reference held back shows before the loop acts.

    The ring frequency is taken from its rising edges after start-up and up
    to the first divider edge after preset is released, because that edge
    starts the first pump pulse. vtune is averaged over the same span. The
    filter and slow bias nodes are averaged from just after preset lets go,
    where the loop closes, to that divider edge.
    """
    half = vdd / 2
    release = preset_release(time, wave, vdd)
    div_edges = lock.crossings(time, wave["div"], half)
    refd_edges = lock.crossings(time, wave["xcore.ref_d"], half)
    before = div_edges[(div_edges > BOOT_START) & (div_edges < release)]
    after = div_edges[div_edges > release]
    refd_edges = refd_edges[refd_edges > ref_delay]
    if before.size == 0:
        raise spice.SimulationError("the divider gives no edge between boot and preset release")
    if after.size == 0 or refd_edges.size == 0:
        raise spice.SimulationError("the pre-run shows no divider edge or no ref_d edge after preset")
    if after[0] > refd_edges[0]:
        raise spice.SimulationError("the first divider edge after preset comes after ref_d")

    def mean(values, start, stop):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise spice.SimulationError(f"fewer than three points from {start:.4g} s to {stop:.4g} s")
        return float(np.trapezoid(values[inside], time[inside]) / np.ptp(time[inside]))

    # a behavioural oscillator gives its frequency in GHz as a voltage
    if "xcore.ring" in wave:
        frequency = lock.mean_frequency(lock.crossings(time, wave["xcore.ring"], half), RING_SETTLE, after[0])
    else:
        frequency = mean(wave["xcore.freq"], RING_SETTLE, after[0]) * 1e9

    return {
        "first_div": float(after[0]),
        "source_to_refd": float(refd_edges[0] - ref_delay),
        "ring_hz": frequency,
        "ring_vtune": mean(wave["xcore.vtune"], RING_SETTLE, after[0]),
        # the ring's ripple rides on these nodes, so they are averaged from just after preset
        # lets go up to the first divider edge
        "at_release": {node: mean(wave[name], release + 30e-12, after[0] - 10e-12)
                       for node, name in {**FILTER_NODES, **SLOW_BIAS_NODES}.items()},
    }


def analyse(time, wave, vdd, start, filter_caps, tau, ref_delay):
    """Figures of a transistor lock run.

    Edges before preset is released belong to the start-up from zero and
    are left out. A false ref_d edge (a second rising edge within half a
    period) fails the run: it is counted and no lock figure is given. The
    ten-cycle check takes the first ten cycles where the run has the
    transistor ring, and is left to the ten-cycle run otherwise.
    """
    half = vdd / 2
    ref_edges = lock.crossings(time, wave["xcore.ref_d"], half)
    div_edges = lock.crossings(time, wave["div"], half)
    release = preset_release(time, wave, vdd)
    ref_edges = ref_edges[ref_edges > ref_delay]
    div_edges = div_edges[div_edges > release]
    _, false_edges = lock.drop_false_edges(ref_edges, TREF)
    power = lock.average_power(time, -wave["i_core"], vdd, time[-1] - 20 * TREF, time[-1])
    if false_edges:
        return {"false_refd_edges": false_edges, "power_mw": power}, None, None
    errors = lock.phase_errors(ref_edges, div_edges, TREF)

    distance, final = lock.lock_error(errors, start.modulus, TREF, tau)

    # net filter charge of every cycle against its error, and where it balances
    charge = filter_charge(wave, filter_caps)
    usable = ref_edges[:errors.size]
    charges = lock.cycle_charges(usable, time, charge, TREF)
    late = usable[:-1] > ref_edges[0] + BALANCE_FROM
    slope, rest = lock.charge_balance(errors[:charges.size][late], charges[late])
    tail_charge = float(np.mean(charges[-20:]))

    up_first = lock.crossings(time, wave["xcore.up"], half)
    dn_first = lock.crossings(time, wave["xcore.dn"], half)
    up_first, dn_first = up_first[up_first > release], dn_first[dn_first > release]
    pulses_in_first_cycle = int(np.any(up_first < ref_edges[0] + TREF)
                                or np.any(dn_first < ref_edges[0] + TREF))

    figures = {
        "lock_error_ps": distance,
        "final_error_ps": final,
        "first_error_ps": float(errors[0]),
        "first_charge_fc": float(charges[0]),
        "pump_pulses_first_cycle": pulses_in_first_cycle,
        "power_mw": power,
        "false_refd_edges": false_edges,
        "charge_slope_fc_per_ps": slope,
        "charge_balance_ps": rest,
        "tail_charge_fc": tail_charge,
        "tail_from_balance_ps": tail_charge / slope,
    }
    if "xcore.ring" in wave:
        figures.update(ten_cycles(time, wave, vdd, div_edges[:11], errors[:10], charges[:10]))
    return figures, errors, ref_edges[:errors.size]


# cycles of a run from a phase step whose error lies this far from zero are judged for the sign
# of their charge
SIGN_BAND_STEP = 2.0
# errors of ten cycles in lock must spread this far (ps) for the slope of their charge to count
SLOPE_SPREAD = 0.5


def ten_cycles(time, wave, vdd, div_edges, errors, charges, rest=0.0, band=SIGN_BAND_STEP, slope=None):
    """Divide ratio of every divider period and the sign of the pump's answer over ten cycles.

    div_edges holds the eleven divider edges that bound the ten periods,
    errors and charges the ten cycles (ps, fC). Each period must hold
    8 + modsel oscillator cycles, with modsel as the divider retimes it at
    the edge that opens the period. Without slope, every cycle whose error
    lies more than band from rest must move the filter charge against that
    distance, which suits cycles that start from a phase step. In lock the
    errors lie within a few ps of the rest point and the offset between two
    decks' rest points can exceed that, so slope, the charge per ps of error
    of a run that settled from a step (fC/ps, negative), is given instead:
    the charge of the ten cycles must then fall with their error, with a
    least-squares slope between half and twice slope, over errors that
    spread by SLOPE_SPREAD or more.
    """
    half = vdd / 2
    if len(div_edges) != 11 or len(errors) != 10 or len(charges) != 10:
        raise lock.MeasurementError("ten cycles need eleven divider edges, ten errors and ten charges")
    vco_edges = lock.crossings(time, wave["xcore.ring"], half)
    counts = lock.divider_counts(vco_edges, div_edges)
    bits = [np.interp(div_edges[:10], time, wave[f"modsel{k}"]) > half for k in range(3)]
    expected = 8 + bits[0] * 1 + bits[1] * 2 + bits[2] * 4
    counts_right = bool(np.all(counts == expected))
    figures = {"counts_right": int(counts_right), "ratios_seen": int(np.unique(counts).size)}
    if slope is None:
        signs = lock.correction_signs(np.asarray(errors) - rest, charges, band)
        signs_right = bool(signs.size > 0 and signs.all())
        figures["signs_judged"] = int(signs.size)
    else:
        if not slope < 0:
            raise lock.MeasurementError("the reference slope must be negative")
        errors = np.asarray(errors, dtype=float)
        spread = float(np.ptp(errors))
        fitted = float(np.polyfit(errors, charges, 1)[0]) if spread >= SLOPE_SPREAD else float("nan")
        signs_right = bool(spread >= SLOPE_SPREAD and 0.5 * slope >= fitted >= 2 * slope)
        figures.update({"ten_cycle_slope_fc_per_ps": fitted, "ten_cycle_error_spread_ps": spread})
    figures.update({"cycle_check": int(counts_right and signs_right), "signs_right": int(signs_right)})
    return figures


FREE_SETTLE_PERIODS = 2


def read_transient(path):
    """Time and node voltages (by lower-case node name) of an ascii transient raw file."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    text = path.read_text()
    if "Values:" not in text or "Variables:" not in text:
        raise spice.SimulationError(f"{path} is not an ascii raw file")
    head, values = text.split("Values:", 1)
    names = []
    for line in head.split("Variables:", 1)[1].splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].isdigit():
            name = fields[1].lower()
            names.append((name[2:-1] if name.startswith("v(") and name.endswith(")") else name, fields[2].lower()))
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not names or names[0][0] != "time" or not points:
        raise spice.SimulationError(f"{path}: no time axis or point count")
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError:
        raise spice.SimulationError(f"{path}: a value is not a number")
    count = int(points.group(1))
    if numbers.size != count * (len(names) + 1):
        raise spice.SimulationError(f"{path}: {numbers.size} values for {count} points of {len(names)} variables")
    table = numbers.reshape(count, len(names) + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path}: a value is not finite")
    nodes = {name: table[:, k] for k, (name, kind) in enumerate(names) if kind == "voltage"}
    return table[:, 0], nodes


def free_run(corner, vtune, band, modsel, filt, directory, stop, step):
    """lz_vco, lz_mmd and lz_outbuf of lz_core running free at vtune with a fixed modsel (bench/ring_free.sp).

    The ring's frequency moves by some MHz with the step ceiling, so the run
    takes that of the deck it stands for.
    """
    directory = spice.prepare(corner, directory, cells=[LOGIC_CELL])
    values = {"vtune": float(vtune), "r3": float(filt.r3), "c3": float(filt.c3), "stop": float(stop),
              "step": float(step)}
    values.update({f"band{k}": (band >> k) & 1 for k in range(6)})
    values.update({f"modsel{k}": (modsel >> k) & 1 for k in range(3)})
    _, _, cpu = spice.run_template("ring_free.sp", directory, "ring_free", values)
    time, nodes = read_transient(directory / "free.raw")
    return time, nodes, cpu


def matching_instant(time, nodes, vdd, remaining, ratio):
    """Instant of a free run whose next divider edge lies remaining ahead, and the ring frequency.

    The divider edge is the last one of the run whose period and the one
    before it both hold ratio ring cycles, so the divider's cells stand in
    the count state that a settled loop has that long before its edge. The
    frequency is taken over the ring edges from the third divider edge on,
    because the ring runs fast while the divider starts.
    """
    half = vdd / 2
    ring = lock.crossings(time, nodes["xcore.ring"], half)
    div = lock.crossings(time, nodes["div"], half)
    if div.size < FREE_SETTLE_PERIODS + 2:
        raise lock.MeasurementError(f"the free run gives {div.size} divider edges, "
                                    f"{FREE_SETTLE_PERIODS + 2} or more needed")
    counts = lock.divider_counts(ring, div)
    chosen = None
    for index in range(div.size - 1, FREE_SETTLE_PERIODS, -1):
        if counts[index - 1] == ratio and counts[index - 2] == ratio and div[index] - remaining > div[index - 1]:
            chosen = index
            break
    if chosen is None:
        raise lock.MeasurementError(f"no divider edge of the free run follows two periods of {ratio}")
    frequency = lock.mean_frequency(ring, div[FREE_SETTLE_PERIODS], div[-1])
    return float(div[chosen] - remaining), frequency, counts


def falling_edge(time, wave, vdd, count=3):
    """Mean 90 to 10 % fall time (s) of the last count falling edges of a wave."""
    high = lock.crossings(time, wave, 0.9 * vdd, rising=False)
    low = lock.crossings(time, wave, 0.1 * vdd, rising=False)
    low = low[low > high[0]] if high.size else low
    if high.size == 0 or low.size < count:
        raise lock.MeasurementError(f"fewer than {count} falling edges")
    times = [edge - high[high < edge][-1] for edge in low[-count:]]
    return float(np.mean(times))


def state_at(time, nodes, instant):
    """Every node voltage of a run at instant, interpolated between its time points."""
    if not time[0] < instant < time[-1]:
        raise spice.SimulationError(f"{instant:.4e} s lies outside the run")
    return {node: float(np.interp(instant, time, values)) for node, values in nodes.items()}


def next_edge(time, wave, vdd, core):
    """Time from the end of a behavioural run to its next divider edge, and the output inverter's delay.

    lz_ring's divided phase is theta + fref t + phase0, and div rises a
    fixed inverter delay after it crosses a whole number. That delay is
    taken as the median over the last five divider edges of the run.
    """
    psi = wave["xcore.theta"] + FREF * time + core.phase0
    crossings = lock.crossings(time, np.sin(2 * np.pi * psi), 0.0)
    div = lock.crossings(time, wave["div"], vdd / 2)
    if crossings.size < 6 or div.size < 6:
        raise lock.MeasurementError("too few divider edges to time the behavioural divider")
    delays = []
    for edge in div[-5:]:
        before = crossings[crossings < edge]
        if before.size == 0:
            raise lock.MeasurementError("a divider edge has no phase crossing before it")
        delays.append(edge - before[-1])
    delay = float(np.median(delays))
    if not 0 < delay < 50e-12 or np.ptp(delays) > 1e-12:
        raise lock.MeasurementError(f"the divider output delay is not steady ({np.array(delays) * 1e12} ps)")
    ratio = 8 + sum(2 ** k * wave[f"xcore.m{k}"][-1] for k in range(3))
    rate = wave["xcore.freq"][-1] * 1e9 / ratio
    ahead = (np.ceil(psi[-1]) - psi[-1]) / rate
    return float(ahead + delay), delay, float(ratio)
