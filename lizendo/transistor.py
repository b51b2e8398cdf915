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


def boot_events(start):
    """(time, levels of BOOT_SIGNALS): reset, writes on a fast boot clock, then the start write.

    The writes end within 0.12 ns and leave the logic in bias, where the ring
    and bias run with preset high. The start write at START_WRITE releases
    preset, after the divider's first edge and before the first reference edge.
    """
    def levels(clk, rst_n, addr, data, write):
        return [clk, rst_n] + [(addr >> k) & 1 for k in range(3, -1, -1)] \
            + [(data >> k) & 1 for k in range(15, -1, -1)] + [write]

    writes = register_writes(start) + [(0, CONTROL_ENABLE | CONTROL_BAND_MANUAL | CONTROL_START
                                        | CONTROL_ACQUIRE)]
    times = [BOOT_START + (3 * k + 1) * BOOT_STEP for k in range(len(writes) - 1)] + [START_WRITE]
    events = [(0.0, levels(0, 0, 0, 0, 0)), (BOOT_START - BOOT_STEP, levels(0, 1, 0, 0, 0))]
    for edge, (addr, data) in zip(times, writes):
        events.append((edge - BOOT_STEP, levels(0, 1, addr, data, 1)))
        events.append((edge, levels(1, 1, addr, data, 1)))
        events.append((edge + BOOT_STEP, levels(0, 1, 0, 0, 0)))
    return events, START_WRITE + BOOT_STEP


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


