"""Wake-up from power-down with a full-scale 2 MHz tone already running.

The final amplitude comes from a second run at the same corner and code with the
enables held on from the operating point (node sets from a settled transient of the
same deck), so a slow tail in the wake record cannot pass for the final value.
"""

from chain import STATIC_ENABLES, clock_pulses, corner_nodes, deck, folder, run, trim_code

from measure.data import read_wrdata
from measure.settling import error_from, first_rise, peak, peak_share, settling_time
from measure.spectrum import envelope, tone

ENABLE = 0.5e-6
RECORD = 6.5e-6
TONE = 2e6

code = trim_code()
tone_params = f".param code={code} itone1=0.25m ftone1=2meg"
record = ["let iout = vmix_n#branch - vmix_p#branch"]

nodes = corner_nodes("settled_settle", deck("txfilter settled tone", STATIC_ENABLES, ["op"], after=[f".param code={code}"]),
                     code)
settled = deck("txfilter settled tone", [tone_params] + STATIC_ENABLES + nodes,
               ["save vmix_p#branch vmix_n#branch", "tran 5n 4u 0 5n"] + record + ["wrdata wake_settled.txt iout"])
run("settled", settled)

wake = deck("txfilter wake-up", [tone_params, f".param supply_start=0 clk_pulses={clock_pulses(ENABLE)}",
                                 f"ven en_src 0 pwl(0 0 {ENABLE * 1e9:g}n 0 {ENABLE * 1e9 + 2:g}n {{vddl}})"],
            ["option klu", "save vmix_p#branch vmix_n#branch ready ctl_bias ctl_amp ctl_out", f"tran 5n {RECORD * 1e6:g}u 0 5n uic"]
            + record + ["wrdata wake_out.txt iout v(ready) v(ctl_out) v(ctl_bias) v(ctl_amp)"],
            sequencer=True)
run("wake", wake)

time, (current,) = read_wrdata(folder() / "wake_settled.txt", 1)
final = tone(time, current, TONE, 2.5e-6, 4e-6)
# the settled record's own peak carries its harmonics and offset, which a clean turn-on reaches too
settled_peak = peak(time, current, 2.5e-6, 4e-6)
time, (current, ready, out_enable, _, _) = read_wrdata(folder() / "wake_out.txt", 5)
ready_at = first_rise(time, ready, 0.6)
ends, amplitudes = envelope(time, current, TONE, ENABLE, time[-1], step=20e-9)
wake_time = settling_time(ends, amplitudes, final, 0.01, start=ENABLE)

print(f"trim_code = {code}")
print(f"final_ma = {final * 1e3:.5f}")
print(f"out_en_us = {(first_rise(time, out_enable, 0.6) - ENABLE) * 1e6:.4f}")
print(f"ready_us = {(ready_at - ENABLE) * 1e6:.4f}")
print(f"wake_us = {wake_time * 1e6:.4f}")
print(f"ready_error_pct = {error_from(ends, amplitudes, final, ready_at):.3f}")
print(f"peak_share = {peak_share(time, current, settled_peak, ENABLE, ENABLE + wake_time):.4f}")
