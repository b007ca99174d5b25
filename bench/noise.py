"""Jitter estimate at the I/Q outputs from ring kicks and .noise at bias points (not a noise transient)."""

import argparse
import json
import math
import os
import sys
from functools import partial
from pathlib import Path

import numpy as np

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(1, str(Path(__file__).resolve().parent))
import ring  # noqa: E402

from model import loop, noise  # noqa: E402
from sim import measure, spice  # noqa: E402

F_REF = 100e6
N_TOTAL = 32
F_LOCK = N_TOTAL * F_REF
V_MID = 0.55

# shortest UP/DN overlap of the detector, within its 150 to 250 ps reset pulse
RESET_PULSE = 200e-12

OFFSETS = np.logspace(3, 8, 51)
KICK_SETTLE_CYCLES = 1.5
STEPS_PER_CYCLE = 200

# ISF kicks: each pulse puts KICK_CHARGE into one node, KICK_SPACING cycles apart, after START of settling. The
# ring's period settles within 0.02% by 5 ns at tt (VPG's start-up), and frequencies are read from START / 2.
START = 8e-9
KICK_SPACING = 6
KICK_CHARGE = 1e-15
KICK_RISE, KICK_FLAT = 2e-12, 2e-12
KICKS = {"xring.p1": 20, "xring.xstage1.tail": 12}
# The output node's kicks run as two interleaved halves side by side, which keeps the longest run of the bench short.
KICK_RUNS = {"xring.p1": 2, "xring.xstage1.tail": 1}
DC_CURRENT = 10e-6

# phase points of the cycle at which one stage is held for .noise
HELD_POINTS = 8

# every clock output drives 100 fF of wire and an sg13g2_buf_8, as in the macro's next stage
NEXT_STAGES = "\n".join(f"xcw_{name} clk_{name} 0 cparasitic c=100f\nxnext_{name} next_{name} clk_{name} vdd12 0 sg13g2_buf_8"
                         for name in ("i", "q", "ib", "qb"))

# A perfectly balanced divider never starts, so its master outputs begin 0.1 V apart.
DIVIDER_START = ".ic v(xquad.ip)=0.75 v(xquad.in)=0.65"


# the quadrature path's nodes up to the divider outputs, and the ports of its front end
FRONT_END_NODES = {"inp", "inn", "ib_ef", "ib_div", "pd", "vdd12", "vdd25", "vss", "ckp", "ckn", "ckpl", "cknl", "vbck",
                   "vbp", "ip", "in", "qp", "qn"}
FRONT_END_PORTS = "inp inn ib_ef ib_div pd vdd12 vdd25 vss"


def front_end(quad_text):
    """blq_quad cut after the divider, as subcircuit blq_quad_front: the lines of its body that touch only the level
    shifter's and divider's nodes, so the converters, buffers, taps and their wires drop out."""
    body, inside = [], False
    for line in quad_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == "blq_quad":
            inside = True
        elif keyword.startswith(".ends"):
            inside = False
        elif inside:
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if keyword.startswith("x"):
                nodes = nodes[:-1]
            if set(nodes) <= FRONT_END_NODES:
                body.append(line)
    if not any(line.split()[0].lower().startswith("xdiv") for line in body):
        raise measure.MeasureError("blq_quad holds no divider instance xdiv on the level shifter's outputs")
    return "\n".join([f".subckt blq_quad_front {FRONT_END_PORTS}", *body, ".ends blq_quad_front"])


def ring_lines(band, vctrl, bias, load="quad"):
    """The ring at a band and VCTRL into the whole quadrature path (load quad), or into the path's level shifter
    and divider alone (load front), which are what the ring sees."""
    bits = "\n".join(f"vb{k} b{k} 0 {{vdd*{(band >> k) & 1}}}" for k in range(3))
    if load == "quad":
        levels = spice.includes("blq_ring", "blq_quad")
        path = f"xquad outp outn ib_ef ib_div pd clk_i clk_q clk_ib clk_qb fbclk qtap vdd12 vdd25 0 blq_quad\n{NEXT_STAGES}"
    elif load == "front":
        levels = f"{spice.includes('blq_ring')}\n{front_end((spice.ROOT / 'netlist' / 'blq_quad.spice').read_text())}"
        path = "xquad outp outn ib_ef ib_div pd vdd12 vdd25 0 blq_quad_front"
    else:
        raise ValueError(f"no ring load {load!r}")
    return f"""{levels}
{spice.kit_cells()}
vdd12 vdd12 0 {{vdd}}
vdd25 vdd25 0 {{vdd_ring}}
vctrl vctrl 0 {vctrl:.5f} ac 1
vpd pd 0 0
{bits}
{bias}
xring vctrl b0 b1 b2 outp outn ib_ring vdd12 vdd25 0 blq_ring
xcw_outp outp 0 cparasitic c=10f
xcw_outn outn 0 cparasitic c=10f
{path}
.nodeset v(xring.vpg)=1.0 v(xring.vbt)=1.1"""


# Lock point

