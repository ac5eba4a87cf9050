#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the model built from them, and the model against the transistors."""

import os
import pathlib
import subprocess
import sys

import numpy as np

from measure import MeasureError, ngspice, read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import holdtune  # noqa: E402

SWEEP = (1.8e9, 3.0e9, 49)
TONE_HZ = holdtune.TONE_HZ
SHIFTS = 200
SEED = 2024
OFFSET_V = 4e-3
MISMATCH = 0.01

# tone levels for the detector's transfer, as gains from 16 to 32 dB
DETECTOR_GAINS_DB = np.arange(16.0, 33.0, 2.0)
WINDOW = 20e-9
DETECTOR_START = 50e-9
FLOOR_DB = 24.0


def sweep_line(kind="ac"):
    start, stop, points = SWEEP
    return f"{kind} lin {points} {start} {stop}"


def header(environment):
    return f"""
.include "{environment['SIGNOFF_HEADER']}"
.include "{environment['SIGNOFF_NETLIST']}"
.include "{ROOT}/circuits/holdtune.spice"
.include "{ROOT}/benches/fixture.inc"
"""


def drive(sources, mode):
    """alter lines for a port pair: antiphase halves of 1 V, in phase at 1 V, or off."""
    plus, minus = sources
    magnitude, phase = {"differential": (0.5, 180), "common": (1, 0), "off": (0, 0)}[mode]
    return "\n".join([f"alter {plus} acmag={magnitude}", f"alter {minus} acmag={magnitude}",
                       f"alter {minus} acphase={phase}"])


def amplifier_deck(environment):
    """Two-port of the amplifier block in each mode, and its current into the outputs from vdd."""
    inputs, outputs = ("vinp", "vinn"), ("voutp", "voutn")
    branches = "vinp#branch vinn#branch voutp#branch voutn#branch"
    runs = []
    for mode in ("differential", "common"):
        runs += [drive(inputs, mode), sweep_line(), f"wrdata amplifier_{mode}_forward.txt {branches}",
                 drive(inputs, "off"), drive(outputs, mode), sweep_line(),
                 f"wrdata amplifier_{mode}_reverse.txt {branches}", drive(outputs, "off")]
    runs += ["alter vdd acmag=1", f"ac lin 1 {TONE_HZ} {TONE_HZ}", "wrdata amplifier_supply.txt voutp#branch"]
    control = "\n".join(runs)
    return f"""model: amplifier two-port
{header(environment)}
vdd vdd 0 dc {{vdd}} ac 0
iref vdd iref dc 100u
xamplifier inp inn iref vbdet outp outn vdd 0 amplifier

* ports, inputs about ground and outputs about vdd
vinp inp 0 dc 0 ac 0
vinn inn 0 dc 0 ac 0
voutp outp vdd dc 0 ac 0
voutn outn vdd dc 0 ac 0

.control
set num_threads=1
save {branches}
{control}
.endc
.end
"""


def noise_deck(environment, termination):
    """Noise of the p half, referred to a source in series with the given termination."""
    source = {"short": "vsource inp 0 dc 0 ac 1",
              "open": "isource 0 inp dc 0 ac 1\nrbleed inp 0 1g noisy=0",
              "resistor": "vsource drive 0 dc 0 ac 1\nrseries drive inp 50 noisy=0",
              "inductor": "vsource drive 0 dc 0 ac 1\nlseries drive inp 3.3157n"}[termination]
    name = "isource" if termination == "open" else "vsource"
    return f"""model: amplifier noise, {termination} input
{header(environment)}
vdd vdd 0 dc {{vdd}}
iref vdd iref dc 100u
xamplifier inp inn iref vbdet outp outn vdd 0 amplifier
{source}
vinn inn 0 dc 0

* noiseless loads, so the output carries the amplifier's noise alone
rloadp outp vdd 50 noisy=0
rloadn outn vdd 50 noisy=0

.control
set num_threads=1
{sweep_line(f"noise v(outp) {name}")}
setplot noise1
wrdata noise_{termination}.txt inoise_spectrum
.endc
.end
"""


