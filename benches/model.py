"""Model testbench: the Verilog-A model's parameters from block simulations at the corner, then the
model and the transistor chain side by side on attenuation, corner frequency and noise."""

import json
import math
import os
import re
import sys

import numpy as np

from chain import (CLOCK_PERIOD, MACRO, ROOT, STATIC_ENABLES, clock_pulses, corner_nodes, deck, folder, run, step_cycles,
                   trim_code, wide)

from measure import MeasureError
from measure.chain_model import fit_second_order, front, ota_noise, output_noise
from measure.data import read_complex, read_wrdata
from measure.response import attenuation, corner, level_db
from measure.settling import settling_time, step_settling
from measure.spectrum import envelope, tone

MODEL_LINE = "xdut vdda vddl 0 inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1 txfilter_model"
BANK_SCALE = (0.815, 0.03135)
DAC = {"r_dac": 200e3, "c_dac": 1e-12}
FIT_TOP = 100e6
FIT_LIMIT_DB = 0.3
# the mirror fit is judged up to twice the stopband frequency, where it sets the attenuation
JUDGED_TO = 60e6
# enable steps in us, spaced as the sequencer spaces them
BIAS_AT = 0.1
AMP_AT = BIAS_AT + step_cycles()["BIAS"] * CLOCK_PERIOD * 1e6
OUT_AT = AMP_AT + step_cycles()["AMP"] * CLOCK_PERIOD * 1e6
END = OUT_AT + 0.9
WAKE_ENABLE, WAKE_RECORD, TONE = 0.5e-6, 6.5e-6, 2e6

# parameters printed in the units of the field, as name, factor
PRINTED = {"r_m": ("r_m_ohm", 1), "c_m_bank": ("c_m_bank_pf", 1e12), "v_b": ("v_b_v", 1), "f_m": ("f_m_mhz", 1e-6),
           "tau_zm": ("tau_zm_ns", 1e9), "r1": ("r1_ohm", 1), "r2": ("r2_ohm", 1), "c1_bank": ("c1_bank_pf", 1e12),
           "c1_wire": ("c1_wire_pf", 1e12), "c2_bank": ("c2_bank_pf", 1e12), "c2_wire": ("c2_wire_pf", 1e12),
           "c_p": ("c_p_pf", 1e12), "c_x": ("c_x_pf", 1e12), "f_f": ("f_f_mhz", 1e-6), "tau_zf": ("tau_zf_ns", 1e9),
           "i_q": ("i_q_ma", 1e3), "en2": ("en_nv_rthz", None), "irep2": ("irep_pa_rthz", None),
           "tau_bias": ("tau_bias_us", 1e6), "tau_amp": ("tau_amp_us", 1e6), "tau_out": ("tau_out_us", 1e6)}

# passives: cell, instance, and for banks the DC levels of their two plates
RESISTORS = {"r_m": ("mirror", "xrm"), "r1": ("conditioner", "xr1_p"), "r2": ("conditioner", "xr2_p")}
BANKS = {"c_m": ("mirror", "xcm", 1.9, 0.0), "c1": ("conditioner", "xc1_p", 1.6, 0.0),
         "c2": ("conditioner", "xc2_p", 1.6, 1.6)}