def find_lock(folder, bias):
    """Band and VCTRL of the ring at N x F_REF, from short free runs of the ring bench's deck."""
    cache = {}

    def frequency(band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in cache:
            cache[key] = ring.point(folder, band, vctrl, 0.6 * F_LOCK, bias)[0]
        return cache[key]

    band = 0
    for weight in (4, 2, 1):
        if frequency(band + weight, V_MID) <= F_LOCK:
            band += weight
    if band < 7 and abs(frequency(band + 1, V_MID) - F_LOCK) < abs(frequency(band, V_MID) - F_LOCK):
        band += 1

    low, high = V_MID - 0.1, V_MID + 0.1
    f_low, f_high = frequency(band, low), frequency(band, high)
    kvco = (f_high - f_low) / (high - low)
    vctrl = float(np.clip(low + (F_LOCK - f_low) / kvco, 0.30, 0.80))
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "f_ring": F_LOCK}


# Ring ISF

def kick_schedule(period, nodes=KICKS, part=0, parts=1):
    """(node, start) of every kick into the given nodes, one node after the other from START, and the stop time.
    With parts > 1 a run takes every parts-th kick of each node from its part on, so the runs share the phases."""
    kicks, time = [], START
    for node in nodes:
        count = KICKS[node]
        for k in range(part, count, parts):
            kicks.append((node, time + (k / count) * period))
            time += KICK_SPACING * period
    return kicks, time + KICK_SPACING * period


RECORD = ("v(xring.p1)", "v(xring.n1)", "v(outp)", "v(outn)", "v(xring.xstage1.tail)", "v(xring.vpg)", "v(xring.vbt)",
          "v(xring.bh0)", "v(xring.bh1)", "v(xring.bh2)", "v(xquad.ckp)", "v(xquad.ckn)", "v(xquad.ip)", "v(xquad.in)",
          "v(xquad.conv_i)", "v(clk_i)", "v(fbclk)")
KICK_RECORD = ("v(xring.p1)", "v(xring.n1)")


def kick_deck(lock, bias, kicks, stop, extra="", record="kicks.dat", load="quad", probes=RECORD):
    period = 1 / lock["f_ring"]
    step = period / STEPS_PER_CYCLE
    sources = []
    for index, node in enumerate(KICKS):
        current = KICK_CHARGE / (KICK_RISE + KICK_FLAT)
        points = ["0 0"]
        for name, start in kicks:
            if name == node:
                points += [f"{start:.6e} 0", f"{start + KICK_RISE:.6e} {current:.4e}",
                           f"{start + KICK_RISE + KICK_FLAT:.6e} {current:.4e}",
                           f"{start + 2 * KICK_RISE + KICK_FLAT:.6e} 0"]
        if len(points) > 1:
            sources.append(f"ikick{index} 0 {node} pwl({' '.join(points)})")
    return f"""ring ISF by charge kicks, band {lock['band']} at VCTRL {lock['vctrl']:.4f} V
{ring_lines(lock['band'], lock['vctrl'], bias, load)}
istart 0 xring.p2 pulse(0 0.5m 0 20p 20p 100p 1)
{DIVIDER_START}
{chr(10).join(sources)}
{extra}
.option method=trap rshunt=1e10
.control
set num_threads=1
tran {step:.4e} {stop:.4e} 0 {step:.4e}
set wr_singlescale
set wr_vecnames
wrdata {record} {" ".join(probes)}
.endc
.end
"""


def ring_crossings(data):
    return measure.crossings(data["time"], data["v(xring.p1)"] - data["v(xring.n1)"], 0.0)


def kick_name(node):
    return node.split(".")[-1]


def kick_run_name(node, part):
    return f"kicks_{kick_name(node)}" + (f"_{part}" if KICK_RUNS[node] > 1 else "")


def kicked_ring(folder, lock, bias, node, part=0):
    """Ring crossings through the kicks into one node, with the ring into the level shifter and divider alone.

    Each node's kicks run on their own after the same START, so the runs go side by side (the output node's in two
    runs of 29 ns and the tail's in one of 32 ns at 200 steps a cycle, against 70 ns for all in one run). The
    converters and buffers load only the divider's outputs but add about half again to a run, so they are left out
    here, as in the ring bench. The unkicked run gives the bias points and edge slopes of the whole path.
    """
    kicks, stop = kick_schedule(1 / lock["f_ring"], [node], part, KICK_RUNS[node])
    record = f"{kick_run_name(node, part)}.dat"
    spice.run(kick_deck(lock, bias, kicks, stop, record=record, load="front", probes=KICK_RECORD), folder,
              f"noise_{kick_run_name(node, part)}", outputs=[record], shared=True)
    crossings = ring_crossings(spice.table(Path(folder) / record))
    return {"crossings": crossings[crossings > START / 2], "kicks": kicks,
            "frequency": window_frequency(crossings, START / 2, kicks[0][1])}