def tank_deck(environment):
    """Bank at every code, tank coils, mixer and detector loads, and the source network, each on its own."""
    tone = f"ac lin 1 {TONE_HZ} {TONE_HZ}"
    pairs = {"bank": ("vbankp", "vbankn"), "coil": ("vcoilp", "vcoiln"), "load": ("vloadp", "vloadn")}
    branches = "vcoilp#branch vcoiln#branch vloadp#branch vloadn#branch"
    runs = [sweep_line(), "wrdata source.txt v(gatep)"]
    for mode in ("differential", "common"):
        runs += [drive(pairs["coil"], mode), drive(pairs["load"], mode), tone, f"wrdata parts_{mode}.txt {branches}",
                 drive(pairs["coil"], "off"), drive(pairs["load"], "off")]
    runs += ["alter vdd acmag=1", tone, f"wrdata parts_supply.txt {branches}", "alter vdd acmag=0"]
    runs += ["set code = 0", "repeat 16", "alterparam code = $code", "reset"]
    for mode in ("differential", "common"):
        runs += [drive(pairs["bank"], mode), tone, f"wrdata bank_{mode}_{{$code}}.txt vbankp#branch vbankn#branch",
                 drive(pairs["bank"], "off")]
    runs += ["alter vdd acmag=1", tone, "wrdata bank_supply_{$code}.txt vbankp#branch vbankn#branch",
             "alter vdd acmag=0", "destroy all", "let next = $code + 1", 'set code = "$&next"', "end"]
    control = "\n".join(runs)
    return f"""model: tank parts
{header(environment)}
vdd vdd 0 dc {{vdd}} ac 0
.include "{ROOT}/benches/codes.inc"

* bank, coils and loads, each driven about vdd
xbank bankp bankn code0 code1 code2 code3 vdd 0 cap_bank
vbankp bankp vdd dc 0 ac 0
vbankn bankn vdd dc 0 ac 0
xcoils coilp coiln vdd tank_coils
vcoilp coilp vdd dc 0 ac 0
vcoiln coiln vdd dc 0 ac 0

* mixer input and detector, the detector biased as in the top level
xmixer loadp loadn vdd mixer_load
iref vdd iref dc 100u
xbias iref vgp vgn vcas vbdet vdd 0 bias
xdetector loadp loadn vbdet vdd vdd vnew vbest vdd 0 detector
vloadp loadp vdd dc 0 ac 0
vloadn loadn vdd dc 0 ac 0

* source network, 50 ohm and the gate coil, seen from the gate
xsource 0 0 gatep gaten gate_network
isource 0 gatep dc 0 ac 1
rbleed gaten 0 1g noisy=0

.control
set num_threads=1
save vbankp#branch vbankn#branch {branches} gatep
{control}
.endc
.end
"""


def reference_deck(environment):
    """The whole circuit on transistors at every code, gain over the sweep."""
    return f"""model: transistor reference
{header(environment)}
.include "{ROOT}/benches/codes.inc"
vdd vdd 0 dc {{vdd}} ac 0
xss sourcep sourcen code0 code1 code2 code3 outp outn vdd small_signal
vsp sourcep 0 dc 0 ac 0.70710678
vsn sourcen 0 dc 0 ac 0.70710678 180

.control
set num_threads=1
save outp outn
set code = 0
repeat 16
  alterparam code = $code
  reset
  {sweep_line()}
  wrdata reference_{{$code}}.txt v(outp) v(outn)
  alter vsp acmag=0
  alter vsn acmag=0
  alter vdd acmag=1
  ac lin 1 {TONE_HZ} {TONE_HZ}
  wrdata reference_supply_{{$code}}.txt v(outp) v(outn)
  alter vdd acmag=0
  alter vsp acmag=0.70710678
  alter vsn acmag=0.70710678
  destroy all
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
"""


