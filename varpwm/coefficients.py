"""Coefficients of the loop model, each measured at the corner with a short block bench on the cells."""

import json
import os
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .deck import run_deck

CARRIER_HZ = 1e6
LOAD_OHM = 16.0
LOAD_H = 44e-6
SOURCE_OHM = 100.0
BAND = (20.0, 2e6)                # integrator fit: above the bench's DC feedback, below the capacitor feedthrough
SLOPES = (1.0, 1.5, 2.0)           # comparator input slope, times 0.3 mV/ns
SHIFTS = (-0.125, 0.0, 0.125)      # pin shift, moves the comparator common mode by 0.4 times this


class CoefficientError(RuntimeError):
    """A block bench failed or printed a figure that can't be read."""


# DECKS

def simulate(folder, name, body):
    """Run one block deck at the corner and return its output, which must hold every printed figure."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    done = run_deck(folder, name, f"{name} block bench for the loop model\n{header}\n.include {netlist}\n{body}\n.end\n")
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", log):
        raise CoefficientError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def figures(log, names, where):
    """The values printed as 'name = number' for each of names."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
        try:
            found[name] = float(match[1])
        except (TypeError, ValueError):
            raise CoefficientError(f"{where}: no figure '{name}'") from None
        if not np.isfinite(found[name]):
            raise CoefficientError(f"{where}: '{name}' is not a number")
    return found


def table(path, columns):
    """A wrdata file as an array, checked for its width and finite values."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CoefficientError(f"can't read {path}: {error}") from None
    if data.shape[1] != columns or len(data) < 5 or not np.all(np.isfinite(data)):
        raise CoefficientError(f"{path} is not a table of {columns} finite columns")
    return data


# INTEGRATOR RESPONSE

def integrator_response(frequency, tau_in, tau_zero, gain, gbw_hz, feedback=0.0):
    """Differential output over differential input of an OTA integrator with a one-pole open-loop gain.

    tau_in is R_in C and tau_zero R_zero C. feedback is R_in/R_fb of a resistor that returns the
    far end of the loop to the same summing node, which sets the leakage at low frequency.
    """
    s = 2j * np.pi * np.asarray(frequency, float)
    open_loop = gain / (1 + s * gain / (2 * np.pi * gbw_hz))
    branch = s * tau_in / (1 + s * tau_zero)          # R_in times the capacitor branch's admittance
    node = 1 + feedback                               # R_in times the resistive conductance at the node
    return -1 / (branch * (1 + 1 / open_loop) + node / open_loop)


def fit_integrator(frequency, response, guess, feedback=0.0, zero=True):
    """tau_in, tau_zero, gain and gbw_hz that fit a measured complex response, by least squares on log."""
    def residual(p):
        tau_in, tau_zero, gain, gbw = np.exp(p[0]), (np.exp(p[1]) if zero else 0.0), np.exp(p[2]), np.exp(p[3])
        ratio = integrator_response(frequency, tau_in, tau_zero, gain, gbw, feedback) / response
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    frequency, response = frequency[band], response[band]
    start = np.log([guess[0], max(guess[1], 1e-12), guess[2], guess[3]])
    result = least_squares(residual, start, method="lm" if zero else "trf")
    error = np.max(np.abs(residual(result.x)))
    tau_in, tau_zero, gain, gbw = np.exp(np.minimum(result.x, 700))
    return {"tau_in": tau_in, "tau_zero": tau_zero if zero else 0.0, "gain": gain, "gbw_hz": gbw,
            "fit_error": float(error)}


# BLOCK BENCHES

SUPPLY = """
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
ibias vdd ib dc 10u
"""

INT2_LOAD = """
xloadp1 outp loadp 0 rppd w=0.5u l=97.8u b=3
xloadp2 loadp mid 0 rppd w=0.5u l=97.8u b=3
xloadn1 outn loadn 0 rppd w=0.5u l=97.8u b=3
xloadn2 loadn mid 0 rppd w=0.5u l=97.8u b=3
"""


# int1 from a balanced 100 ohm source, with int2's input as load. The legs follow the output at
# DC only, so the loop closes through Rf for the operating point and the legs are at AC ground.
INT1_NETWORK = SUPPLY + """
vin sourcep mid dc 0 ac 1
esourcen sourcen mid sourcep mid -1
rsourcep sourcep inp 100
rsourcen sourcen inn 100
xdut inp inn legp legn outp outn ib 0 vdd 0 int1
""" + INT2_LOAD + """
eholdp holdp mid outn outp 0.5
eholdn holdn mid outp outn 0.5
rholdp holdp legp 100k
rholdn holdn legn 100k
choldp legp mid 100u
choldn legn mid 100u
"""


def int1(folder):
    body = INT1_NETWORK + """