def unkicked_ring(folder, lock, bias):
    """The whole path up to the first kick: its frequency, one cycle of the ring's nodes for the held points, the
    DC levels and the edge slopes."""
    kicks, _ = kick_schedule(1 / lock["f_ring"])
    first = kicks[0][1]
    spice.run(kick_deck(lock, bias, [], first, record="base.dat"), folder, "noise_base", outputs=["base.dat"],
              shared=True)
    data = spice.table(Path(folder) / "base.dat")
    t = data["time"]
    crossings = ring_crossings(data)
    crossings = crossings[crossings > START / 2]
    period = float(np.median(np.diff(crossings)))

    last = crossings[crossings < first][-1]
    times = last - period + np.arange(HELD_POINTS) / HELD_POINTS * period
    waveform = {name: np.interp(times, t, data[name]) for name in
                ("v(xring.p1)", "v(xring.n1)", "v(outp)", "v(outn)", "v(xring.xstage1.tail)")}
    window = (t > START / 2) & (t < first)
    dc = {name: float(np.mean(data[name][window])) for name in
          ("v(xring.vpg)", "v(xring.vbt)", "v(xring.bh0)", "v(xring.bh1)", "v(xring.bh2)", "v(outp)")}

    vdd = float(os.environ["SIGNOFF_VDD"])
    slopes = {"clock": slope(t[window], (data["v(xquad.ckp)"] - data["v(xquad.ckn)"])[window], 0.0),
              "divider": slope(t[window], (data["v(xquad.ip)"] - data["v(xquad.in)"])[window], 0.0),
              "converter": slope(t[window], data["v(xquad.conv_i)"][window], vdd / 2),
              "output": slope(t[window], data["v(clk_i)"][window], vdd / 2)}
    return {"frequency": window_frequency(crossings, START / 2, first), "waveform": waveform, "dc": dc,
            "slopes": slopes}


def ring_isf(lock, kicked, unkicked, shifted):
    """ISF of each kicked node (rad/C on a grid over the cycle) and the ring's period under the kicks.

    kicked holds each node's kicked_ring() runs, part 0 first, and shifted each node's frequency with DC_CURRENT
    into it, from dc_frequency(), which compares with part 0's frequency before its first kick.
    """
    isf, periods = {}, []
    centre = KICK_RISE + KICK_FLAT / 2
    for node in KICKS:
        phases, shifts = [], []
        for run in kicked[node]:
            crossings, kicks = run["crossings"], run["kicks"]
            period = float(np.median(np.diff(crossings)))
            periods.append(period)
            starts = np.array([start for _, start in kicks])
            found_phases, found_shifts, _ = noise.phase_shifts(crossings, starts, KICK_SETTLE_CYCLES * period)
            phases.append(found_phases + centre / period)
            shifts.append(found_shifts)
        _, values = noise.periodic_grid(np.concatenate(phases), np.concatenate(shifts) / KICK_CHARGE, HELD_POINTS * 8)
        mean = 2 * math.pi * (shifted[node] - kicked[node][0]["frequency"]) / DC_CURRENT
        isf[node] = values - np.mean(values) + mean
    return {"isf": isf, "period": float(np.mean(periods))}


def dc_frequency(folder, lock, bias, node):
    """Frequency of the ring into the level shifter and divider up to the first kick, with DC_CURRENT into a node.

    A score of kicks leaves the ISF's mean, a few percent of its swing, to sampling error, and that mean alone
    up-converts flicker noise and carries the tail bias, so it is measured directly against the kicked run of the
    same node before its first kick. Up to there both runs are equal but for the current, so the bias network's
    start-up drops out of the difference.
    """
    kicks, _ = kick_schedule(1 / lock["f_ring"])
    stop = kicks[0][1]
    name = "dc_" + node.split(".")[-1]
    deck = kick_deck(lock, bias, [], stop, extra=f"idc 0 {node} dc {DC_CURRENT:g}", record=f"{name}.dat",
                     load="front", probes=KICK_RECORD)
    spice.run(deck, folder, f"noise_{name}", outputs=[f"{name}.dat"], shared=True)
    return window_frequency(ring_crossings(spice.table(Path(folder) / f"{name}.dat")), START / 2, stop)


def window_frequency(crossings, start, stop):
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 10:
        raise measure.MeasureError(f"{inside.size} crossings between {start:.3g} and {stop:.3g} s, fewer than 10")
    return (inside.size - 1) / (inside[-1] - inside[0])


def slope(t, v, level):
    """Median |dv/dt| where v crosses level, over both edges."""
    derivative = np.gradient(v, t)
    values = []
    for edge in ("rise", "fall"):
        at = measure.crossings(t, v, level, edge)
        values += list(np.abs(np.interp(at, t, derivative)))
    if len(values) < 4:
        raise measure.MeasureError(f"only {len(values)} crossings of {level:g} V to take a slope from")
    return float(np.median(values))


# .noise runs

NOISE_SWEEP = "dec 10 1e3 1e10"


def noise_runs(folder, name, title, body, runs):
    """Run .noise once for each (alters, output, input) and return (frequency, output PSD, input-referred PSD).

    Each output is a voltage; a current is read through a 1 V/A current-controlled source on its holding source.
    """
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for index, (alters, output, source) in enumerate(runs):
        control += [f"alter @{element}[dc] = {value:.6g}" for element, value in alters.items()]
        plot = f"noise{2 * index + 1}"
        control += [f"noise {output} {source} {NOISE_SWEEP}",
                    f"wrdata {name}_{index}.dat {plot}.onoise_spectrum {plot}.inoise_spectrum"]
    deck = f"""{title}
{body}
.control
{chr(10).join(control)}
.endc
.end
"""
    outputs = [f"{name}_{index}.dat" for index in range(len(runs))]
    spice.run(deck, folder, name, outputs=outputs)
    spectra = []
    for output in outputs:
        data = spice.table(folder / output)
        columns = list(data)
        frequency, onoise, inoise = data[columns[0]], data[columns[1]], data[columns[2]]
        if not (np.all(np.isfinite(onoise)) and np.all(onoise >= 0)):
            raise measure.MeasureError(f"{name}: {output} holds a negative or undefined noise density")
        spectra.append((frequency, onoise ** 2, inoise ** 2))
    return spectra


