#!/usr/bin/env python3
"""Whole-circuit calibration: a transient of holdtune with its logic, then AC gain over the 16 codes."""

import argparse
import math
import os
import pathlib
import subprocess
import sys
from time import monotonic

import numpy as np

from measure import (MeasureError, average_power_mw, code_loss_db, cycles_between, decode, gain_db, ngspice,
                     read_table, rising_edges)

ROOT = pathlib.Path(__file__).resolve().parent.parent

TONE_HZ = 2.4e9
TONE_DBM = -25.0
SOURCE_OHM = 50.0
PERIOD = 10e-9
RELEASE = 20e-9
SEARCH = 580e-9
STEP = 20e-12

# supply disturbances, placed after code 7's sample closes and before code 8 is compared
DISTURB = 287e-9
SUPPLY_CASES = {"step_up": (10e-3, 1e-9), "step_down": (-10e-3, 1e-9),
                "ramp_up": (20e-3, 30e-9), "ramp_down": (-20e-3, 30e-9)}

# power-up: vdd ramps over 10 ns, then iref is applied
RAMP = 10e-9

# open-circuit peak voltage of a 50 ohm source of the given available power
EMF = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (TONE_DBM / 10))

WAVES = ["v(clk)", "v(done)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(track)", "v(cmp_en)",
         "v(sample)", "v(win)", "v(xtop.vnew)", "v(xtop.vbest)", "i(vsupply)"]


def supply_source(case, power_up):
    if power_up:
        return f"vsupply vdd 0 pwl(0 0 {RAMP} {{vdd}})\niref vdd iref pwl(0 0 {RAMP} 0 {RAMP + 50e-12} 100u)"
    if case:
        size, span = SUPPLY_CASES[case]
        return (f"vsupply vdd 0 pwl(0 {{vdd}} {DISTURB} {{vdd}} {DISTURB + span} {{vdd+({size})}})\n"
                "iref vdd iref dc 100u")
    return "vsupply vdd 0 dc {vdd}\niref vdd iref dc 100u"


def circuit(environment, tone, supply):
    """The top level, the bench parts around it and the supply."""
    return f"""
.include "{environment['SIGNOFF_HEADER']}"
.include "{environment['SIGNOFF_NETLIST']}"
.include "{ROOT}/circuits/coil.spice"
.include "{ROOT}/circuits/tapped_coil.spice"
.include "{ROOT}/circuits/holdtune.spice"
.include "{ROOT}/benches/fixture.inc"

xtop inp inn iref clk cmp_en track sample code0 code1 code2 code3 win en1 en2 en3 outp outn vdd 0 holdtune

* gain 00, which the search needs, held at the supply as it ramps
ven1 en1 vdd dc 0
ven2 en2 vdd dc 0
ven3 en3 vdd dc 0

* balun and gate coils
{tone}
xsource sp sn inp inn gate_network

* mixer load
xmixer outp outn vdd mixer_load

{supply}
"""


def transient_deck(environment, release, options):
    amplitude = EMF / math.sqrt(2)
    tone = (f"vsp sp 0 dc 0 sin(0 {amplitude} {TONE_HZ})\n"
            f"vsn sn 0 dc 0 sin(0 {-amplitude} {TONE_HZ})")
    start = {"low": ".ic v(xtop.vbest)=0", "high": ".ic v(xtop.vbest)={vdd}"}.get(options.best_start, "")
    return f"""holdtune calibration transient
{circuit(environment, tone, supply_source(options.supply, options.power_up))}
{start}
* clock and reset through 100 ohm with 50 ps edges
vclk clkin 0 pulse(0 {{vdd}} 5n 50p 50p 4.95n {PERIOD})
rclk clkin clk 100
vrst rstin 0 pwl(0 0 {release} 0 {release + 50e-12} {{vdd}})
rrst rstin rst_n 100

* calibration logic
* one threshold for the adc bridge, because a level between two thresholds reads as
* unknown and verilog takes both 0 to x and x to 1 as rising clock edges
.model logic d_cosim simulation="ivlng" sim_args=["holdtune_cal"]
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p
ain [clk rst_n win] [dclk drst dwin] to_logic
alogic [dclk drst dwin] [dcode3 dcode2 dcode1 dcode0 dtrack dcmp dsample ddone] logic
aout [dcode3 dcode2 dcode1 dcode0 dtrack dcmp dsample ddone] [code3 code2 code1 code0 track cmp_en sample done] to_analog
cdone done 0 10f

.control
set num_threads=1
save {' '.join(WAVES)}
tran {STEP} {release + SEARCH} 0 {STEP}
wrdata cal_tran.txt {' '.join(WAVES)}
.endc
.end
"""