.control
alter vin dc = 0.01
op
let current = (v(sourcep) - v(inp)) / 100
let r_in = (v(inp) - v(xdut.gn)) / current
let r_fb = (v(xdut.gn) - v(legn)) / current
print r_in r_fb
alter vin dc = 0
ac dec 10 1 100meg
let response = (v(outp) - v(outn)) / 2
wrdata int1_ac.txt real(response) imag(response)
.endc
"""
    log = simulate(folder, "int1", body)
    found = figures(log, ["r_in", "r_fb"], "int1")
    data = table(folder / "int1_ac.txt", 4)
    frequency, response = data[:, 0], data[:, 1] + 1j * data[:, 3]
    tau = 1 / (2 * np.pi * 1e4 * np.abs(response[np.argmin(np.abs(frequency - 1e4))]))
    fit = fit_integrator(frequency, response, (tau, 0, 3e3, 10e6), feedback=found["r_in"] / found["r_fb"],
                         zero=False)
    return {"r_in": found["r_in"], "r_fb": found["r_fb"], "c": fit["tau_in"] / found["r_in"],
            "gain": fit["gain"], "gbw_hz": fit["gbw_hz"], "fit_error": fit["fit_error"],
            "clamp_v": clamp(folder, "int1", "xdut inp inn mid mid outp outn ib 0 vdd 0 int1\n"
                             "rsourcep sourcep inp 100\nrsourcen sourcen inn 100\n")}


def int2(folder):
    body = SUPPLY + """
vin drive 0 dc 0 ac 1
* The output returns to the input below 1e-6 Hz only, so the operating point is defined.
efeedback raw 0 outp outn 1
rfeedback raw slow 1meg
cfeedback slow 0 1
bsourcep inp 0 v = v(mid) + v(drive) + 0.5 * v(slow)
bsourcen inn 0 v = v(mid) - v(drive) - 0.5 * v(slow)
xdut inp inn outp outn ib 0 vdd 0 int2
* pwm_sum as load, four 200 kohm units a side to about 0.6 vdd
rloadp outp cp 50k
rloadn outn cn 50k
vcp cp 0 {0.6*vdd}
vcn cn 0 {0.6*vdd}

.control
op
ac dec 10 1 100meg
let response = (v(outp) - v(outn)) / 2
wrdata int2_ac.txt real(response) imag(response)
.endc
"""
    simulate(folder, "int2", body)
    data = table(folder / "int2_ac.txt", 4)
    frequency, response = data[:, 0], data[:, 1] + 1j * data[:, 3]
    tau = 1 / (2 * np.pi * 1e3 * np.abs(response[np.argmin(np.abs(frequency - 1e3))]))
    high = np.abs(response[np.argmin(np.abs(frequency - 1e6))])
    fit = fit_integrator(frequency, response, (tau, high * tau, 3e3, 10e6))
    capacitance = capacitor(folder, f"cap_cmim {zero_capacitor(Path(os.environ['SIGNOFF_NETLIST']).read_text())}", 2)
    return {"r_in": fit["tau_in"] / capacitance, "r_zero": fit["tau_zero"] / capacitance, "c": capacitance,
            "gain": fit["gain"], "gbw_hz": fit["gbw_hz"], "fit_error": fit["fit_error"],
            "clamp_v": clamp(folder, "int2", "xdut inp inn outp outn ib 0 vdd 0 int2\n"
                             "rsourcep sourcep inp 1\nrsourcen sourcen inn 1\n")}


def zero_capacitor(netlist):
    """Size of one of int2's C2 units, as its netlist draws it."""
    found = re.search(r"(?ms)^\.subckt int2_net\b.*?^x\w+\s+\S+\s+outp\s+cap_cmim\s+(w=\S+\s+l=\S+)", netlist)
    if not found:
        raise CoefficientError("no C2 unit (a cap_cmim into outp) in int2_net")
    return found[1]


def clamp(folder, name, dut):
    """Largest differential output of an integrator driven hard with no DC feedback."""
    body = SUPPLY + f"""
vin sourcep mid dc 0.1
esourcen sourcen mid sourcep mid -1
{dut}
.control
op
let clamp_pos = v(outp) - v(outn)
print clamp_pos
alter vin dc = -0.1
op
let clamp_neg = v(outn) - v(outp)
print clamp_neg
.endc
"""
    found = figures(simulate(folder, f"{name}_clamp", body), ["clamp_pos", "clamp_neg"], f"{name} clamp")
    return min(abs(found["clamp_pos"]), abs(found["clamp_neg"]))


def capacitor(folder, device, count):
    body = f"""
vdrive a 0 dc 0.6 ac 1
xc a 0 {device}
.control
ac lin 1 1meg 1meg
let c_f = imag(-i(vdrive)) / (2 * pi * 1e6)
print c_f
.endc
"""
    return count * figures(simulate(folder, "capacitor", body), ["c_f"], "capacitor")["c_f"]


