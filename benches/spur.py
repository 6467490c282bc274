import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from donq.measure import MeasureError, crossings  # noqa: E402
from donq.spur import (  # noqa: E402
    SpurError, acceptable_points, cycle_frequencies, fm_spur_dbc, fundamental, greatest_kvco,
    local_slope, zero_crossing,
)
from donq.command import BenchError, cpu_seconds, environment, simulate  # noqa: E402
from donq.waveform import WaveformError, read_raw  # noqa: E402

# LOCK WINDOW
VCTRL_WINDOW = (0.55, 1.15)
FREQUENCY_WINDOW = (3.0496e9, 3.20e9)
DIVIDE = 32
GRID_STEP = 0.01  # V
HALF_WIDTH = 0.05  # V, so local Kvco spans 0.1 V as in the vco bench

# OSCILLATOR RUNS
START = 6e-9  # s from the operating point to a steady swing
SEARCH_STEP = 2.5e-9  # s a band step, three cycles in the last 1.5 ns measured
RAMP_FROM, RAMP_TO = 0.34, 1.22  # V
RAMP_RATE = 20e6  # V/s

# RIPPLE RUNS
WARM_CYCLES = 1
OFFSET_STEP = 10e-12  # s between the two search runs
SPUR_CYCLES = 3


def pump_code(band):
    """cpsel of the band's quarter from the PUMP register's reset value in rtl/regs.sv."""
    source = ROOT / "rtl" / "regs.sv"
    if not source.is_file():
        raise BenchError(f"{source} is missing, so the pump code of the lock point is unknown")
    found = re.search(r"PUMP_DEFAULT\s*=\s*8'b([01_]+)\s*;", source.read_text())
    if not found or len(found[1].replace("_", "")) != 8:
        raise BenchError(f"{source}: no 8-bit PUMP_DEFAULT")
    bits = found[1].replace("_", "")[::-1]  # bit 0 first
    quarter = band >> 2
    return int(bits[2 * quarter]), int(bits[2 * quarter + 1])


# OSCILLATOR

def oscillator(env, title, vctrl, bits, control):
    band_sources = "\n".join(
        f"vb{side}{bit} b{side}{bit} 0 {{{'vdd' if value else 0}}}"
        for side in "iq" for bit, value in enumerate(bits))
    return f"""{title}
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/netlists/qvco.spice
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* BIAS
xbias ibias ibcmli ibcmlq ibcp vb0 vb1 vb2 en vdd 0 bias
xcpload ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stands in for the pump's input diode

* CONTROLS
vc vctrl 0 {vctrl}
{band_sources}

* OSCILLATOR AND BUFFERS
* Each buffer output carries three cml2cmos inputs of 8.6 fF, as in the vco bench.
xvco ip in qp qn vctrl vb0 vb1 vb2 bi0 bi1 bi2 bi3 bq0 bq1 bq2 bq3 ibias en vdd 0 qvco
xbufi ip in oip oin ibcmli vdd 0 cml_buf
xbufq qp qn oqp oqn ibcmlq vdd 0 cml_buf
coip oip 0 26f
coin oin 0 26f
coqp oqp 0 26f
coqn oqn 0 26f

.ic v(ip)=0.86 v(in)=0.84
* KLU fails at the first time step of the extracted core, and the sparse solver does not.
.options method=trap sparse itl1=500 gminsteps=0 itl4=40

.control
set filetype=binary
save v(ip) v(in) v(vctrl) i(vc)
{control}
rusage everything
.endc
.end
"""