def reference_noise_deck(environment, code):
    """Noise figure and S11 of the whole circuit on transistors over the sweep, by the lna bench's recipe."""
    return f"""model: transistor noise figure and match
{header(environment)}
.include "{ROOT}/benches/codes.inc"
vdd vdd 0 dc {{vdd}}
xss sourcep sourcen code0 code1 code2 code3 outp outn vdd small_signal
vsp sourcep 0 dc 0 ac 0.70710678
vsn sourcen 0 dc 0 ac 0.70710678 180

.control
set num_threads=1
alterparam code = {code}
reset
{sweep_line("noise v(outp,outn) vsp")}
setplot noise1
let gain_plus = onoise_spectrum / inoise_spectrum
let output_noise = onoise_spectrum
{sweep_line("noise v(outp,outn) vsn")}
setplot noise3
let gain_minus = onoise_spectrum / inoise_spectrum
let source_noise = 4 * 1.380649e-23 * 290 * 50 * (noise1.gain_plus^2 + gain_minus^2)
let figure = 10 * log10(1 + noise1.output_noise^2 / source_noise)
wrdata reference_noise.txt figure
{sweep_line()}
let vport = v(xss.xsource.gp) - v(xss.xsource.gn)
let s11 = db(vport / 0.70710678 - 1)
wrdata reference_match.txt s11
.endc
.end
"""


def detector_deck(environment):
    """Lose bias of the new branch against the best at the gain floor, then the held level against gain."""
    floor = holdtune.side_amplitude(FLOOR_DB)
    points = [f"0 {floor:.6e} {DETECTOR_START - WINDOW:.4e} {floor:.6e}"]
    # the first level twice, because the step down to it is the slowest
    for index, gain in enumerate([DETECTOR_GAINS_DB[0], *DETECTOR_GAINS_DB]):
        start = DETECTOR_START + (index - 1) * WINDOW
        amplitude = holdtune.side_amplitude(gain)
        points.append(f"{start:.4e} {amplitude:.6e} {start + WINDOW - 50e-12:.4e} {amplitude:.6e}")
    end = DETECTOR_START + len(DETECTOR_GAINS_DB) * WINDOW
    return f"""model: detector transfer
{header(environment)}
vsupply vdd 0 {{vdd}}
vamp amp 0 pwl({' '.join(points)})
btonep tonep 0 v = vdd + v(amp)*sin(2*pi*{TONE_HZ}*time)
btonen tonen 0 v = vdd - v(amp)*sin(2*pi*{TONE_HZ}*time)
rtonep tonep outp 120
rtonen tonen outn 120

* both branches follow until the level has settled, best holds at 20 ns and new at
* 26 ns as in a search step, then new follows the ladder of tone levels
vtrack tracksource 0 pwl(0 {{vdd}} 26n {{vdd}} 26.05n 0 {DETECTOR_START - WINDOW:.4e} 0 {DETECTOR_START - WINDOW + 50e-12:.4e} {{vdd}})
rtrack tracksource track 100
vsample samplesource 0 pwl(0 {{vdd}} 20n {{vdd}} 20.05n 0)
rsample samplesource sample 100

iref vdd iref dc 100u
xbias iref vgp vgn vcas vbdet vdd 0 bias
xdetector outp outn vbdet track sample vnew vbest vdd 0 detector
xcomparator vnew vbest 0 0 win vdd 0 comparator
cwin win 0 10f

.control
set num_threads=1
save vnew vbest
tran 5p {end:.4e} 0 10p
linearize
wrdata detector_levels.txt vnew vbest
.endc
.end
"""


def comparator_deck(environment, level):
    """Offset of the comparator alone at the held level, by bisection."""
    return f"""model: comparator offset
{header(environment)}
.param vcm={level} vdiff=0
vsupply vdd 0 dc {{vdd}}
vclock clock 0 pulse({{vdd}} 0 5n 50p 50p 4.95n 10n)
rclock clock clk 100
venable enable 0 pwl(0 0 100p 0 150p {{vdd}})
renable enable cmp_en 100
vplus plus 0 dc {{vcm+vdiff/2}}
vminus minus 0 dc {{vcm-vdiff/2}}
rplus plus inp 3k
rminus minus inm 3k
xcomparator inp inm clk cmp_en win vdd 0 comparator
xholdp inp vdd cap_cmim w=25.8u l=25.8u
xholdm inm vdd cap_cmim w=25.8u l=25.8u
cwin win 0 5f
.ic v(xcomparator.q)=0 v(xcomparator.qb)={{vdd}}

.control
set num_threads=1
save v(win) v(vdd)
let low = -20m
let high = 20m
let step = 0
while step < 11
  let mid = (low + high)/2
  alterparam vdiff = $&mid
  reset
  tran 10p 9.9n
  let last = length(v(win)) - 1
  if v(win)[last] > v(vdd)[last]/2
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let offset = (low + high)/2
echo "offset $&offset" > comparator_offset.txt
.endc
.end
"""


