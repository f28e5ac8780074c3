"""Filter bench: trim search at 27 C, then .ac of the filter at the run's temperature with the code held.

The filter is driven by the preamp (maximum gain) and loaded by the limiter, as in the IP.
"""
import sys

import numpy as np

from galtone.ngspice import Corner, code_sources, run
from galtone.search import search
from galtone.trim import end_margin, format_code
from galtone.wave import read_wrdata_complex

CIRCUIT = """Galtone filter bench
{preamble}
.param code=16
Vdd vdd 0 {{vdd}}
Iref 0 iref 5u
Xbias iref ib_pre ib_filt ib_lim ib_comp vdd 0 galtone_bias
Vcomp ib_comp 0 0.6

* mixer, 1 kOhm a side at vdd/2
Vcm cm 0 {{vdd/2}}
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp inp 1k
Rsn sn inn 1k
Rg0 vdd gain0 1k
Rg1 vdd gain1 1k
Xpre inp inn pre_p pre_n gain0 gain1 ib_pre vdd 0 galtone_preamp
{codes}
Xfilt pre_p pre_n fil_p fil_n cap0 cap1 cap2 cap3 cap4 ib_filt vdd 0 galtone_filter
Xlim fil_p fil_n lim_p lim_n ib_lim vdd 0 galtone_limiter
Cw1 pre_p 0 10f
Cw2 pre_n 0 10f
Cw3 fil_p 0 10f
Cw4 fil_n 0 10f
"""

MEASURE = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 10k 10meg
let filter_in = v(pre_p) - v(pre_n)
let filter_out = v(fil_p) - v(fil_n)
wrdata filter_ac.txt filter_in filter_out
.endc
.end
"""


def figures(frequency, gain_db):
    """Rejection and passband spread (dB) from a filter response sampled on a log grid."""
    frequency = np.asarray(frequency)
    gain_db = np.asarray(gain_db)
    if frequency[0] > 60e3 or frequency[-1] < 3e6:
        raise ValueError("the sweep does not reach from 60 kHz to 3 MHz")
    log_frequency = np.log10(frequency)
    at = lambda f: np.interp(np.log10(f), log_frequency, gain_db)
    stop = (frequency >= 300e3) & (frequency <= 3e6)
    passband = np.concatenate([[at(60e3), at(140e3)], gain_db[(frequency > 60e3) & (frequency < 140e3)]])
    return at(100e3) - max(gain_db[stop].max(), at(300e3), at(3e6)), passband.max() - passband.min()


def main():
    corner = Corner()
    circuit = CIRCUIT.format(preamble=corner.preamble("filter", "limiter"),
                             codes=code_sources("cap", "code", 5))
    trim = search(circuit, ("v(pre_p)", "v(pre_n)"), ("v(fil_p)", "v(fil_n)"), corner.folder)
    print(f"trim_code = {trim.code}")
    print(f"trim_bits = {format_code(trim.code)}")
    print(f"trim_end_code = {int(trim.end_code)}")
    print(f"trim_margin = {end_margin(trim.code)}")

    run(circuit.replace(".param code=16", f".param code={trim.code}") + MEASURE, corner.folder, "filter_ac")
    wave = read_wrdata_complex(corner.folder / "filter_ac.txt", ["filter_in", "filter_out"])
    frequency = next(iter(wave.values())).real
    gain_db = 20 * np.log10(np.abs(wave["filter_out"] / wave["filter_in"]))
    rejection, spread = figures(frequency, gain_db)
    print(f"rejection_db = {rejection:.2f}")
    print(f"passband_spread_db = {spread:.2f}")
    print(f"gain100k_db = {np.interp(5.0, np.log10(frequency), gain_db):.2f}")


if __name__ == "__main__":
    sys.exit(main())
