# ============================================================================
# decks.py               ngspice decks of the model's characterisation
# ============================================================================

import os

CHANNELS = 5
CORE = "xa.xana.xcore"


def fixture(root):
    """dfo_analog, dfo_disc and the bench fixture, without their includes."""
    parts = []
    for name in ("ip/dfo_analog.sp", "ip/dfo_disc.sp", "benches/analog_fixture.inc"):
        with open(os.path.join(root, name)) as handle:
            parts.append("".join(line for line in handle if not line.lower().startswith(".include")))
    return "\n".join(parts)


def head(title, header, netlist):
    return (f"{title}\n"
            f".include {header}\n"
            f".include {netlist}\n")


def _trip_point(root, header, netlist, threshold, title):
    """The five-way circuit with the source 0.5 mV beyond a common threshold."""
    lines = [head(title, header, netlist),
             fixture(root),
             f"""
vdda   vdda  0 {{vdd}}
vddl   vddl  0 {{vddl}}
* source 0.5 mV beyond the common threshold, outside the hysteresis, as in noise
vemf   emf   0 dc {threshold - 0.5e-3:.6f} ac 1
rsrc   emf   pad 50
vthr   thr   0 {threshold:.6f}"""]
    lines += [f"rt{k}    thr   t{k}  1k" for k in range(CHANNELS)]
    lines.append(f"xa     pad t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five=1 vin={threshold:.6f}")
    lines.append("""
* gear and reltol=1e-4 against the SG13G2 MOS models' 'timestep too small';
* shunts and gmin as in the noise bench, which solves the same operating point
.options method=gear reltol=1e-4 rshunt=1e10 gmin=1e-10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* transient operating point, 50 ns source ramp in 200 ns of 1 ns steps
* Gmin and source stepping can fail here, and the default optran ran past 30 minutes.
optran 1 1 1 1n 200n 50n""")
    return lines