def summing(folder):
    """Weights of the carrier, the input and the loop filter on cp - cn of pwm_core, from small DC steps."""
    body = """
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vtri tri mid dc 0
vtref tref mid dc 0
vinp inp mid dc 0
vinn inn mid dc 0
vlfp lfp mid dc 0
vlfn lfn mid dc 0
ibias vdd ib 10u
xcore lfp lfn inp inn tri tref out ib vdd 0 pwm_core

.control
dc vtri 0 0.01 0.01
let difference = v(xcore.cp) - v(xcore.cn)
let w_carrier = (difference[1] - difference[0]) / 0.01
print w_carrier
dc vinp 0 0.01 0.01
let difference = v(xcore.cp) - v(xcore.cn)
let w_input = (difference[1] - difference[0]) / 0.01
print w_input
dc vlfp 0 0.01 0.01
let difference = v(xcore.cp) - v(xcore.cn)
let w_filter = (difference[1] - difference[0]) / 0.01
print w_filter
.endc
"""
    return figures(simulate(folder, "summing", body), ["w_carrier", "w_input", "w_filter"], "summing")


def carrier(folder):
    """Peak-to-peak of tri - tref and the mean of tri - tref, settled, with pwm_core as load."""
    body = """
vdd_carrier vdd_carrier 0 {vdd}
vdd_core vdd_core 0 {vdd}
ien_carrier vdd_carrier ib_carrier 10u
ien_core vdd_core ib_core 10u
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
renable enable_source en 50
vhold hold_source 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
rhold hold_source hold 50
vmid mid_source 0 {vdd/2}
rinp mid_source inp 100
rinn mid_source inn 100
rlfp mid_source lfp 100
rlfn mid_source lfn 100
xcore lfp lfn inp inn tri tref out ib_core vdd_core 0 pwm_core
xdut clk tri tref ib_carrier en hold vdd_carrier 0 carrier
.save v(tri) v(tref)
.tran 2n 16u

.control
run
linearize v(tri) v(tref)
let wave = v(tri) - v(tref)
meas tran top max wave from=12u to=16u
meas tran bottom min wave from=12u to=16u
meas tran centre avg wave from=12u to=16u
let amplitude_v = top - bottom
let offset_v = centre
print amplitude_v offset_v
.endc
"""
    return figures(simulate(folder, "carrier", body), ["amplitude_v", "offset_v"], "carrier")


def comparator(folder):
    """Delay table of pwm_core from cp - cn to its output, at three slopes and three common modes."""
    lines = []
    for slope in SLOPES:
        for shift in SHIFTS:
            lines.append(f"""alterparam slope = {slope}
alterparam shift = {shift}
reset
tran 0.1n 1.15u 0 0.5n
let difference = v(xcore.cp) - v(xcore.cn)
let output = v(out) - v(vdd) / 2
meas tran cross_up when difference=0 rise=1
meas tran out_up when output=0 rise=1
meas tran cross_down when difference=0 fall=1
meas tran out_down when output=0 fall=1
let rise_ns = (out_up - cross_up) * 1e9
let fall_ns = (out_down - cross_down) * 1e9
print rise_ns fall_ns
destroy all""")
    body = """
.param slope=1.0 shift=0
.param ramp={0.06/0.9} edge={0.12/(slope*0.3e6)}
vdd vdd 0 {vdd}
ibias vdd ib 10u
vtri tri_source 0 pwl(0 {vdd/2-ramp} 200n {vdd/2-ramp} {2e-7+edge} {vdd/2+ramp} {4e-7+edge} {vdd/2+ramp} {4e-7+2*edge} {vdd/2-ramp})
vtref tref_source 0 pwl(0 {vdd/2+ramp} 200n {vdd/2+ramp} {2e-7+edge} {vdd/2-ramp} {4e-7+edge} {vdd/2-ramp} {4e-7+2*edge} {vdd/2+ramp})
vmid mid_source 0 {vdd/2+shift}
rtri tri_source tri 100
rtref tref_source tref 100
rinp mid_source inp 100
rinn mid_source inn 100
rlfp mid_source lfp 100
rlfn mid_source lfn 100
xcore lfp lfn inp inn tri tref out ib vdd 0 pwm_core
xload_n stage out 0 0 sg13_lv_nmos w=1u l=0.13u
xload_p stage out vdd vdd sg13_lv_pmos w=2u l=0.13u
.save v(xcore.cp) v(xcore.cn) v(out) v(vdd)

.control
""" + "\n".join(lines) + "\n.endc\n"
    log = simulate(folder, "comparator", body)
    pairs = re.findall(r"(?m)^rise_ns\s*=\s*(\S+)\s*\n\s*fall_ns\s*=\s*(\S+)", log)
    if len(pairs) != len(SLOPES) * len(SHIFTS):
        raise CoefficientError(f"comparator: {len(pairs)} delay pairs printed, not {len(SLOPES) * len(SHIFTS)}")
    rows = []
    for (slope, shift), (rise, fall) in zip(((a, b) for a in SLOPES for b in SHIFTS), pairs):
        rise, fall = float(rise), float(fall)
        if not (0 < rise < 100 and 0 < fall < 100):
            raise CoefficientError(f"comparator: delay {rise} ns, {fall} ns at slope {slope}, shift {shift}")
        rows.append([slope * 0.3e-3, 0.4 * shift, rise, fall])
    return rows


