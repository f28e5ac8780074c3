"""Tune bench: the bench's own trim search at the run's temperature, then the whole IP in which
galtone_ctrl runs the tuning search through d_cosim, then the sensitivity tone with the tuned code.

The reference is the sens bench's trim search at the run's own temperature (R3-2):
the binding rows hold the code trimmed at 27 C, but a code tuned at 70 C is to match a 70 C trim.
The transient starts from a supply ramp with the controller in reset, writes start to the tuning
register at START, and leaves the controller's clock on until a few clocks after the search's
known length. The pins that the controller drives reach the IP through dac_bridge and
1 kOhm, as in the gain-step bench. The 119 uV tone runs throughout, at gain 11 and hysteresis 00
(the reset codes), and the edges are counted from 250 to 450 us, long after the search ends.

The transient drives galtone_top's tuning pins (tune_enable, tune_reset, tune_integrate, tune_chop,
tune_out), which galtone_top gains with galtone_tune; until then the bench is in no configuration.
"""
import sys

from benches.receive import circuit
from galtone.edges import count_edge_errors
from galtone.ngspice import ROOT, Corner, run
from galtone.search import search
from galtone.trim import LAST_CODE
from galtone.wave import read_figures, read_wrdata

WANTED_PEAK = 119e-6
WANTED_FREQUENCY = 100e3
CLOCK_PERIOD = 50e-9
START = 40e-6                  # start is written on the clock edge at START
WINDOW_RESET = 16              # window register's reset value: N = 96 + 2 k clocks
STARTUP_CLOCKS = 64
TRIAL_CLOCKS = 8 + 4           # reset and hold around each trial's window
SETTLE = 250e-6
STOP = 450e-6


def search_clocks(window=WINDOW_RESET):
    """Clocks from the start write's edge to done, as galtone_ctrl counts them."""
    n = 96 + 2 * window
    return STARTUP_CLOCKS + 5 * (TRIAL_CLOCKS + n)


# The controller's ports in galtone_ctrl's declaration order, multi-bit ports MSB first.
CTRL_INPUTS = ["clk", "rst_n", "write", "address2", "address1", "address0",
               "data4", "data3", "data2", "data1", "data0", "tune_out"]
CTRL_OUTPUTS = ["read4", "read3", "read2", "read1", "read0", "gain1", "gain0", "hyst1", "hyst0",
                "cap4", "cap3", "cap2", "cap1", "cap0",
                "tune_enable", "tune_reset", "tune_integrate", "tune_chop"]
PINS = ["gain1", "gain0", "hyst1", "hyst0", "cap4", "cap3", "cap2", "cap1", "cap0",
        "tune_enable", "tune_reset", "tune_integrate", "tune_chop"]

TRANSIENT = """Galtone tune bench
{preamble}
* SUPPLY, REFERENCE AND MIXER: 10 us ramps, no operating point; 119 uV peak at 100 kHz throughout
Vdd vdd 0 pwl(0 0 10u {{vdd}})
Iref 0 iref pwl(0 0 10u 5u)
Vcm cm 0 pwl(0 0 10u {{vdd/2}})
Vsp sp cm sin(0 {half_peak} {frequency})
Vsn sn cm sin(0 -{half_peak} {frequency})
Rsp sp inp 1k
Rsn sn inn 1k

* CONTROLLER
* Reset falls at 0.1 us and is released at 1 us: with no clock edge while it is low, Icarus takes
* it on its falling edge only. The clock, 20 MHz, runs only while the search does: a pulse of
* CYCLES cycles whose first rise crosses vdd/2 one clock before the start write's edge. It is an
* analog source read by adc_bridge, so that every clock event falls on an accepted time point: a
* digital oscillator's events run ahead of the analog steps, and a rejected step then sends time
* back in Icarus. Its 10 ns edges need fewer time points than the gain-step bench's 1 ns ones.
* write carries start (address 3, data 00001) across the edge at START.
Vreset reset_n 0 pwl(0 {{vdd}} 0.1u {{vdd}} 0.101u 0 1u 0 1.001u {{vdd}})
Vclk clk 0 pulse(0 {{vdd}} {clock_delay} 10n 10n 15n 50n {cycles})
Vwrite write 0 pwl(0 0 {write_on} 0 {write_on_edge} {{vdd}} {write_off} {{vdd}} {write_off_edge} 0)
Vaddress2 address2 0 0
Vaddress1 address1 0 {{vdd}}
Vaddress0 address0 0 {{vdd}}
Vdata4 data4 0 0
Vdata3 data3 0 0
Vdata2 data2 0 0
Vdata1 data1 0 0
Vdata0 data0 0 {{vdd}}

Ainputs [clk reset_n write address2 address1 address0 data4 data3 data2 data1 data0 tune_out]
+ [clk_d rst_n_d write_d address2_d address1_d address0_d data4_d data3_d data2_d data1_d data0_d
+ tune_out_d] to_logic
.model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}})

Actrl [{ctrl_inputs}]
+ [{ctrl_outputs}]
+ galtone_ctrl
.model galtone_ctrl d_cosim simulation="ivlng" sim_args=["galtone_ctrl.vvp"]

* codes and tuning controls to the pins through 1 kOhm; read_data kept for busy and done
Acodes [{pins_d}] [{pins_out}] to_pins
.model to_pins dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=1n t_fall=1n)
Aread [read2_d read1_d] [done busy] to_pins
{pin_resistors}

Xdut inp inn out iref gain0 gain1 hyst0 hyst1 cap0 cap1 cap2 cap3 cap4
+ tune_enable tune_reset tune_integrate tune_chop tune_out vdd 0 galtone_top
Cload out 0 50f

.save v(out) v(vdd) v(done) v(busy) v(tune_out) {saved_pins}
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice lowers trtol to 1 for XSPICE devices; the bridges need no truncation control
set xtrtol=7
* d_cosim waits for ever on a missing vvp, so a failed build stops the run here
set built = `iverilog -g2012 -s galtone_ctrl -o galtone_ctrl.vvp {rtl} > iverilog.log 2>&1 && echo 1 || echo 0`
if $built = 0
  echo "Error: galtone_ctrl did not build, see iverilog.log"
  quit 1
end
tran 20n {stop} 0 100n uic
wrdata tune_out.txt v(out)
meas tran supply find v(vdd) at={settle}
let half = supply/2
meas tran enable_fall when v(tune_enable)=$&half fall=1
let tune_time_us = (enable_fall - {start})*1e6
echo "tune_time_us = $&tune_time_us"
{code_measures}
meas tran done_level find v(done) at={stop}
meas tran busy_level find v(busy) at={stop}
let tune_done = done_level gt half
let tune_busy = busy_level gt half
echo "tune_done = $&tune_done"
echo "tune_busy = $&tune_busy"
.endc
.end
"""