def analog(root, header, netlist, threshold):
    """Operating point and .ac of the five-way circuit at a trip point."""
    lines = _trip_point(root, header, netlist, threshold,
                        "model: routes and pre-amplifiers at a trip point, five-way")
    lines.append("op")
    for k in range(CHANNELS):
        lines.append(f"let op_g{k} = v(xa.xana.xd{k}.g2p) - v(xa.xana.xd{k}.g2n)")
        lines.append(f"let op_a{k} = (v(xa.xana.a1p{k}) + v(xa.xana.a1n{k}))/2")
        lines.append(f'echo "model_op g{k} $&op_g{k} a{k} $&op_a{k}"')
    lines.append("ac dec 20 1meg 20g")
    names = []
    for k in range(CHANNELS):
        lines.append(f"let in{k} = v({CORE}.in{k})")
        lines.append(f"let g{k} = v(xa.xana.xd{k}.g2p) - v(xa.xana.xd{k}.g2n)")
        names += [f"in{k}", f"g{k}"]
    lines.append("wrdata ac.txt " + " ".join(names))
    lines.append('echo "model_done"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def noise(root, header, netlist, threshold, k):
    """.noise of one pre-amplifier's output at the same trip point, a deck of
    its own so that it can run beside the others."""
    lines = _trip_point(root, header, netlist, threshold,
                        f"model: noise of pre-amplifier {k} at a trip point, five-way")
    lines.append(f"noise v(xa.xana.xd{k}.g2p, xa.xana.xd{k}.g2n) vemf dec 20 1k 10g")
    lines.append("setplot noise1")
    lines.append(f"wrdata noise{k}.txt onoise_spectrum")
    lines.append('echo "model_done"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


# trip levels and delays of the chain: a1p - a1n in V against time in s
SPAN     = 0.020            # V either side of the trip, slow triangle
SWING    = 0.300            # V, fast steps: the input pair's full output swing
TRIANGLE = 100e-9           # s, each slope of the slow triangle
EDGE     = 200e-12          # s, fast steps
HOLD     = 15e-9            # s


def chain_times():
    up_end = 5e-9 + TRIANGLE
    down_end = up_end + TRIANGLE
    step_up = down_end + 10e-9
    step_down = step_up + EDGE + HOLD
    stop = step_down + EDGE + HOLD
    return {"slow_up": (5e-9, up_end), "slow_down": (up_end, down_end),
            "step_up": step_up, "step_down": step_down, "stop": stop}


def chain(root, header, netlist, common):
    """One discriminator chain and the bias generator, driven at a1p and a1n."""
    times = chain_times()
    s = SPAN
    points = [(0, -s), (times["slow_up"][0], -s), (times["slow_up"][1], s), (times["slow_down"][1], -s),
              (times["slow_down"][1] + EDGE, -SWING), (times["step_up"], -SWING), (times["step_up"] + EDGE, SWING),
              (times["step_down"], SWING), (times["step_down"] + EDGE, -SWING)]

    def pwl(sign):
        return " ".join(f"{t:.6e} {common + sign * v / 2:.6f}" for t, v in points)
    dfo_disc = open(os.path.join(root, "ip/dfo_disc.sp")).read()
    return f"""{head("model: trip levels and output delay of one discriminator chain", header, netlist)}
{dfo_disc}
vdda   vdda  0 {{vdd}}
vddl   vddl  0 {{vddl}}

* bias generator, every channel enabled
xbias  nb0 nb1 nb2 nb3 nb4 pb vdda 0 vdda vdda vdda vdda vdda 0 0 0 0 0 vdda 0 dfo_bias
xwpb   pb    0  cparasitic  c=80f
xwnb   nb0   0  cparasitic  c=80f

* the input pair's outputs, about their level in the whole circuit
va1p   a1p   0  pwl({pwl(+1)})
va1n   a1n   0  pwl({pwl(-1)})

* chain, loaded as in the whole circuit
xdisc  a1p  a1n  out  oe  nb0  vdda  vddl  0  dfo_disc
voen   oen   0  {{vddl}}
xbuf   oe    oen  vddl  0  sg13g2_buf_1
xff    q     0    out   vddl  vddl  0  sg13g2_dfrbpq_1
cw     out   0    20f

* gear and reltol=1e-4 against the SG13G2 MOS models' 'timestep too small'
.options method=gear reltol=1e-4
.save v(out) v(vddl) v(xdisc.g2p) v(xdisc.g2n) v(xdisc.hp) v(xdisc.hn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* step ceiling 20 ps: longer steps that land on the hysteresis stage's snap
* end in 'timestep too small', as in the chain's own trip deck
* transient operating point, 50 ns source ramp in 200 ns of 100 ps steps: at
* tt the chain's operating point fails by gmin and source stepping and
* ngspice's default transient method stops with timestep too small; at
* ff_cold 1 ns steps stop too
optran 1 1 1 100p 200n 50n
tran 2p {times["stop"]:.6e} 0 20p
let g = v(xdisc.g2p) - v(xdisc.g2n)
let h = v(xdisc.hp) - v(xdisc.hn)
let out = v(out)
let half = v(vddl)/2
wrdata chain.txt g h out half
echo "model_done"
.endc
.end
"""


PULSE_T0 = 5e-9             # s
PULSE_PE = 3.0
COMPARE_STOP = 30e-9        # s


# steps of the 3 pe deck's transient operating point: 1 ns finds it at tt,
# ss_cold and ff_cold and stops with timestep too small at ss_hot, where
# 100 ps finds it; 100 ps stops at ss_cold.  The bench tries them in turn.
OP_STEPS = ("1n", "100p")


def compare(root, header, netlist, thresholds, op_step=OP_STEPS[0]):
    """The five-way circuit on a 3 pe pulse, thresholds as given (V of EMF)."""
    lines = [head("model: transistors on a 3 pe pulse, five-way", header, netlist),
             fixture(root),
             f".include {os.path.join(root, 'benches', 'pulse.inc')}",
             """
vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}"""
             f"\nbemf   emf   0 v = 1.8 - {PULSE_PE}*pmt(time-{PULSE_T0:.3e})",
             "rsrc   emf   pad 50"]
    for k, level in enumerate(thresholds):
        lines.append(f"vt{k}    t{k}    0 {level:.6f}")
        lines.append(f"rt{k}    t{k}    thr{k} 1k")
    lines.append("xa     pad thr0 thr1 thr2 thr3 thr4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five=1")
    lines.append(f"""
* the pad's clamp collectors start at their idle level, as in recovery, which
* runs the same circuit: left free, the operating point at ss_hot failed
.nodeset v(xa.xana.xpad.nc)={{0.8+0.503*(vdd-1.5)}}
* options of disp and recovery, which run the same circuit on steps and pulses
.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
.save v(emf) v(vddl) v(o0) v(o1) v(o2) v(o3) v(o4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* transient operating point, 50 ns source ramp in 200 ns of {op_step} steps
* (model/decks.py, OP_STEPS): gmin and source stepping fail here, and the
* default optran ran past 30 minutes
optran 1 1 1 {op_step} 200n 50n
tran 10p {COMPARE_STOP:.3e} 0 20p
let emf = v(emf)
let half = v(vddl)/2
let o0 = v(o0)
let o1 = v(o1)
let o2 = v(o2)
let o3 = v(o3)
let o4 = v(o4)
wrdata compare.txt emf half o0 o1 o2 o3 o4
echo "model_done"
.endc
.end
""")
    return "\n".join(lines)
