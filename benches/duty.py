import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from donq.command import BenchError, cpu_seconds, environment, simulate  # noqa: E402
from donq.spur import SpurError, tank_waveform  # noqa: E402
from donq.waveform import WaveformError, read_raw  # noqa: E402

DECK = ROOT / "benches" / "duty.sp"
FIGURE = re.compile(
    r"^(duty_raw_pct|duty_trim_pct|trim_code_\d+|edge_offset_pct|unresolved_decisions) = ([-+]?[0-9][-+0-9.eE]*)\s*$")


# TANK WAVEFORM

def tank(env):
    """The oscillator's tank waveform in the band nearest 3.2 GHz with vctrl mid-window.

    One transient, started in band 8 and read in band 4 as well; the band that the two
    readings put nearest 3.2 GHz, taking the tank capacitance as linear in the code, is
    then run for 2.5 ns and its last two cycles read.
    """
    deck = f"""duty: the oscillator's tank waveform near 3.2 GHz
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/netlists/qvco.spice
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* BIAS
xbias ibias ibcmli ibcmlq ibcp vb0 vb1 vb2 en vdd 0 bias
xcpload ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stands in for the pump's input diode

* CONTROLS
vc vctrl 0 0.85
vbi0 bi0 0 0
vbi1 bi1 0 0
vbi2 bi2 0 0
vbi3 bi3 0 {{vdd}}
vbq0 bq0 0 0
vbq1 bq1 0 0
vbq2 bq2 0 0
vbq3 bq3 0 {{vdd}}

* OSCILLATOR AND BUFFERS
* Each buffer output carries three cml2cmos inputs of 8.6 fF, as in the vco bench.
xvco ip in qp qn vctrl vb0 vb1 vb2 bi0 bi1 bi2 bi3 bq0 bq1 bq2 bq3 ibias en vdd 0 qvco
xbufi ip in oip oin ibcmli vdd 0 cml_buf
xbufq qp qn oqp oqn ibcmlq vdd 0 cml_buf
coip oip 0 26f
coin oin 0 26f
coqp oqp 0 26f
coqn oqn 0 26f

* START
* The oscillator starts as in the vco bench, from a 50 fC kick into ip and a 0.3 fs first
* step. An .ic on the tank with a 0.1 or 1 ps first step threw a varactor's model out of
* range (cosh overflow) on the first step in one or two slow seeds.
ikick 0 ip pwl(0 0 20p 0 70p 1m 120p 0)
* KLU fails at the first time step of the extracted core, and the sparse solver does not.
.options method=trap sparse itl1=500 gminsteps=0 itl4=40 noinit

.control
set filetype=binary
save v(ip) v(in)
let high = {env['vdd']}
let code = 8
let freq = 0
let freq8 = 0
foreach step 1 2 3
  if $step eq 2
    let code = 4
  end
  if $step eq 3
    let code = 8 + 4 * (1 / freq8^2 - 1 / 3.2e9^2) / (1 / freq^2 - 1 / freq8^2)
    let code = min(15, max(0, floor(code + 0.5)))
  end
  let bit = high * (code - 2 * floor(code / 2))
  alter vbi0 dc = $&bit
  alter vbq0 dc = $&bit
  let bit = high * (floor(code / 2) - 2 * floor(code / 4))
  alter vbi1 dc = $&bit
  alter vbq1 dc = $&bit
  let bit = high * (floor(code / 4) - 2 * floor(code / 8))
  alter vbi2 dc = $&bit
  alter vbq2 dc = $&bit
  let bit = high * floor(code / 8)
  alter vbi3 dc = $&bit
  alter vbq3 dc = $&bit
  let tend = 6.5e-9 + 2.5e-9 * ($step - 1)
  delete all
  if $step lt 3
    stop when time > $&tend
  end
  if $step eq 1
    tran 0.03p 11.5n 0 2.8p
  else
    resume
  end
  let half = 0.5 * (v(ip) - v(in))
  let from = tend - 1.1e-9
  meas tran first when half=0 rise=1 from=$&from
  meas tran third when half=0 rise=3 from=$&from
  let freq = 2 / (third - first)
  if $step eq 1
    let freq8 = freq
  end
end
echo "tank_band = $&code"
write tank.raw
rusage everything
.endc
.end
"""
    log = simulate(env, "tank", deck)
    found = re.findall(r"^tank_band = (\d+)", log, re.M)
    if not found:
        raise BenchError("tank.sp printed no band")
    waves = read_raw(env["folder"] / "tank.raw")
    after = waves.time >= 10e-9
    return int(found[-1]), tank_waveform(waves.time[after], waves["ip"][after], waves["in"][after]), log


# PHASES

def phases(env, waveform):
    """Run the duty deck with the tank sources set to the oscillator's waveform."""
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\.include\s+\.\./netlists/", line)]
    control = body.index(".control")
    setting = (f".param tankdc={waveform.mean!r} tankpeak={waveform.peak!r} "
               f"tankcm2={waveform.second!r} tankphase2={waveform.second_deg!r}")
    # The title is a comment as well, because each decision includes this deck in another.
    deck = "\n".join([
        f"* {lines[0]}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {env['cells']}",
        *body[:control],
        setting,
        *body[control:],
    ]) + "\n"
    # The deck reloads itself by this name for each decision.
    return simulate(env, "run", deck)


def elapsed(log):
    found = re.findall(r"Total elapsed time \(seconds\) = ([\d.]+)", log)
    if not found:
        raise BenchError("ngspice printed no elapsed time")
    return float(found[-1])


def main():
    env = environment()
    band, waveform, tank_log = tank(env)
    print(f"tank_band = {band}")
    print(f"tank_freq_ghz = {waveform.frequency / 1e9:.5f}")
    print(f"tank_mean_v = {waveform.mean:.4f}")
    print(f"tank_peak_v = {waveform.peak:.4f}")
    print(f"tank_second_v = {waveform.second:.4f}")
    print(f"tank_second_deg = {waveform.second_deg:.1f}")
    log = phases(env, waveform)
    figures = [match for match in map(FIGURE.match, log.splitlines()) if match]
    names = {match[1] for match in figures}
    for needed in ("duty_raw_pct", "duty_trim_pct"):
        if needed not in names:
            raise BenchError(f"run.sp printed no {needed}")
    for match in figures:
        print(f"{match[1]} = {match[2]}")
    print(f"tank_elapsed_s = {elapsed(tank_log):.1f}")
    print(f"phases_elapsed_s = {elapsed(log):.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpurError, WaveformError, ValueError) as error:
        sys.exit(f"duty: {error}")