def block(title, body, control):
    """A block deck on the corner's netlist; the header comes last so that its parameters win."""
    lines = [title, f'.include "{os.environ["SIGNOFF_NETLIST"]}"', *body, f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_sources(code, gain=0):
    """Trim bits at the code, the run's corner mode, and the gain code."""
    mode = wide()
    lines = [f"vt{bit} t{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(4)]
    lines += [f"vwd wd 0 {{vdd*{mode}}}", f"vwdb wdb 0 {{vdd*{1 - mode}}}"]
    for bit in range(2):
        state = (gain >> bit) & 1
        lines += [f"vg{bit} g{bit} 0 {{vdd*{state}}}", f"vg{bit}b g{bit}b 0 {{vdd*{1 - state}}}"]
    return lines


def bias_block(loads):
    """The bias cell on enabled supplies; outputs in `loads` end in a diode as in the blocks that
    they feed."""
    lines = ["vdda vdda 0 {vdd}", "ven en 0 {vdd}", "venb enb 0 0",
             "xbias vdda 0 en enb vcm ib1 ib2 ib3 ib4 ib5 bias"]
    lines += [f"xload{name} {name} {name} 0 0 sg13_hv_nmos w=2u l=1u" for name in loads]
    return lines


def checked(output, names):
    """Values that a deck printed as "name = value"; any missing one stops the bench."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
        try:
            values[name] = float(found[-1])
        except (IndexError, ValueError):
            sys.exit(f"the block run printed no {name}")
        if not math.isfinite(values[name]):
            sys.exit(f"the block run printed {name} = {found[-1]}")
    return values


def drawn(cell, instance, pattern):
    """The size of an instance as its cell gives it, for a lone copy of the device."""
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        if line.split()[:1] == [instance]:
            found = re.search(pattern, line.split("$")[0])
            if found:
                return found.group(1)
    sys.exit(f"cells/{cell}.spice has no {instance} of the form {pattern}")


def passives(code):
    """Resistors and trim banks at the corner and code, from a lone device each at 1 MHz, sized
    as the cells draw them."""
    body = ["vdda vdda 0 {vdd}", *trim_sources(code)]
    control = ["ac lin 1 1meg 1meg"]
    for name, (cell, instance) in RESISTORS.items():
        size = drawn(cell, instance, r"\brppd\s+(w=\S+\s+l=\S+)")
        body += [f"vs_{name} a_{name} 0 dc 0 ac 1", f"x_{name} a_{name} 0 0 rppd {size}"]
        control.append(f"let {name} = 1 / real(-i(vs_{name}))")
        control.append(f"print {name}")
    for name, (cell, instance, level, bottom) in BANKS.items():
        sizes = drawn(cell, instance, r"\bmode_bank\s+(c=\S+\s+wide=\S+\s+switch=\S+)")
        body += [f"vs_{name} a_{name} 0 dc {level} ac 1", f"vb_{name} b_{name} 0 {bottom}",
                 f"x_{name} a_{name} b_{name} 0 vdda t0 t1 t2 t3 wd wdb mode_bank {sizes}"]
        control.append(f"let {name} = imag(-i(vs_{name})) / (2 * pi * 1meg)")
        control.append(f"print {name}")
    output = run("model_passives", block("txfilter model: resistors and trim banks", body, control))
    return checked(output, [*RESISTORS, *BANKS])


def mirror_response(code, values, step=0):
    """The mirror's gain-two section at gain code `step`, from the DAC current to its output
    current with R_M and C_M, less the passive pole that the model draws at its input."""
    body = [*bias_block(["ib2", "ib3", "ib4", "ib5"]), *trim_sources(code, step),
            "vcms cms 0 1.0",
            "idac 0 a dc 0.25m ac 1", f"rdac a 0 {DAC['r_dac']:g} noisy=0", f"cdac a 0 {DAC['c_dac']:g}",
            "vmeas vo vo_s 0", "vvo vo_s 0 dc 1.5",
            "xm vdda 0 a b b vo vcm cms ib1 en enb t0 t1 t2 t3 wd wdb g0 g0b g1 g1b mirror"]
    # the output ends in a source at vcm's level, as v_in sits at vcm; the common-mode sink is
    # set where the output carries no DC current, as the cmfb sets it
    name = f"model_mirror{step or ''}"
    control = ["op", "let vcm0 = v(vcm)", "alter vvo dc = $&vcm0",
               "dc vcms 0.6 1.4 0.005", "meas dc cms0 when i(vmeas)=0", "print cms0",
               "alter vcms dc = $&cms0", "op", "print v(b)",
               f"ac dec 40 100k {FIT_TOP:g}", f"wrdata {name}.txt i(vmeas)"]
    output = run(name, block("txfilter model: mirror with its real pole", body, control))
    checked(output, ["cms0"])
    frequency, (current,) = read_complex(folder() / f"{name}.txt", 1)
    section = current / front(frequency, {**values, **DAC})
    return frequency, section * np.sign(section[0].real)


def mirror_section(code, values):
    frequency, section = mirror_response(code, values)
    try:
        gain, f0, q, tau_zero, error_db = fit_second_order(frequency, section, judged_to=JUDGED_TO)
    except MeasureError as error:
        sys.exit(f"mirror fit: {error}")
    if error_db > FIT_LIMIT_DB:
        sys.exit(f"mirror fit: {error_db:.2f} dB from the block's response up to {JUDGED_TO / 1e6:g} MHz, "
                 f"more than {FIT_LIMIT_DB} dB")
    return {"gain_m": gain, "f_m": f0, "q_m": q, "tau_zm": tau_zero}, error_db


def mirror_steps(code, values):
    """The mirror's in-band gain at 1 MHz at gain codes 1 to 3 against code 0; the model keeps the
    section's dynamics of code 0 in every step."""
    levels = {}
    for step in (0, 1, 2, 3):
        frequency, section = mirror_response(code, values, step)
        levels[step] = abs(np.interp(1e6, frequency, section.real) + 1j * np.interp(1e6, frequency, section.imag))
    return {f"step_{step}": levels[step] / levels[0] for step in (1, 2, 3)}


def conditioner_block(code, values, temperature):
    """The extracted conditioner's node capacitances, its follower's closed loop and its noise,
    probed at v_in, the R2 C2 node and the X and XFB ports."""
    body = [*bias_block(["ib1", "ib2", "ib5"]), *trim_sources(code),
            "voen oen 0 {vdd}", "voenb oenb 0 0",
            "iind vin vip dc 0 ac 1",
            "vlinkp xfbp xp 0", "vlinkn xfbn xn 0",
            "xcond vdda 0 vip vin xp xn xfbp xfbn outp outn vcm ib3 ib4 en enb oen oenb t0 t1 t2 t3 wd wdb conditioner",
            "rmix_p outp mix_p 25 noisy=0", "rmix_n outn mix_n 25 noisy=0", "cmix_p outp 0 2p", "cmix_n outn 0 2p",
            "vmix_p mix_p 0 1.2", "vmix_n mix_n 0 1.2"]
    control = ["op", "print v(xp) v(vip)",
               f"ac dec 40 100k {FIT_TOP:g}",
               "let out = vmix_n#branch - vmix_p#branch",
               "let link = i(vlinkp) - i(vlinkn)",
               "wrdata model_cond_ac.txt v(vip,vin) v(xp,xn) v(xfbp,xfbn) v(xcond.pp,xcond.pn) link out",
               f"noise v(xp,xn) iind lin 1 {stopband():g} {stopband():g}",
               "let x_density = onoise_spectrum ^ 2", "print x_density",
               f"noise v(outp,outn) iind lin 1 {stopband():g} {stopband():g}",
               "let zmix = 25 / sqrt(1 + (2 * pi * frequency * 25 * 2p) ^ 2)",
               "let out_density = (onoise_spectrum / zmix) ^ 2", "print out_density"]
    output = run("model_cond", block("txfilter model: extracted conditioner", body, control))
    densities = checked(output, ["x_density", "out_density"])
    frequency, (vi, x, xfb, node_p, link, out) = read_complex(folder() / "model_cond_ac.txt", 6)

    # the differential input is 2 A: 1 A pushed into vip and 1 A pulled from vin
    low = np.argmin(np.abs(frequency - 1e6))
    omega = 2 * np.pi * frequency[low]
    # 1 / (p / v_in) = 1 + C_p / C2 + 1 / (s R2 C2)
    c2 = -1 / (omega * values["r2"] * (vi[low] / node_p[low]).imag)
    r1_current = (vi[low] - xfb[low]) / values["r1"]
    c1 = ((2 - r1_current - 1j * omega * c2 * (vi[low] - node_p[low])) / vi[low]).imag / omega
    gain_out = (out[low] / link[low]).real

    at = np.argmin(np.abs(frequency - 30e6))
    omega = 2 * np.pi * frequency[at]
    c_p = c2 * ((vi[at] / node_p[at]).real - 1)
    stage = out[at] / gain_out
    c_x = ((link[at] - stage) / x[at]).imag / omega
    c_xfb = (((vi[at] - xfb[at]) / values["r1"] - link[at]) / xfb[at]).imag / omega

    # below 1 MHz V_p is small and R1's current through the follower's output impedance swamps it
    # (1.17 at 100 kHz, fast corner), so the follower is fitted from 1 MHz up
    band = frequency >= 1e6
    try:
        gain_f, f_f, q_f, tau_zf, error_db = fit_second_order(frequency[band], (x / node_p)[band])
    except MeasureError as error:
        sys.exit(f"follower fit: {error}")
    if error_db > FIT_LIMIT_DB:
        sys.exit(f"follower fit: {error_db:.2f} dB from the block's response, more than {FIT_LIMIT_DB} dB")

    found = {"c1": c1, "c2": c2, "c_p": c_p, "c_x": c_x + c_xfb, "gain_f": gain_f, "f_f": f_f, "q_f": q_f,
             "tau_zf": tau_zf, "gain_out": abs(gain_out), "follower_fit_error_db": error_db}
    if not (c1 > 0 and c2 > 0 and c_p > 0 and found["c_x"] > 0 and 1 < found["gain_out"] < 3):
        sys.exit(f"conditioner block: implausible figures {found}")
    p = {**values, **found, "irep2": 0.0}
    try:
        found["en2"] = ota_noise(stopband(), p, temperature, densities["x_density"])
        rest = densities["out_density"] - output_noise(np.array([stopband()]), {**p, "en2": found["en2"]}, temperature)[0]
    except MeasureError as error:
        sys.exit(f"conditioner noise: {error}")
    if rest <= 0:
        sys.exit("conditioner noise: the output noise is below what R1, R2 and the OTA alone give")
    found["irep2"] = rest
    return found


def edge(source, at, rising):
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return [f"{source} pwl(0 {low} {at:.4f}u {low} {at + 0.002:.4f}u {high})"]


def enable_settling(code):
    """Settling of each enable step on the transistors: the bias current, the conditioner's
    common mode once its amplifiers start, and its output current once the replicas are released,
    each in its own window as the sequencer spaces them. A DC input current gives the output a
    step to settle."""
    body = ["vdda vdda 0 {vdd}", *trim_sources(code),
            *edge("vben ben 0", BIAS_AT, True), *edge("vbenb benb 0", BIAS_AT, False),
            *edge("ven en 0", AMP_AT, True), *edge("venb enb 0", AMP_AT, False),
            *edge("voen oen 0", OUT_AT, True), *edge("voenb oenb 0", OUT_AT, False),
            "xbias vdda 0 ben benb vcm ib1 ib2 ib3c ib4 ib5 bias",
            *[f"xload{name} {name} {name} 0 0 sg13_hv_nmos w=2u l=1u" for name in ("ib1", "ib2", "ib5")],
            "vib ib3c ib3 0",
            "iind vin vip dc 0.25m",
            "xcond vdda 0 vip vin xp xn xp xn outp outn vcm ib3 ib4 en enb oen oenb t0 t1 t2 t3 wd wdb conditioner",
            "rmix_p outp mix_p 25 noisy=0", "rmix_n outn mix_n 25 noisy=0", "cmix_p outp 0 2p", "cmix_n outn 0 2p",
            "vmix_p mix_p 0 1.2", "vmix_n mix_n 0 1.2"]
    control = ["save i(vib) v(xp) v(xn) vmix_p#branch vmix_n#branch", f"tran 2n {END:.4f}u 0 5n",
               "let bias_current = i(vib)", "let common = (v(xp) + v(xn)) / 2",
               "let out = vmix_n#branch - vmix_p#branch",
               "wrdata model_wake.txt bias_current common out"]
    run("model_wake", block("txfilter model: enable steps of the bias and the extracted conditioner", body, control))
    time, (bias_current, common, out) = read_wrdata(folder() / "model_wake.txt", 3)
    try:
        window = time <= AMP_AT * 1e-6
        bias = step_settling(time[window], bias_current[window], BIAS_AT * 1e-6, 0.05)
        window = time <= OUT_AT * 1e-6
        amplifiers = step_settling(time[window], common[window], AMP_AT * 1e-6, 0.01)
        output = step_settling(time, out, OUT_AT * 1e-6, 0.01)
    except MeasureError as error:
        sys.exit(f"enable settling: {error}")
    return {"tau_bias": bias / math.log(20), "tau_amp": amplifiers / math.log(100), "tau_out": output / math.log(100)}


def stopband():
    """The attenuation row's frequency: 30 MHz, or 60 MHz in the wide mode."""
    return 60e6 if wide() else 30e6


def response(name):
    frequency, (gain,) = read_complex(folder() / f"{name}_out.txt", 1)
    magnitude = 20 * np.log10(np.abs(gain))
    return (level_db(frequency, magnitude, 1e6), corner(frequency, magnitude, 1e6) / 1e6,
            attenuation(frequency, magnitude, stopband(), 1e6))


def with_model(text, parameters):
    """Deck `text` with the model in place of the macro."""
    if text.count(MACRO) != 1:
        sys.exit("the deck does not place the macro once")
    instance = MODEL_LINE + " " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return text.replace(MACRO, f'.include "{ROOT / "model/txfilter_model.spice"}"\n{instance}')


def model_wake(code, parameters):
    """The model's wake-up in the wake testbench's deck and measure: from en until a full-scale
    2 MHz tone's amplitude stays within 1% of the amplitude with the enables held on."""
    tone_params = f".param code={code} itone1=0.25m ftone1=2meg"
    record = ["let iout = vmix_n#branch - vmix_p#branch"]
    settled = deck("txfilter model settled tone", [tone_params] + STATIC_ENABLES,
                   ["save vmix_p#branch vmix_n#branch", "tran 5n 4u 0 5n"] + record + ["wrdata model_settled.txt iout"])
    run("model_settled", with_model(settled, parameters))
    wake = deck("txfilter model wake-up", [tone_params, f".param supply_start=0 clk_pulses={clock_pulses(WAKE_ENABLE)}",
                                           f"ven en_src 0 pwl(0 0 {WAKE_ENABLE * 1e9:g}n 0 {WAKE_ENABLE * 1e9 + 2:g}n {{vddl}})"],
                ["save vmix_p#branch vmix_n#branch", f"tran 5n {WAKE_RECORD * 1e6:g}u 0 5n uic"] + record
                + ["wrdata model_wake_out.txt iout"], sequencer=True)
    run("model_wake_tone", with_model(wake, parameters))
    time, (current,) = read_wrdata(folder() / "model_settled.txt", 1)
    final = tone(time, current, TONE, 2.5e-6, 4e-6)
    time, (current,) = read_wrdata(folder() / "model_wake_out.txt", 1)
    ends, amplitudes = envelope(time, current, TONE, WAKE_ENABLE, time[-1], step=20e-9)
    try:
        return settling_time(ends, amplitudes, final, 0.01, start=WAKE_ENABLE)
    except MeasureError as error:
        sys.exit(f"model wake-up: {error}")


AC_CONTROL = ["ac dec 50 100k 100meg", "let gain = (vmix_n#branch - vmix_p#branch) / 2"]
NOISE_CONTROL = [f"noise v(outp,outn) idac_p lin 1 {stopband():g} {stopband():g}",
                 "let zmix = 25 / sqrt(1 + (2 * pi * frequency * 25 * 2p) ^ 2)",
                 "let out_dbc_hz = 10 * log10((onoise_spectrum / zmix) ^ 2 / ((2m) ^ 2 / 2))",
                 "print out_dbc_hz"]


def main():
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    code = trim_code()
    after = [f".param code={code}"]

    # transistors
    text = deck("txfilter model: transistor chain", STATIC_ENABLES, ["op"], after=after)
    nodes = corner_nodes("model_chain_settle", text, code)
    output = run("transistor", deck("txfilter model: transistor chain", STATIC_ENABLES + nodes,
                                    ["op", "let quiescent_outp = v(outp)", "let quiescent_bp = v(xdut.bp)",
                                     "print quiescent_outp quiescent_bp", "destroy all", *AC_CONTROL,
                                     "wrdata transistor_out.txt gain", "destroy all", *NOISE_CONTROL],
                                    after=after))
    transistor = response("transistor")
    levels = checked(output, ["quiescent_outp", "quiescent_bp", "out_dbc_hz"])
    transistor_noise = levels["out_dbc_hz"]
    quiescent = {"i_q": (1.2 - levels["quiescent_outp"]) / 25, "v_b": levels["quiescent_bp"]}

    # blocks
    values = passives(code)
    scale = BANK_SCALE[0] + BANK_SCALE[1] * code
    mirror, fit_error = mirror_section(code, values)
    steps = mirror_steps(code, values)
    found = conditioner_block(code, values, temperature)
    taus = enable_settling(code)

    # the banks scale with the code, the layout's wiring at v_in and at the R2 C2 node does not
    parameters = {"r_m": values["r_m"], "c_m_bank": values["c_m"] / scale, "v_b": quiescent["v_b"], **mirror,
                  "r1": values["r1"], "r2": values["r2"], "c1_bank": values["c1"] / scale,
                  "c1_wire": found["c1"] - values["c1"], "c2_bank": values["c2"] / scale,
                  "c2_wire": found["c2"] - values["c2"],
                  **{name: found[name] for name in ("c_p", "c_x", "gain_f", "f_f", "q_f", "tau_zf", "gain_out")},
                  "i_q": quiescent["i_q"], "en2": found["en2"], "irep2": found["irep2"], **taus, **steps}
    # in the wide mode the measured banks and wiring go to the model's wide-mode parameters
    if wide():
        for name in ("c_m_bank", "c1_bank", "c1_wire", "c2_bank", "c2_wire", "c_p"):
            parameters[f"{name}_wide"] = parameters.pop(name)
    for name, value in parameters.items():
        label, factor = PRINTED.get(name.removesuffix("_wide"), (name, 1.0))
        if name.endswith("_wide"):
            stem, unit = label.rsplit("_", 1)
            label = f"{stem}_wide_{unit}"
        shown = math.sqrt(value) * 1e9 if name == "en2" else math.sqrt(value) * 1e12 if name == "irep2" else value * factor
        print(f"param_{label} = {shown:.6g}")
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature": temperature - 273.15, "code": code,
              "wide": wide(),
              "parameters": {name: float(value) for name, value in parameters.items()}}
    (folder() / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"mirror_fit_error_db = {fit_error:.4f}")
    print(f"follower_fit_error_db = {found['follower_fit_error_db']:.4f}")

    # model in the same fixture
    model_text = deck("txfilter model: Verilog-A", STATIC_ENABLES, [*AC_CONTROL, "wrdata model_out.txt gain",
                                                                     "destroy all", *NOISE_CONTROL], after=after)
    model_output = run("model", with_model(model_text, parameters))
    model = response("model")
    model_noise = checked(model_output, ["out_dbc_hz"])["out_dbc_hz"]
    wake_time = model_wake(code, parameters)

    print(f"trim_code = {code}")
    print(f"model_gain_db = {model[0]:.4f}")
    print(f"transistor_gain_db = {transistor[0]:.4f}")
    print(f"model_f3db_mhz = {model[1]:.4f}")
    print(f"transistor_f3db_mhz = {transistor[1]:.4f}")
    print(f"model_atten_{stopband() / 1e6:.0f}m_db = {model[2]:.3f}")
    print(f"transistor_atten_{stopband() / 1e6:.0f}m_db = {transistor[2]:.3f}")
    print(f"atten_error_db = {abs(model[2] - transistor[2]):.3f}")
    print(f"model_noise_dbc_hz = {model_noise:.2f}")
    print(f"transistor_noise_dbc_hz = {transistor_noise:.2f}")
    print(f"model_wake_us = {wake_time * 1e6:.4f}")


if __name__ == "__main__":
    main()
