"""Full-scale 2 MHz tone through the whole chain, woken by its sequencer from power-down."""

from chain import deck, folder, run, trim_code

from measure.data import read_wrdata
from measure.spectrum import tone

code = trim_code()
# the clock stops once the sequence is done, which it holds without one; KLU only because
# the run starts with uic, since its operating points fail where the default solver's converge
body = [f".param code={code} supply_start=0 itone1=0.25m ftone1=2meg clk_pulses=80",
        "ven en_src 0 pwl(0 0 200n 0 202n {vddl})"]
control = ["option klu", "save vmix_p#branch vmix_n#branch ready", "tran 5n 5.5u 0 5n uic",
           "meas tran ready_at when v(ready)=0.6 rise=1",
           "let iout = vmix_n#branch - vmix_p#branch",
           "wrdata fullscale_out.txt iout"]
run("fullscale", deck("txfilter full-scale tone", body, control, sequencer=True))
time, (current,) = read_wrdata(folder() / "fullscale_out.txt", 1)
print(f"trim_code = {code}")
print(f"amp_ma = {tone(time, current, 2e6, 3.5e-6, 5.5e-6) * 1e3:.5f}")