def band_search(env):
    """Lowest band code at or below the top of the frequency window at the low end of vctrl.

    One transient, stepped by a binary search on the band code through stop, alter and resume.
    """
    steps = 5
    stop = START + steps * SEARCH_STEP
    control = f"""let lo = 0
let hi = 16
let k = 0
let tnext = {START + SEARCH_STEP}
while lo lt hi
  let code = floor((lo + hi) / 2)
  let bit0 = {env['vdd']} * (code - 2 * floor(code / 2))
  let bit1 = {env['vdd']} * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = {env['vdd']} * (floor(code / 4) - 2 * floor(code / 8))
  let bit3 = {env['vdd']} * floor(code / 8)
  alter vbi0 dc = $&bit0
  alter vbq0 dc = $&bit0
  alter vbi1 dc = $&bit1
  alter vbq1 dc = $&bit1
  alter vbi2 dc = $&bit2
  alter vbq2 dc = $&bit2
  alter vbi3 dc = $&bit3
  alter vbq3 dc = $&bit3
  delete all
  stop when time > $&tnext
  if k eq 0
    tran {{first}} {stop} 0 2.8p
  else
    resume
  end
  let diff = v(ip) - v(in)
  let from = tnext - 1.5e-9
  meas tran first when diff=0 rise=1 from=$&from
  meas tran fourth when diff=0 rise=4 from=$&from
  let freq = 3 / (fourth - first)
  echo "search_b$&code = $&freq"
  if freq le {FREQUENCY_WINDOW[1]}
    let hi = code
  else
    let lo = code + 1
  end
  let k = k + 1
  let tnext = tnext + {SEARCH_STEP}
end
echo "band_top = $&lo"
"""
    log = simulate(env, "bands", oscillator(env, "spur: band search at the low end of the vctrl window",
                                              VCTRL_WINDOW[0], [0, 0, 0, 0], control))
    found = re.findall(r"^band_top = ([\d.eE+-]+)", log, re.M)
    if not found:
        raise BenchError("bands.sp printed no band_top")
    band = int(float(found[-1]))
    if band > 15:
        raise BenchError(f"no band reaches {FREQUENCY_WINDOW[1] / 1e9} GHz or less at {VCTRL_WINDOW[0]} V")
    return band