def deck(corner, start, ref_delay, stop, cosim, directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    kit = spice.kit_cells(sorted({LOGIC_CELL, *REF_CELLS}), directory)
    events, boot_end = boot_events(start)
    if ref_delay <= boot_end:
        raise spice.SimulationError(f"reference edge at {ref_delay:.3e} s falls inside the boot")

    inputs = ([f"band{k}" for k in range(5, -1, -1)] + [f"modsel{k}" for k in range(2, -1, -1)]
              + [f"dtc{k}" for k in range(8, -1, -1)] + ["icp1", "icp0"])
    trims = [f"trim{k}" for k in range(4, -1, -1)]
    drivers = []
    for name in ["enable", "preset"] + inputs + trims:
        drivers.append(f"ad_{name} [{name}_d] [{name}_n] dacinv")
        drivers.append(f"xd_{name} 0 vdd_logic {name}_n {name} {LOGIC_CELL}")
    data = " ".join(f"w{k}" for k in range(15, -1, -1))
    outputs = " ".join([f"rdata{k}" for k in range(15, -1, -1)] + ["track_dig"]
                       + [f"state{k}" for k in range(2, -1, -1)]
                       + [f"{name}_d" for name in ["enable", "preset"] + inputs]
                       + [f"{name}_d" for name in trims])
    core_inputs = " ".join(f"band{k}" for k in range(6)) + " " \
        + " ".join(f"modsel{k}" for k in range(3)) + " " + " ".join(f"dtc{k}" for k in range(9))
    saved = " ".join(f"v({node})" for node in SAVED)
    # bias and pump start at their operating point, because the replica amplifier
    # of the pump slews for about a microsecond from zero; the supplies get an
    # initial value too, or uic charges capacitors to vdd as if vdd were at 0 V
    bias_ic = "\n".join(f".ic v(xcore.{node})={value:.6f}" for node, value in start.bias_nodes.items())
    return f"""lizendo loop on transistors, {corner.name}
{corner.includes(["lz_core"])}.include {kit}

* supplies; the logic drivers have their own so that the core power is read alone
vdd_core vdd 0 {{vdd}}
vdd_logic vdd_logic 0 {{vdd}}

* reference through a 50 ohm source and kit buffers, 20 ps edges
vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {TREF / 2 - 20e-12:.6e} {TREF:.6e})
rref ref_src ref_in 50
xref1 0 vdd_logic ref_in ref_b {REF_CELLS[0]}
xref2 0 vdd_logic ref_b ref {REF_CELLS[1]}

xcore vdd 0 ref clk_out {core_inputs} icp0 icp1 preset enable div early {" ".join(reversed(trims))} lz_core wire={start.wire}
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
{chr(10).join(drivers)}

* the operating point of the whole core does not converge, so the run starts
* from zero with the filter preset and the supplies on
.ic v(vdd)={corner.vdd} v(vdd_logic)={corner.vdd}
.ic v(xcore.vctrl)={start.vctrl:.6f} v(xcore.xlf.n2)={start.vn2:.6f} v(xcore.vtune)={start.vtune:.6f}
{bias_ic}
.options method=trap rshunt=1e12
.save {saved} i(vdd_core)
.control
tran 1p {stop:.6e} 0 {MAX_STEP * 1e12:g}p uic
wrdata waves.txt {saved} i(vdd_core)
rusage totiter
echo "run_done = 1"
.endc
.end
"""


def waves(directory):
    time, columns = spice.read_wrdata(Path(directory) / "waves.txt", len(SAVED) + 1)
    return time, dict(zip(SAVED + ["i_core"], columns))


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
    ring = lock.crossings(time, wave["xcore.ring"], half)
    frequency = lock.mean_frequency(ring, RING_SETTLE, after[0])

    def mean(values, start, stop):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise spice.SimulationError(f"fewer than three points from {start:.4g} s to {stop:.4g} s")
        return float(np.trapezoid(values[inside], time[inside]) / np.ptp(time[inside]))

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
    period) fails the run: it is counted and no lock figure is given.
    """
    half = vdd / 2
    ref_edges = lock.crossings(time, wave["xcore.ref_d"], half)
    div_edges = lock.crossings(time, wave["div"], half)
    vco_edges = lock.crossings(time, wave["xcore.ring"], half)
    release = preset_release(time, wave, vdd)
    ref_edges = ref_edges[ref_edges > ref_delay]
    div_edges = div_edges[div_edges > release]
    _, false_edges = lock.drop_false_edges(ref_edges, TREF)
    power = lock.average_power(time, -wave["i_core"], vdd, time[-1] - 20 * TREF, time[-1])
    if false_edges:
        return {"false_refd_edges": false_edges, "power_mw": power}, None, None
    vco_edges = vco_edges[vco_edges > release]
    errors = lock.phase_errors(ref_edges, div_edges, TREF)

    distance, final = lock.lock_error(errors, start.modulus, TREF, tau)

    # net filter charge of every cycle against its error, and where it balances
    charge = filter_charge(wave, filter_caps)
    usable = ref_edges[:errors.size]
    charges = lock.cycle_charges(usable, time, charge, TREF)
    late = usable[:-1] > ref_edges[0] + BALANCE_FROM
    slope, rest = lock.charge_balance(errors[:charges.size][late], charges[late])
    tail_charge = float(np.mean(charges[-20:]))

    # first ten reference cycles: count of every divider period and the pump's answer
    counts = lock.divider_counts(vco_edges, div_edges[:11])
    bits = [np.interp(div_edges[:10], time, wave[f"modsel{k}"]) > half for k in range(3)]
    expected = 8 + bits[0] * 1 + bits[1] * 2 + bits[2] * 4
    signs = lock.correction_signs(errors[:10], charges[:10], 2.0)
    counts_right = bool(np.all(counts == expected))
    cycle_check = int(counts_right and signs.size > 0 and bool(signs.all()))

    up_first = lock.crossings(time, wave["xcore.up"], half)
    dn_first = lock.crossings(time, wave["xcore.dn"], half)
    up_first, dn_first = up_first[up_first > release], dn_first[dn_first > release]
    pulses_in_first_cycle = int(np.any(up_first < ref_edges[0] + TREF)
                                or np.any(dn_first < ref_edges[0] + TREF))

    figures = {
        "lock_error_ps": distance,
        "final_error_ps": final,
        "cycle_check": cycle_check,
        "counts_right": int(counts_right),
        "signs_right": int(signs.size > 0 and bool(signs.all())),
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
    return figures, errors, ref_edges[:errors.size]
