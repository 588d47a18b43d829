"""Full-scale 2 MHz tone through the whole chain, woken by its sequencer from power-down."""

from chain import clock_pulses, deck, folder, run, step_cycles, trim_code

from measure.data import read_wrdata
from measure.spectrum import tone

ENABLE = 0.2e-6
START, STOP = 3.5e-6, 5.5e-6

code = trim_code()
steps = step_cycles()
# The clock stops once out_en is up, which the sequencer holds without one, because a clock
# running on to ready would double the CPU time. The window opens 3.3 us after en, past the
# slowest settling that the wake testbench shows (2.38 us at slow). KLU only because the run
# starts with uic, since its operating points fail where the default solver's converge.
pulses = clock_pulses(ENABLE, steps["BIAS"] + steps["AMP"])
body = [f".param code={code} supply_start=0 itone1=0.25m ftone1=2meg clk_pulses={pulses}",
        f"ven en_src 0 pwl(0 0 {ENABLE * 1e9:g}n 0 {ENABLE * 1e9 + 2:g}n {{vddl}})"]
control = ["option klu", "save vmix_p#branch vmix_n#branch", f"tran 5n {STOP * 1e6:g}u 0 5n uic",
           "let iout = vmix_n#branch - vmix_p#branch",
           "wrdata fullscale_out.txt iout"]
run("fullscale", deck("txfilter full-scale tone", body, control, sequencer=True))

time, (current,) = read_wrdata(folder() / "fullscale_out.txt", 1)
middle = (START + STOP) / 2
halves = [tone(time, current, 2e6, START, middle), tone(time, current, 2e6, middle, STOP)]
if abs(halves[1] - halves[0]) > 0.005 * halves[1]:
    raise SystemExit(f"the output is still settling: {halves[0] * 1e3:.4f} mA, then {halves[1] * 1e3:.4f} mA")
print(f"trim_code = {code}")
print(f"amp_ma = {tone(time, current, 2e6, START, STOP) * 1e3:.5f}")