def ramp(env, band):
    """Cycle frequencies and control voltages of one band over a slow vctrl ramp, and the wells' charge."""
    duration = (RAMP_TO - RAMP_FROM) / RAMP_RATE
    stop = START + duration
    control = f"tran {{first}} {stop} 0 2.8p\nwrite ramp_b{band:02d}.raw"
    bits = [(band >> bit) & 1 for bit in range(4)]
    vctrl = f"pwl(0 {RAMP_FROM} {START} {RAMP_FROM} {stop} {RAMP_TO})"
    deck = oscillator(env, f"spur: band {band} over a vctrl ramp", vctrl, bits, control)
    simulate(env, f"ramp_b{band:02d}", deck)
    waves = read_raw(env["folder"] / f"ramp_b{band:02d}.raw")
    time = waves.time
    after = time >= START
    differential = waves["ip"] - waves["in"]
    frequencies, controls = cycle_frequencies(time[after], differential[after], waves["vctrl"][after])

    # The source's current integrated over the ramp is the charge the wells take.
    current = -waves["i(vc)"]
    charge = np.concatenate([[0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
    return (frequencies, controls), (waves["vctrl"][after], charge[after])


# RIPPLE

def ripple_deck(env, name, lock, cpsel, wells, skew, stop):
    fref = lock.frequency / DIVIDE
    return f"""spur: pump ripple on vctrl in lock
.include {env['header']}
.include {env['netlist']}
.include {env['cells']}
.param fref={fref!r} skew={skew!r} vlock={lock.vctrl!r}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* BIAS
* The outputs that feed no block here go into stand-ins for their own loads.
xbias ibvco ibcmli ibcmlq ibcp vb0 vb1 vb2 en vdd 0 bias
xlvco ibvco ibvco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xlcmli ibcmli ibcmli 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcmlq ibcmlq ibcmlq 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REFERENCE
* 0 to vdd with 200 ps edges, through 50 ohm into 1 pF of pad and wire.
vref src 0 pulse(0 {{vdd}} {{skew}} 200p 200p {{0.5/fref-200p}} {{1/fref}})
rsrc src pad 50
cpad pad 0 1p
xrefbuf pad refp vdd 0 refbuf
cwref refp 0 20f $ wire

* FEEDBACK
* fb_clk comes from div8_static clocked at 8 fref through two kit clock inverters, released
* from reset at 1 ns.
vclk clksrc 0 pulse(0 {{vdd}} 0.2n 30p 30p {{0.0625/fref-30p}} {{0.125/fref}})
xclk1 clksrc 0 0 vdd vdd clkb sky130_fd_sc_hd__clkinv_2
xclk2 clkb 0 0 vdd vdd clk8 sky130_fd_sc_hd__clkinv_2
vrst rstsrc 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)
xrst rstsrc 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1
xdiv8 clk8 fb rstb vdd 0 div8_static
cwfb fb 0 20f $ wire

* DETECTOR AND PUMP
xpfd refp fb up upb dn dnb vdd 0 pfd
vcpsel0 cpsel0 0 {{{'vdd' if cpsel[0] else 0}}}
vcpsel1 cpsel1 0 {{{'vdd' if cpsel[1] else 0}}}
xcp up upb dn dnb pump ibcp en cpsel0 cpsel1 vdd 0 cp
vpump pump vctrl 0

* FILTER AND VCTRL LOAD
* cwells is the large-signal capacitance of the oscillator's varactor wells at the lock point,
* measured in this run.
xlpf vctrl 0 lpf
cwvctrl vctrl 0 30f $ wire from the filter to the varactor wells
cwells vctrl 0 {wells!r}

* HOLD AND MONITOR
* Hold released and the monitor clock held low, each through a kit inverter as from the logic.
vholdin holdin 0 {{vdd}}
vholdbin holdbin 0 0
xhold holdin 0 0 vdd vdd hold sky130_fd_sc_hd__inv_2
xholdb holdbin 0 0 vdd vdd holdb sky130_fd_sc_hd__inv_2
xvref vctrl hold holdb vlo vmid vhi vdd 0 vctrl_ref
vmonin monin 0 {{vdd}}
xmonclk monin 0 0 vdd vdd monclk sky130_fd_sc_hd__clkinv_2
xmonlo vctrl vlo monclk lo_p lo_n vdd 0 strongarm
xmonhi vctrl vhi monclk hi_p hi_n vdd 0 strongarm
xflo lo_p 0 0 vdd vdd nlo sky130_fd_sc_hd__inv_1
xfhi hi_p 0 0 vdd vdd nhi sky130_fd_sc_hd__inv_1

* The detector starts idle, and the filter and the pump's dump node at the lock point.
.ic v(vctrl)={{vlock}} v(xlpf.zero)={{vlock}} v(xpfd.uqb)={{vdd}} v(xpfd.dqb)={{vdd}} v(xcp.dump)={{vlock}}
.options method=trap sparse

.control
set filetype=binary
save v(refp) v(fb) v(vctrl) i(vpump)
tran 1p {stop!r} 0 10p
write {name}.raw
rusage everything
.endc
.end
"""


def ripple(env, name, lock, cpsel, wells, skew, cycles):
    fref = lock.frequency / DIVIDE
    stop = skew + (cycles + 0.8) / fref
    simulate(env, name, ripple_deck(env, name, lock, cpsel, wells, skew, stop))
    return read_raw(env["folder"] / f"{name}.raw")


def pin_edges(waves, vdd):
    ref = crossings(waves.time, waves["refp"], vdd / 2, "rise", name="refp")
    fb = crossings(waves.time, waves["fb"], vdd / 2, "rise", name="fb")
    return ref, fb


def cycle_charge(waves, fref, ref_edge):
    """Net charge from the pump into vctrl over one reference period from 30 % of it before ref_edge."""
    start = ref_edge - 0.3 / fref
    stop = start + 1 / fref
    time = waves.time
    current = waves["i(vpump)"]
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def pin_error(ref, fb, edge):
    """fb_clk less ref at the detector pins for the ref edge numbered edge; positive means ref leads."""
    nearest = fb[np.argmin(np.abs(fb - ref[edge]))]
    return float(nearest - ref[edge])


# BENCH

def main():
    env = environment()
    vdd = env["vdd"]

    # LOCK POINT
    # The greatest local Kvco of an acceptable lock point lies in the lowest band that is at or
    # below the top of the window at each vctrl, because at any vctrl a band with more
    # capacitance has the lower Kvco. Those bands run from the one found at the low end of the
    # window to the first whose frequency at the high end is in the window.
    top = band_search(env)
    print(f"band_top = {top}")
    sweeps, wells = {}, {}
    band = top
    while True:
        sweeps[band], wells[band] = ramp(env, band)
        _, at_high = local_slope(sweeps[band][1], sweeps[band][0], VCTRL_WINDOW[1], HALF_WIDTH)
        if at_high <= FREQUENCY_WINDOW[1] or band == 15:
            break
        band += 1
    points = acceptable_points(sweeps, VCTRL_WINDOW, FREQUENCY_WINDOW, GRID_STEP, HALF_WIDTH)
    lock = greatest_kvco(points)
    wells_f, _ = local_slope(*wells[lock.band], lock.vctrl, HALF_WIDTH)
    cpsel = pump_code(lock.band)
    fref = lock.frequency / DIVIDE
    print(f"lock_band = {lock.band}")
    print(f"lock_vctrl_v = {lock.vctrl:.3f}")
    print(f"lock_freq_ghz = {lock.frequency / 1e9:.5f}")
    print(f"kvco_mhz_per_v = {lock.kvco / 1e6:.2f}")
    print(f"wells_ff = {wells_f * 1e15:.1f}")
    print(f"pump_code = {cpsel[0] + 2 * cpsel[1]}")

    # FEEDBACK PLACEMENT
    # A first run places the reference on the fb_clk edge. Two runs 10 ps apart then give the net
    # charge a cycle against the pin error, and the last run sits where it crosses zero.
    waves = ripple(env, "place", lock, cpsel, wells_f, 3e-9, WARM_CYCLES)
    ref, fb = pin_edges(waves, vdd)
    skew = 3e-9 + pin_error(ref, fb, 0)
    errors, charges = [], []
    for number, shift in enumerate((0.0, OFFSET_STEP), 1):
        waves = ripple(env, f"search{number}", lock, cpsel, wells_f, skew - shift, WARM_CYCLES + 1)
        ref, fb = pin_edges(waves, vdd)
        errors.append(pin_error(ref, fb, WARM_CYCLES))
        charges.append(cycle_charge(waves, fref, ref[WARM_CYCLES]))
        print(f"search_{number}_error_ps = {errors[-1] * 1e12:.3f}")
        print(f"search_{number}_charge_fc = {charges[-1] * 1e15:.4f}")
    offset = zero_crossing(errors, charges)
    skew = skew - (offset - errors[0])

    # SPUR
    waves = ripple(env, "ripple", lock, cpsel, wells_f, skew, WARM_CYCLES + SPUR_CYCLES)
    ref, fb = pin_edges(waves, vdd)
    final_errors = [pin_error(ref, fb, edge) for edge in range(WARM_CYCLES, WARM_CYCLES + SPUR_CYCLES)]
    residual = np.mean([cycle_charge(waves, fref, ref[edge])
                        for edge in range(WARM_CYCLES, WARM_CYCLES + SPUR_CYCLES)])
    start = ref[WARM_CYCLES] - 0.3 / fref
    amplitude = fundamental(waves.time, waves["vctrl"], fref, start, SPUR_CYCLES, name="vctrl")
    window = (waves.time >= start) & (waves.time <= start + SPUR_CYCLES / fref)
    spread = np.ptp(waves["vctrl"][window])
    print(f"fref_mhz = {fref / 1e6:.4f}")
    print(f"static_offset_ps = {np.mean(final_errors) * 1e12:.3f}")
    print(f"charge_residual_fc = {residual * 1e15:.4f}")
    print(f"ripple_pp_mv = {spread * 1e3:.4f}")
    print(f"ripple_first_mv = {amplitude * 1e3:.5f}")
    print(f"ref_spur_dbc = {fm_spur_dbc(lock.kvco, amplitude, fref):.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpurError, MeasureError, WaveformError) as error:
        sys.exit(f"spur: {error}")