def on_offsets(frequency, psd, at=OFFSETS):
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(psd, 1e-300))))


# Ring stage held at points of its cycle

def held_stage(folder, waveform, dc, f_ring):
    """Noise currents of stage 1 held at each point of its cycle, into a ring output and into its tail.

    Every node of the stage is held at its value in the running ring, so each device sits at its bias of that
    instant. VPG and VBT come from noiseless sources here, because the V-to-I and the tail bias are counted apart.
    With the tail node held too, its current is the tail's own noise and the tail ISF applies, which is right for
    slow noise. Near the carrier that overstates the output: a held tail removes the pair's degeneration and counts
    the pair's shot noise at both ends. So the folded part comes from a second set with the tail left free, where
    the tail noise reaches the outputs as the pair steers it.
    """
    held = {"vinp": waveform["v(outn)"], "vinn": waveform["v(outp)"], "vhp": waveform["v(xring.p1)"],
            "vhn": waveform["v(xring.n1)"]}
    tail = {"vht": waveform["v(xring.xstage1.tail)"]}

    def body(tail_held):
        nodes = {**held, **tail} if tail_held else held
        return f"""{spice.includes()}
vdd25 vdd25 0 {{vdd_ring}}
vpg vpg 0 {dc['v(xring.vpg)']:.5f}
vbt vbt 0 {dc['v(xring.vbt)']:.5f} ac 1
vbh0 bh0 0 {dc['v(xring.bh0)']:.4f}
vbh1 bh1 0 {dc['v(xring.bh1)']:.4f}
vbh2 bh2 0 {dc['v(xring.bh2)']:.4f}
{chr(10).join(f"{name} {name[1:]} 0 {values[0]:.5f}" for name, values in nodes.items())}
xstage inp inn hp hn vpg vbt bh0 bh1 bh2 vdd25 0 blq_ring_stage
hsp sp 0 vhp 1
{"vtailhold xstage.tail ht 0" if tail_held else ""}
{"hst st 0 vht 1" if tail_held else ""}"""

    runs, free = [], []
    for point in range(HELD_POINTS):
        alters = {name: values[point] for name, values in {**held, **tail}.items()}
        runs += [(alters, "v(sp)", "vbt"), ({}, "v(st)", "vbt")]
        free.append(({name: values[point] for name, values in held.items()}, "v(sp)", "vbt"))
    spectra = noise_runs(folder, "noise_held", "ring stage held at points of its cycle", body(True), runs)
    free_spectra = noise_runs(folder, "noise_held_free", "ring stage held at points of its cycle, tail free",
                              body(False), free)

    def split(spectrum):
        frequency, psd, _ = spectrum
        return on_offsets(frequency, psd), float(on_offsets(frequency, psd, [f_ring])[0])

    output, tail_noise, free_output, tail_gain = [], [], [], []
    for point in range(HELD_POINTS):
        output.append(split(spectra[2 * point]))
        tail_noise.append(split(spectra[2 * point + 1]))
        free_output.append(split(free_spectra[point]))
        frequency, psd, referred = spectra[2 * point + 1]
        tail_gain.append(math.sqrt(on_offsets(frequency, psd, [1e5])[0] / on_offsets(frequency, referred, [1e5])[0]))

    def stack(pairs):
        return np.array([low for low, _ in pairs]), np.array([white for _, white in pairs])

    return {"output": stack(output), "tail": stack(tail_noise), "free_output": stack(free_output),
            "tail_gain": np.array(tail_gain)}


# Bias, V-to-I and filter

def vctrl_sources(folder, lock, bias):
    """Input-referred noise of the V-to-I at VCTRL, and the tail bias VBT, with the ring at its DC point."""
    body = f"""{ring_lines(lock['band'], lock['vctrl'], bias)}
.option rshunt=1e10"""
    runs = [({}, "v(xring.vpg)", "vctrl"), ({}, "v(xring.vbt)", "vctrl")]
    (frequency, _, vtoi), (_, vbt, _) = noise_runs(folder, "noise_bias", "V-to-I and tail bias at the ring's DC point",
                                                    body, runs)
    return on_offsets(frequency, vtoi), on_offsets(frequency, vbt)


def filter_noise(folder, lock):
    """Noise voltage at VCTRL of the loop filter with the pump open, preset off."""
    body = f"""{spice.includes()}
vdd12 vdd12 0 {{vdd}}
vpre vpre 0 {V_MID}
vpreoff pre 0 0
vpreboff preb 0 {{vdd}}
ipump 0 vctrl dc 0 ac 1
rhold vctrl vhold 1e12 noisy=0
vhold vhold 0 {lock['vctrl']:.5f}
xlpf vctrl vpre vpre vpre pre preb 0 0 vdd12 0 blq_lpf"""
    [(frequency, psd, _)] = noise_runs(folder, "noise_filter", "loop filter noise at VCTRL", body,
                                       [({}, "v(vctrl)", "ipump")])
    return on_offsets(frequency, psd)


# Pump