def ac_deck(environment):
    amplitude = EMF / math.sqrt(2)
    tone = f"vsp sp 0 dc 0 ac {amplitude}\nvsn sn 0 dc 0 ac {amplitude} 180"
    return f"""holdtune gain over the bank codes
{circuit(environment, tone, supply_source(None, None))}
.include "{ROOT}/benches/codes.inc"
vclk clk 0 dc 0
vcmp cmp_en 0 dc 0
vtrack track 0 dc {{vdd}}
vsample sample 0 dc {{vdd}}

.control
set num_threads=1
save outp outn
echo "code gain" > cal_gain.txt
set code = 0
repeat 16
  alterparam code = $code
  reset
  ac lin 1 {TONE_HZ} {TONE_HZ}
  let out = mag(v(outp) - v(outn))
  echo "$code $&out" >> cal_gain.txt
  destroy all
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
"""


def search_steps(clock_edges, table, supply, release=RELEASE):
    """Code, held levels and decision of each search step.

    Code i is applied at the (3 + 3i)th clock edge after the release, the comparator fires at the falling
    edge of the next cycle, and the logic reads its decision at the edge after that.
    """
    edges = clock_edges[clock_edges > release]
    if edges.size < 4 + 3 * 15 + 1:
        raise MeasureError(f"only {edges.size} clock edges after the release")
    steps = []
    for index in range(16):
        hold = edges[3 + 3 * index]
        before = table[np.searchsorted(table[:, 0], hold + PERIOD / 2 - 0.5e-9)]
        read = table[np.searchsorted(table[:, 0], hold + PERIOD - 1e-9)]
        after = table[np.searchsorted(table[:, 0], hold + PERIOD + PERIOD / 2)]
        code = decode(read[3:7], supply)
        win = int(read[10] > supply / 2)
        kept = int(after[9] > supply / 2)
        steps.append((index, code, win, kept, before[11], before[12]))
    return steps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--best-start", choices=["low", "high"], help="start the best hold at 0 V or at vdd")
    parser.add_argument("--supply", choices=sorted(SUPPLY_CASES), help="disturb vdd during the search")
    parser.add_argument("--power-up", type=float, metavar="DELAY",
                        help="ramp vdd and iref from zero and release rst_n this long after iref")
    options = parser.parse_args()
    release = RAMP + options.power_up if options.power_up else RELEASE

    environment = os.environ
    folder = pathlib.Path(environment.get("SIGNOFF_DIR", "."))
    supply = float(environment["SIGNOFF_VDD"])

    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "holdtune_cal"), str(ROOT / "rtl/holdtune_cal.sv")],
                   check=True)
    start = monotonic()
    ngspice(folder, "cal_tran", transient_deck(environment, release, options))
    print(f"transient took {monotonic() - start:.0f} s")
    ngspice(folder, "cal_gain", ac_deck(environment))

    table = read_table(folder / "cal_tran.txt", 2 * len(WAVES))
    table = table[:, [0] + list(range(1, 2 * len(WAVES), 2))]
    time = table[:, 0]
    clock_edges = rising_edges(time, table[:, 1], supply / 2)

    for index, code, win, kept, new, best in search_steps(clock_edges, table, supply, release):
        print(f"step {index:2d}  code {code:2d}  win {win}  kept {kept}  vnew {new:.4f} V  vbest {best:.4f} V")

    done_edges = rising_edges(time, table[:, 2], supply / 2)
    gains = read_table(folder / "cal_gain.txt", 2)
    if list(gains[:, 0]) != list(range(16)):
        raise MeasureError("cal_gain.txt must list codes 0 to 15 once each")
    gains_db = [gain_db(value, EMF) for value in gains[:, 1]]

    final = table[-1]
    chosen = decode(final[3:7], supply)
    loss, best = code_loss_db(gains_db, chosen)
    print(f"code = {chosen}")
    print(f"gain_db = {gains_db[chosen]:.3f}")
    print(f"best_gain_db = {best:.3f}")
    print(f"loss_db = {loss:.3f}")

    if done_edges.size:
        window = (done_edges[0] + 2 * PERIOD, release + SEARCH)
        drawn = -(table[:, 13])
        print(f"power_mw = {average_power_mw(time, drawn, supply, *window):.3f}")
        if loss <= 1.0:
            print(f"cycles = {cycles_between(clock_edges, release, done_edges[0])}")
        else:
            print(f"done rose on code {chosen}, {loss:.2f} dB below the best, so no cycle count is given")
    else:
        print("done never rose, so no cycle count or power is given")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError, KeyError) as error:
        sys.exit(f"cal: {error}")