def complex_columns(path, pairs):
    """wrdata of complex vectors: frequency, then real and imaginary parts, each vector with its own scale."""
    table = read_table(path, 3 * pairs)
    frequency = table[:, 0]
    values = [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(pairs)]
    return frequency, values


def side_admittance(mode, plus, minus):
    """Admittance of one side from the branch currents of its port pair's sources."""
    if mode == "differential":
        return -(plus - minus)
    return -(plus + minus) / 2


def read_pair(path, mode):
    frequency, (plus, minus) = complex_columns(path, 2)
    return frequency, side_admittance(mode, plus, minus)


def read_blocks(folder):
    amplifier = {}
    for mode in ("differential", "common"):
        frequency, (inp, inn, outp, outn) = complex_columns(folder / f"amplifier_{mode}_forward.txt", 4)
        forward = (side_admittance(mode, inp, inn), side_admittance(mode, outp, outn))
        _, (inp, inn, outp, outn) = complex_columns(folder / f"amplifier_{mode}_reverse.txt", 4)
        reverse = (side_admittance(mode, inp, inn), side_admittance(mode, outp, outn))
        amplifier[mode] = np.array([[forward[0], reverse[0]], [forward[1], reverse[1]]]).transpose(2, 0, 1)
    _, (amplifier_supply,) = complex_columns(folder / "amplifier_supply.txt", 1)

    noise = {}
    for termination in ("short", "open", "resistor", "inductor"):
        table = read_table(folder / f"noise_{termination}.txt", 2)
        noise[termination] = table[:, 1] ** 2

    _, (source,) = complex_columns(folder / "source.txt", 1)
    coils, loads = {}, {}
    for mode in ("differential", "common"):
        _, (coilp, coiln, loadp, loadn) = complex_columns(folder / f"parts_{mode}.txt", 4)
        coils[mode] = side_admittance(mode, coilp, coiln)[0]
        loads[mode] = side_admittance(mode, loadp, loadn)[0]
    _, (coil_supply, _, load_supply, _) = complex_columns(folder / "parts_supply.txt", 4)

    bank = {"differential": [], "common": []}
    bank_supply = []
    for code in range(16):
        for mode in bank:
            bank[mode].append(read_pair(folder / f"bank_{mode}_{code}.txt", mode)[1][0])
        _, (plus, _) = complex_columns(folder / f"bank_supply_{code}.txt", 2)
        bank_supply.append(-plus[0])

    return holdtune.Blocks(
        frequency=frequency,
        amplifier=amplifier,
        amplifier_supply=-amplifier_supply[0],
        noise=noise,
        coils=coils,
        loads=loads,
        bank={mode: np.array(values) for mode, values in bank.items()},
        parts_supply=-(coil_supply[0] + load_supply[0]),
        bank_supply=np.array(bank_supply),
        source=source,
        temperature=float(os.environ["SIGNOFF_TEMP"]) + 273.15,
    )


def read_reference(folder, frequency):
    gains = []
    supply = []
    for code in range(16):
        table = read_table(folder / f"reference_{code}.txt", 6)
        if not np.allclose(table[:, 0], frequency):
            raise MeasureError(f"reference_{code}.txt does not match the model's sweep")
        outp = table[:, 1] + 1j * table[:, 2]
        outn = table[:, 4] + 1j * table[:, 5]
        gains.append(20 * np.log10(np.abs(outp - outn) / 0.5))
        table = read_table(folder / f"reference_supply_{code}.txt", 6)
        supply.append(abs(complex(table[0, 1] - 1, table[0, 2])))
    return np.array(gains), np.array(supply)


def read_detector(folder):
    table = read_table(folder / "detector_levels.txt", 4)
    time, vnew, vbest = table[:, 0], table[:, 1], table[:, 3]
    held = (time > 27e-9) & (time < 29.5e-9)
    margin = vbest[held].mean() - vnew[held].mean()
    levels = []
    for index in range(len(DETECTOR_GAINS_DB)):
        end = DETECTOR_START + (index + 1) * WINDOW
        window = (time > end - 4e-9) & (time < end - 1e-9)
        if not window.any():
            raise MeasureError("detector run ends before its last level")
        levels.append(vnew[window].mean())
    return holdtune.Detector(gain_db=DETECTOR_GAINS_DB.copy(), level=np.array(levels), lose_bias=margin)