def pump_noise(folder, lock):
    """Output noise current of the pump with UP and DN both on (the reset pulse), and its UP and DN currents."""
    bits = "\n".join(f"vb{k} b{k} 0 {{vdd*{(lock['band'] >> k) & 1}}}" for k in range(3))
    body = f"""{spice.includes()}
vdd12 vdd12 0 {{vdd}}
vdd25 vdd25 0 {{vdd_ring}}
iref vdd12 iref 10u
xbias iref 0 vmid vlow vhigh ib_ring ib_ef ib_div ib_cp vdd12 vdd25 0 blq_bias
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
ven en 0 {{vdd}}
{bits}
vout out 0 {lock['vctrl']:.5f} ac 1
hsense sense 0 vout 1
xcp up upb dn dnb b0 b1 b2 en ib_cp out vdd12 0 blq_cp"""
    [(frequency, psd, _)] = noise_runs(folder, "noise_pump", "pump output noise with UP and DN on", body,
                                       [({}, "v(sense)", "vout")])
    vdd = float(os.environ["SIGNOFF_VDD"])
    currents = f"""pump UP and DN currents at VCTRL {lock['vctrl']:.4f} V
{body}
.control
set num_threads=1
alter @vdn[dc] = 0
alter @vdnb[dc] = {vdd}
op
let icp_up = i(vout)
print icp_up
alter @vdn[dc] = {vdd}
alter @vdnb[dc] = 0
alter @vup[dc] = 0
alter @vupb[dc] = {vdd}
op
let icp_dn = -i(vout)
print icp_dn
.endc
.end
"""
    found = spice.measures(spice.run(currents, folder, "noise_pump_current"))
    if "icp_up" not in found or "icp_dn" not in found:
        raise measure.MeasureError("the pump current run printed no icp_up or icp_dn")
    return on_offsets(frequency, psd), found["icp_up"], found["icp_dn"]


# Edges: noise near the switching threshold over the edge's slope

CONVERTER_NODE = "xconv.comp"
TSPC_STAGES = 4


def threshold(folder, name, body, source, node_in, node_out, vdd):
    """Input level of a static chain at which its output sits at mid-supply."""
    deck = f"""{name} threshold
{body(0.0)}
.control
set num_threads=1
dc {source} 0 {vdd:.4f} 0.5m
meas dc vth find v({node_in}) when v({node_out})={vdd / 2:.4f} cross=1
.endc
.end
"""
    found = spice.measures(spice.run(deck, folder, f"{name}_threshold"))
    if "vth" not in found:
        raise measure.MeasureError(f"{name}: no input level puts the output at mid-supply")
    return found["vth"]