def bridge(folder):
    """Dead time, switch resistance and edge time, with 25 mA DC out of the legs into the receiver."""
    body = """
.param duty = {0.5 + 0.025*17.1/(2*vdd)}
vvdd vdd 0 {vdd}
vpvdd pvdd 0 {pvdd}
vin in_ext 0 pulse(0 {vdd} 0.2u 1n 1n {duty*1u - 1n} 1u)
rin in_ext in 50
ven en 0 {vdd}
xdut in en outp outn vdd 0 pvdd 0 bridge
vsense outp load_a 0
rload load_a load_b 16
lload load_b outn 44u
.save v(outp) v(outn) i(vsense) v(pvdd)
.save v(xdut.gate_hp) v(xdut.gate_lp) v(xdut.gate_hn) v(xdut.gate_ln)

.control
tran 20p 4u 0 1n
let half = v(pvdd)[0] / 2
let ghp = v(xdut.gate_hp)
let glp = v(xdut.gate_lp)
meas tran dead_rise trig glp val=half fall=1 td=3u targ ghp val=half fall=1 td=3u
meas tran dead_fall trig ghp val=half rise=1 td=3u targ glp val=half rise=1 td=3u
let dead_time_ns = (dead_rise + dead_fall) / 2 * 1e9

* Switch resistance from the leg drops in the middle of each phase
meas tran up_at when v(outp)=half rise=1 td=3u
meas tran down_at when v(outp)=half fall=1 td=3u
let high_mid = (up_at + down_at) / 2
let low_mid = down_at + 0.25u
meas tran current find i(vsense) at=high_mid
meas tran drop_high find v(outp) at=high_mid
meas tran drop_low find v(outn) at=high_mid
let r_high_ohm = (v(pvdd)[0] - drop_high) / current
let r_low_ohm = drop_low / current

* Edge time, 10 % to 90 % of the supply
let share = v(outp) / v(pvdd)[0]
meas tran edge_start when share=0.1 rise=1 td=3u
meas tran edge_stop when share=0.9 rise=1 td=3u
let edge_ns = (edge_stop - edge_start) * 1e9
print dead_time_ns r_high_ohm r_low_ohm edge_ns current
.endc
"""
    return figures(simulate(folder, "bridge", body), ["dead_time_ns", "r_high_ohm", "r_low_ohm", "edge_ns"], "bridge")


def noise(folder):
    """Input-referred differential noise density of int1 in its network, from .noise."""
    body = INT1_NETWORK + """
.control
op
noise v(outp,outn) vin dec 10 10 100k 1
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
let in_uvrms = 2e6 * inoise_total
print in_uvrms
.endc
"""
    log = simulate(folder, "noise", body)
    data = table(folder / "noise.txt", 2)
    # vin carries half of the differential input
    return {"frequency_hz": data[:, 0].tolist(), "density_v": (2 * data[:, 1]).tolist(),
            "in_uvrms_20k": figures(log, ["in_uvrms"], "noise")["in_uvrms"]}


# ALL COEFFICIENTS

def measure(folder):
    """Every coefficient of the model at the corner in SIGNOFF_VDD, as the model's dictionary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    pvdd = float(os.environ.get("SIGNOFF_PVDD", vdd))
    weights = summing(folder)
    wave = carrier(folder)
    switch = bridge(folder)
    coefficients = {
        "vdd": vdd, "pvdd": pvdd,
        "int1": int1(folder),
        "int2": int2(folder),
        "sum": weights,
        "carrier": {"frequency_hz": CARRIER_HZ, "amplitude_v": wave["amplitude_v"], "offset_v": wave["offset_v"]},
        "comparator": {"offset_v": 0.0, "delay": comparator(folder)},
        "bridge": switch,
        "load": {"r_ohm": LOAD_OHM, "l_h": LOAD_H},
        "source_ohm": SOURCE_OHM,
        "noise": noise(folder),
    }
    (folder / "coefficients.json").write_text(json.dumps(coefficients, indent=1))
    return coefficients