def main():
    environment = os.environ
    folder = pathlib.Path(environment.get("SIGNOFF_DIR", "."))

    ngspice(folder, "amplifier", amplifier_deck(environment))
    for termination in ("short", "open", "resistor", "inductor"):
        ngspice(folder, f"noise_{termination}", noise_deck(environment, termination))
    ngspice(folder, "tank", tank_deck(environment))
    ngspice(folder, "detector", detector_deck(environment))
    blocks = read_blocks(folder)
    detector = read_detector(folder)

    # comparator at the level that the best code holds
    model = holdtune.Model(blocks, detector, 0.0)
    gains = model.code_gains_db()
    held = float(detector.levels(gains.max()))
    ngspice(folder, "comparator", comparator_deck(environment, held))
    words = (folder / "comparator_offset.txt").read_text().split()
    if len(words) != 2 or words[0] != "offset":
        raise MeasureError("comparator_offset.txt is garbled")
    model = holdtune.Model(blocks, detector, float(words[1]))

    ngspice(folder, "reference", reference_deck(environment))
    reference, reference_supply = read_reference(folder, blocks.frequency)
    tone = int(np.argmin(np.abs(blocks.frequency - TONE_HZ)))

    # agreement at the tone, every code
    errors = gains - reference[:, tone]
    worst = int(np.argmax(np.abs(errors)))
    best = int(np.argmax(gains))
    for code in range(16):
        print(f"code {code:2d}  model {gains[code]:7.3f} dB  transistors {reference[code, tone]:7.3f} dB")
    print(f"gain_error_db = {abs(errors[worst]):.3f}")
    print(f"gain_error_code = {worst}")
    print(f"model_gain_db = {gains[best]:.3f}")
    print(f"transistor_gain_db = {reference[:, tone].max():.3f}")
    print(f"model_code = {best}")
    print(f"transistor_code = {int(np.argmax(reference[:, tone]))}")

    # residual of the search over tank shifts
    shifts = np.random.default_rng(SEED).uniform(-0.08, 0.08, SHIFTS)
    loss, shift, offset = model.residual(shifts, (OFFSET_V, -OFFSET_V))
    print(f"residual_db = {loss:.3f}")
    print(f"residual_shift_pct = {100 * shift:.2f}")
    print(f"residual_offset_mv = {1e3 * offset:.1f}")

    # block figures
    print(f"lose_bias_mv = {1e3 * detector.lose_bias:.3f}")
    print(f"comparator_offset_mv = {1e3 * model.offset:.3f}")
    print(f"slope_mv_db = {1e3 * float(detector.slope(gains[best])):.3f}")

    # noise, match and supply at the best code
    channel = (blocks.frequency >= 2.4e9 - 1) & (blocks.frequency <= 2.5e9 + 1)
    print(f"model_nf_db = {model.noise_figure_db(best)[tone]:.3f}")
    print(f"model_s11_db = {model.s11_db(best)[channel].max():.3f}")
    side = np.abs(model.supply_side(best))
    print(f"model_supply_side_db = {20 * np.log10(side):.3f}")
    print(f"transistor_supply_side_db = {20 * np.log10(reference_supply[best]):.3f}")
    print(f"model_rejection_db = {model.supply_rejection_db(best, MISMATCH):.3f}")

    ngspice(folder, "reference_noise", reference_noise_deck(environment, best))
    noise = read_table(folder / "reference_noise.txt", 2)[:, 1]
    match = read_table(folder / "reference_match.txt", 2)[:, 1]
    print(f"transistor_nf_db = {noise[tone]:.3f}")
    print(f"transistor_s11_db = {match[channel].max():.3f}")

    curves = [blocks.frequency] + [model.gain_db(code) for code in range(16)] + list(reference)
    curves += [model.noise_figure_db(best), noise, model.s11_db(best), match]
    np.savetxt(folder / "model_curves.txt", np.array(curves).T, fmt="%.6g",
               header="frequency, model gain of codes 0 to 15, transistor gain of codes 0 to 15, "
                      f"noise figure and s11 of model and transistors at code {best}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