def static_chain(folder, name, body, source, node_in, node_out):
    """Input-referred noise (V^2/Hz on OFFSETS) of a static CMOS chain biased at its threshold."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = threshold(folder, name, body, source, node_in, node_out, vdd)
    [(frequency, _, referred)] = noise_runs(folder, name, f"{name} at its threshold", body(level),
                                            [({}, f"v({node_out})", source)])
    return on_offsets(frequency, referred), level


def reference_edge(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])

    def body(level):
        return f"""{spice.includes()}
{spice.kit_cells()}
vdd12 vdd12 0 {{vdd}}
vsrc refsrc 0 dc {level:.5f} ac 1 pulse(0 {vdd} 0.2n 50p 50p 5n 10n)
rsrc refsrc refin 100
xdrv ref_clk refin vdd12 0 sg13g2_buf_2
xcw ref_clk 0 cparasitic c=20f
vfb fb 0 0
xpfd ref_clk fb up upb dn dnb vdd12 0 blq_pfd
.option rshunt=1e10"""

    referred, level = static_chain(folder, "noise_reference", body, "vsrc", "refin", "ref_clk")
    deck = f"""reference edge slope
{body(0.0)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 0.6n
wrdata reference_edge.dat v(refin)
.endc
.end
"""
    spice.run(deck, folder, "noise_reference_slope", outputs=["reference_edge.dat"])
    data = spice.table(folder / "reference_edge.dat")
    t, v = data["time"], data["v(refin)"]
    at = measure.crossings(t, v, level)
    if at.size != 1:
        raise measure.MeasureError(f"{at.size} rising reference edges through {level:.3f} V, not one")
    edge = float(np.interp(at[0], t, np.gradient(v, t)))
    return noise.edge_timing_psd(OFFSETS, referred, edge, stages=2)


def feedback_edge(folder, slope_in):
    """The CLK_I tap buffer into the TSPC. The TSPC's own stages are counted as noisy as the tap's first.

    The TSPC has no DC point with its clock at mid-supply, so 20 fF of its clock gates stands in for it as the load.
    """
    def body(level):
        return f"""{spice.includes()}
{spice.kit_cells()}
vdd12 vdd12 0 {{vdd}}
vsrc src 0 dc {level:.5f} ac 1
rsrc src clk_i 10
xtap fbclk clk_i vdd12 0 sg13g2_buf_4
xcw fbclk 0 cparasitic c=30f"""

    referred, _ = static_chain(folder, "noise_feedback", body, "vsrc", "clk_i", "fbclk")
    return noise.edge_timing_psd(OFFSETS, referred, slope_in, stages=2 + TSPC_STAGES)


def output_buffer_edge(folder, slope_in):
    def body(level):
        return f"""{spice.includes()}
{spice.kit_cells()}
vdd12 vdd12 0 {{vdd}}
vpd pd 0 0
vsrc src 0 dc {level:.5f} ac 1
rsrc src conv 10
* The duty servo holds its trim (VT) near mid-supply while clocked, and a static input would drive it to a rail, so
* VT is held at mid-supply here. Its own noise, filtered by the servo, is left out.
vref vref 0 {{vdd / 2}}
vvt xbuf.vt 0 {{vdd / 2}}
xbuf conv pd vref clk vdd12 0 blq_obuf
xcw clk 0 cparasitic c=110f
xnext next clk vdd12 0 sg13g2_buf_8
xtap tap clk vdd12 0 sg13g2_buf_4
.option rshunt=1e10"""

    referred, _ = static_chain(folder, "noise_obuf", body, "vsrc", "conv", "clk")
    return noise.edge_timing_psd(OFFSETS, referred, slope_in, stages=2)


def quadrature_edges(folder, ring_level, slopes, f_ring):
    """Clock path and converter noise at their crossings, and the divider's kT/C over its output slope."""
    f_edge = f_ring / 2

    def body(probe):
        noise_ac = 0 if probe else 1
        return f"""{spice.includes("blq_quad")}
{spice.kit_cells()}
vdd12 vdd12 0 {{vdd}}
vdd25 vdd25 0 {{vdd_ring}}
iref vdd12 iref 10u
xbias iref 0 vmid vlow vhigh ib_ring ib_ef ib_div ib_cp vdd12 vdd25 0 blq_bias
vpd pd 0 0
vringcm ringcm 0 {ring_level:.5f}
vring ringp ringcm dc 0 ac {noise_ac}
ering ringn ringcm ringp ringcm -1
xquad ringp ringn ib_ef ib_div pd clk_i clk_q clk_ib clk_qb fbclk qtap vdd12 vdd25 0 blq_quad
{NEXT_STAGES}
vdivcm divcm 0 {{0.8 * vdd}}
vdiv divp divcm dc 0 ac {noise_ac}
ediv divn divcm divp divcm -1
xvcm vcm pd vref vdd12 0 blq_s2cbias
xconv divp divn conv convb vdd12 0 vcm pd blq_s2c
xbuf conv pd vref clk vdd12 0 blq_obuf
xcw clk 0 cparasitic c=110f
xnext next clk vdd12 0 sg13g2_buf_8
xbufb convb pd vref clkb vdd12 0 blq_obuf
xcwb clkb 0 cparasitic c=110f
xnextb nextb clkb vdd12 0 sg13g2_buf_8
iprobe 0 xquad.ip dc 0 ac {1 - noise_ac}
.option rshunt=1e10"""

    runs = [({}, "v(xquad.ckp,xquad.ckn)", "vring"), ({}, f"v({CONVERTER_NODE})", "vdiv")]
    (frequency, clock, _), (_, converter, converter_referred) = noise_runs(
        folder, "noise_quad", "clock path and converter near their crossings", body(False), runs)
    gain_squared = float(on_offsets(frequency, converter, [f_edge])[0] / on_offsets(frequency, converter_referred,
                                                                                       [f_edge])[0])

    # The dynamic latch has no DC point near its threshold, so its noise is taken as kT/C on each output node,
    # once per edge. C comes from the node's impedance at 20 GHz.
    deck = f"""divider output capacitance
{body(True)}
.control
set num_threads=1
ac lin 1 20e9 20e9
let cnode = 1 / (2 * pi * 20e9 * mag(v(xquad.ip)))
print cnode
.endc
.end
"""
    found = spice.measures(spice.run(deck, folder, "noise_divider_capacitance"))
    if not found.get("cnode", 0) > 0:
        raise measure.MeasureError("no divider output capacitance")
    energy = noise.BOLTZMANN * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    per_edge = 2 * energy / found["cnode"] / slopes["divider"] ** 2
    return {"clock": noise.edge_timing_psd(OFFSETS, on_offsets(frequency, clock), slopes["clock"]),
            "converter": noise.edge_timing_psd(OFFSETS, on_offsets(frequency, converter) / gain_squared,
                                               slopes["divider"]),
            "divider": np.full(OFFSETS.shape, 2 * per_edge / f_edge),
            "divider_capacitance": found["cnode"]}


# Whole estimate

def add_source_jobs(jobs, folder, lock, reset_pulse=RESET_PULSE):
    """Every run of the estimate as a job in folder/noise, after the job named lock, and 'noise_sources' with
    (sources, side) as sources_at() gives them. The kicked ring is the longest run, so it goes first."""
    blocks = blocks_module()
    runs = Path(folder) / "noise"
    bias = ring.bias_lines()
    kick_jobs = {node: [f"noise_{kick_run_name(node, part)}" for part in range(KICK_RUNS[node])] for node in KICKS}
    for node in KICKS:
        for part, name in enumerate(kick_jobs[node]):
            jobs.add(name, partial(lambda node, part, point: kicked_ring(runs, point, bias, node, part), node, part),
                     needs=[lock], urgency=blocks.URGENT)
    jobs.add("noise_base", lambda point: unkicked_ring(runs, point, bias), needs=[lock], urgency=blocks.SOON)
    for node in KICKS:
        jobs.add(f"noise_dc_{kick_name(node)}", partial(lambda node, point: dc_frequency(runs, point, bias, node),
                                                        node), needs=[lock], urgency=blocks.SOON)

    def isf(point, unkicked, *found):
        kicked, at = {}, 0
        for node in KICKS:
            kicked[node] = list(found[at:at + KICK_RUNS[node]])
            at += KICK_RUNS[node]
        return ring_isf(point, kicked, unkicked, dict(zip(KICKS, found[at:])))

    jobs.add("noise_isf", isf,
             needs=[lock, "noise_base", *(name for node in KICKS for name in kick_jobs[node]),
                    *(f"noise_dc_{kick_name(node)}" for node in KICKS)],
             urgency=blocks.SOON)
    jobs.add("noise_held", lambda point, unkicked: held_stage(runs, unkicked["waveform"], unkicked["dc"],
                                                              point["f_ring"]),
             needs=[lock, "noise_base"], urgency=blocks.SOON)
    jobs.add("noise_vctrl", lambda point: vctrl_sources(runs, point, bias), needs=[lock], urgency=blocks.SOON)
    jobs.add("noise_filter", lambda point: filter_noise(runs, point), needs=[lock], urgency=blocks.SOON)
    jobs.add("noise_pump", lambda point: pump_noise(runs, point), needs=[lock], urgency=blocks.SOON)
    jobs.add("noise_quad", lambda point, unkicked: quadrature_edges(runs, unkicked["dc"]["v(outp)"], unkicked["slopes"],
                                                                    point["f_ring"]),
             needs=[lock, "noise_base"], urgency=blocks.SOON)
    jobs.add("noise_reference", lambda: reference_edge(runs), urgency=blocks.SOON)
    jobs.add("noise_feedback", lambda unkicked: feedback_edge(runs, unkicked["slopes"]["output"]),
             needs=["noise_base"], urgency=blocks.SOON)
    jobs.add("noise_obuf", lambda unkicked: output_buffer_edge(runs, unkicked["slopes"]["converter"]),
             needs=["noise_base"], urgency=blocks.SOON)
    parts = ("noise_isf", "noise_base", "noise_held", "noise_vctrl", "noise_filter", "noise_pump", "noise_quad",
             "noise_reference", "noise_feedback", "noise_obuf")
    return jobs.add("noise_sources", lambda *found: gather_sources(folder, reset_pulse, **dict(zip(parts, found))),
                    needs=parts, urgency=blocks.SOON)


def sources_at(folder, lock, reset_pulse):
    """Every noise source's PSD on OFFSETS, by kind, and the side figures of the runs."""
    jobs = blocks_module().Jobs()
    jobs.add("noise_lock", lambda: lock)
    add_source_jobs(jobs, folder, "noise_lock", reset_pulse)
    return jobs.run().result("noise_sources")


def gather_sources(folder, reset_pulse, noise_isf, noise_base, noise_held, noise_vctrl, noise_filter, noise_pump,
                   noise_quad, noise_reference, noise_feedback, noise_obuf):
    held, (vtoi, vbt), filtered, quad = noise_held, noise_vctrl, noise_filter, noise_quad
    pump, icp_up, icp_dn = noise_pump

    isf_output, isf_tail = noise_isf["isf"]["xring.p1"], noise_isf["isf"]["xring.xstage1.tail"]
    ring_own = (noise.ring_phase_psd(OFFSETS, isf_output, *held["output"], copies=6, part="low") +
                noise.ring_phase_psd(OFFSETS, isf_tail, *held["tail"], copies=3, part="low") +
                noise.ring_phase_psd(OFFSETS, isf_output, *held["free_output"], copies=6, part="white"))
    ring_held_tail = (noise.ring_phase_psd(OFFSETS, isf_output, *held["output"], copies=6) +
                      noise.ring_phase_psd(OFFSETS, isf_tail, *held["tail"], copies=3))
    # VBT moves all three tails together, so its gain adds over the stages before squaring
    tail_gain = noise.held_to_grid(held["tail_gain"], isf_tail.size)
    vbt_gain = 3 * float(np.mean(isf_tail * tail_gain))
    ring_bias = vbt_gain ** 2 * vbt / (2 * math.pi * OFFSETS) ** 2

    np.savez(Path(folder) / "noise_ring.npz", offsets=OFFSETS, isf_output=isf_output, isf_tail=isf_tail,
             output_low=held["output"][0], output_white=held["output"][1], tail_low=held["tail"][0],
             tail_white=held["tail"][1], free_output_white=held["free_output"][1], tail_gain=held["tail_gain"],
             vbt=vbt, vtoi=vtoi)

    sources = {
        "ring": ("ring", ring_own),
        "ring_bias": ("ring", ring_bias),
        "vtoi": ("vctrl", vtoi),
        "filter": ("vctrl", filtered),
        "pump": ("current", noise.gated_psd(pump, reset_pulse * F_REF)),
        "reference": ("input_timing", noise_reference),
        "feedback": ("input_timing", noise_feedback),
        "clock_path": ("output_timing", quad["clock"]),
        "divider": ("output_timing", quad["divider"]),
        "converter": ("output_timing", quad["converter"]),
        "output_buffer": ("output_timing", noise_obuf),
    }
    side = {"ring_free_l1m_dbc": float(noise.dbc(np.interp(1e6, OFFSETS, ring_own + ring_bias))),
            "ring_own_l1m_dbc": float(noise.dbc(np.interp(1e6, OFFSETS, ring_own))),
            "ring_held_tail_l1m_dbc": float(noise.dbc(np.interp(1e6, OFFSETS, ring_held_tail))),
            "vtoi_noise_20m_nv": 1e9 * math.sqrt(float(np.interp(20e6, OFFSETS, vtoi))),
            "filter_noise_1m_nv": 1e9 * math.sqrt(float(np.interp(1e6, OFFSETS, filtered))),
            "vbt_gain_mhz_mv": vbt_gain / (2 * math.pi) / 1e9,
            "isf_output_rms": float(np.sqrt(np.mean(isf_output ** 2))),
            "isf_output_mean": float(np.mean(isf_output)),
            "isf_tail_mean": float(np.mean(isf_tail)),
            "divider_node_ff": 1e15 * quad["divider_capacitance"],
            "icp_up_ua": 1e6 * icp_up, "icp_dn_ua": 1e6 * icp_dn,
            "ring_period_ps": 1e12 * noise_isf["period"],
            "ring_period_unkicked_ps": 1e12 / noise_base["frequency"]}
    return sources, side


def write_psd(folder, offset, result):
    names = list(result["psd"])
    total = sum(result["psd"].values())
    columns = [offset] + [noise.dbc(result["psd"][name]) for name in names] + [noise.dbc(total)]
    np.savetxt(folder / "noise_psd.csv", np.column_stack(columns), delimiter=",", fmt="%.6g",
               header="offset_hz," + ",".join(f"{name}_dbc" for name in names) + ",total_dbc", comments="")


def jitter(folder, blocks, loop_for=None, n=N_TOTAL, reset_pulse=RESET_PULSE):
    """The estimate at the band that the sequencer picks for n, from a model bench's block measurements.

    Returns the figures as a dict. It is an estimate from simulated sensitivities and device noise.
    """
    folder = Path(folder)
    band = blocks_module().sequencer_band(blocks.ring, n * F_REF, blocks.vmid)
    point = blocks.lock_point(band, n)
    if point is None:
        raise measure.MeasureError(f"band {band} does not reach {n * F_REF / 1e9:.1f} GHz")
    lock = {"band": band, "vctrl": point[0], "kvco": point[1], "f_ring": n * F_REF}
    parameters = (loop_for or blocks.loop_for)(band, n)
    return figures(folder, lock, parameters, reset_pulse)


def blocks_module():
    import blocks
    return blocks


def add_jobs(jobs, folder, n=N_TOTAL, reset_pulse=RESET_PULSE):
    """The estimate as jobs after the block jobs: the lock point once 'ring' and 'pump_b3' are done, and 'jitter'
    with the figures once 'blocks' is done too."""
    blocks = blocks_module()

    def lock_point(ring_bands, pump):
        band = blocks.sequencer_band(ring_bands, n * F_REF, pump.vmid)
        vctrl = ring_bands[band].lock_vctrl(n * F_REF)
        if vctrl is None:
            raise measure.MeasureError(f"band {band} does not reach {n * F_REF / 1e9:.1f} GHz")
        return {"band": band, "vctrl": vctrl, "kvco": float(ring_bands[band].kvco_at(vctrl)), "f_ring": n * F_REF}

    jobs.add("noise_lock", lock_point, needs=["ring", "pump_b3"], urgency=blocks.URGENT)
    add_source_jobs(jobs, folder, "noise_lock", reset_pulse)
    return jobs.add("jitter", lambda lock, found, measured: estimate_figures(
        folder, lock, measured.loop_for(lock["band"], n), *found), needs=["noise_lock", "noise_sources", "blocks"],
        urgency=blocks.SOON)


def figures(folder, lock, parameters, reset_pulse):
    return estimate_figures(folder, lock, parameters, *sources_at(folder, lock, reset_pulse))


def estimate_figures(folder, lock, parameters, sources, side):
    """Figures of the estimate. It is an estimate from simulated sensitivities and device noise."""
    result = noise.estimate(parameters, lock["f_ring"], OFFSETS, sources)
    write_psd(folder, OFFSETS, result)
    values = {"jitter_ps": 1e12 * result["jitter_s"], "band": lock["band"], "vctrl_v": lock["vctrl"],
              "kvco_ghz_v": lock["kvco"] / 1e9, "icp_ua": 1e6 * parameters.icp,
              "bandwidth_mhz": loop.bandwidth_hz(parameters) / 1e6}
    values.update({f"share_{name}_pct": share for name, share in result["share_pct"].items()})
    values.update({f"{name}_fs": 1e15 * value for name, value in result["jitter_by_source_s"].items()})
    values.update(side)
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reset-pulse", type=float, default=RESET_PULSE)
    arguments = parser.parse_args()
    folder = spice.run_folder()

    lock = find_lock(folder, ring.bias_lines())
    small = blocks_module().measure_small_signal(folder)
    _, icp_up, icp_dn = pump_noise(folder, lock)
    parameters = loop.LoopParameters(icp=0.5 * (icp_up + icp_dn), r1=small["r1"], c1=small["c1"], c2=small["c2"],
                                     kvco=lock["kvco"], n=N_TOTAL, f_ref=F_REF, vtoi_pole_hz=small["vtoi_pole_hz"])
    values = figures(folder, lock, parameters, arguments.reset_pulse)
    (folder / "noise_figures.json").write_text(json.dumps(values, indent=1))
    print("# jitter: an estimate from simulated sensitivities and device noise, not a noise transient")
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "noise bench")