def transient(corner):
    half = CLOCK_PERIOD / 2
    # the pulse crosses vdd/2 5 ns into its 10 ns rise; four clocks run after done
    clock_delay = START - CLOCK_PERIOD - 5e-9
    cycles = search_clocks() + 6
    pins_d = " ".join(f"{pin}_d" for pin in PINS)
    pins_out = " ".join(f"{pin}_out" for pin in PINS)
    resistors = "\n".join(f"R{pin} {pin}_out {pin} 1k" for pin in PINS)
    codes = "\n".join(f"meas tran cap{bit}_level find v(cap{bit}) at={STOP}\n"
                      f"let cap{bit}_bit = cap{bit}_level gt half" for bit in range(5))
    code_sum = " + ".join(f"{2 ** bit}*cap{bit}_bit" for bit in range(5))
    codes += f"\nlet tune_code = {code_sum}\necho \"tune_code = $&tune_code\""
    return TRANSIENT.format(
        preamble=corner.preamble("top"), half_peak=WANTED_PEAK / 2, frequency=WANTED_FREQUENCY,
        rtl=ROOT / "rtl" / "galtone_ctrl.sv",
        clock_delay=f"{clock_delay:.7g}", cycles=cycles,
        write_on=f"{START - half:.7g}", write_on_edge=f"{START - half + 1e-9:.7g}",
        write_off=f"{START + half:.7g}", write_off_edge=f"{START + half + 1e-9:.7g}",
        ctrl_inputs=" ".join(f"{name}_d" for name in CTRL_INPUTS),
        ctrl_outputs=" ".join(f"{name}_d" for name in CTRL_OUTPUTS),
        pins_d=pins_d, pins_out=pins_out, pin_resistors=resistors,
        saved_pins=" ".join(f"v({pin})" for pin in PINS), stop=f"{STOP:.7g}", settle=f"{SETTLE:.7g}",
        start=f"{START:.7g}", code_measures=codes)


def main():
    corner = Corner()
    trim = search(circuit(corner, "tune", ramp=False), ("v(xdut.pre_p)", "v(xdut.pre_n)"),
                  ("v(xdut.fil_p)", "v(xdut.fil_n)"), corner.folder, temperature=corner.temp)
    print(f"trim_code = {trim.code}")

    log = run(transient(corner), corner.folder, "tran")
    found = read_figures(log)
    for name in ("tune_code", "tune_time_us", "tune_done", "tune_busy"):
        if name not in found:
            raise ValueError(f"the transient printed no {name}")
    code = int(found["tune_code"])
    if not 0 <= code <= LAST_CODE:
        raise ValueError(f"tune_code {code} is outside the bank")
    wave = read_wrdata(corner.folder / "tune_out.txt", ["v(out)"])
    time = next(iter(wave.values()))
    report = count_edge_errors(time, wave["v(out)"], corner.vdd, WANTED_FREQUENCY, SETTLE, STOP)
    print(f"tune_code = {code}")
    print(f"tune_code_error = {abs(code - trim.code)}")
    print(f"tune_time_us = {found['tune_time_us']:.2f}")
    print(f"tune_done = {int(found['tune_done'])}")
    print(f"tune_busy = {int(found['tune_busy'])}")
    print(f"edge_periods = {report.periods}")
    print(f"edge_errors = {report.errors}")


if __name__ == "__main__":
    sys.exit(main())
