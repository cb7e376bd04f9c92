"""Block simulations that set the analog model's parameters at one corner.

Each deck includes the corner's header and the blocks' netlists that signoff hands a command
bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), runs in its own folder, and writes plain text that
the fits below read. Every failed or incomplete run raises.
"""

import itertools
import os
import random
import re
import subprocess
from pathlib import Path

import numpy as np

CARRIER_HZ = 2.4e9
PERIOD = 1 / CARRIER_HZ
BITS = 9
CELLS = ("detpair", "atten", "rangenet", "bias", "sh", "cmpnet", "preamp", "latch", "phases")

# codes of the attenuator's AC run: every single bit and every pair determine the quadratic
# terms, and the random codes are the check
FIT_CODES = [0] + [1 << i for i in range(BITS)] + [
    (1 << i) | (1 << j) for i, j in itertools.combinations(range(BITS), 2)]
NAMED_CODES = [511, 510, 384, 256, 255, 192, 167, 166, 165, 161, 160, 128, 127, 64, 63]
CHECK_CODES = NAMED_CODES + random.Random(161).sample(
    [c for c in range(512) if c not in FIT_CODES + NAMED_CODES], 30)

# bursts of the detector run: base amplitude in V, window in s, and a delay of the window in
# carrier periods, which moves the carrier phase at release. The largest burst comes last, so
# every rest before a window follows a smaller increment, and the run's long last rest shows
# the S/H's return to rest.
BURSTS = (
    (0.040, 12e-9, 0),
    (0.080, 2.5e-9, 0),
    (0.080, 2.5e-9, 1 / 3),
    (0.080, 2.5e-9, 2 / 3),
    (0.080, 4e-9, 0),
    (0.080, 12e-9, 0),
    (0.160, 12e-9, 0),
)
# the kit's sections with mismatch models: MOS, resistors, capacitors, HBT
MISMATCH_SECTIONS = ("mos", "res", "cap", "hbt")
PAIR_SAMPLES = 6

REST_FIRST = 10e-9
REST = 16e-9
REST_LAST = 30e-9
HOLD_TIME = 2e-9
RF_LEAD = 1.5e-9


class SimulationError(Exception):
    pass


class Corner:
    """What signoff hands the command: corner name, supply, temperature, and the two files."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set; run this under signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")


def mismatch_header(corner, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    text = corner.header.read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].split("_")[0] in MISMATCH_SECTIONS:
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        elif words and words[0].lower() == ".option":
            line = " ".join(["seed=" + str(seed) if word.lower().startswith("seed=") else word
                             for word in words])
        lines.append(line)
    changed = {line.split()[2].split("_")[0] for line in lines if line.endswith("_mismatch")}
    if changed != set(MISMATCH_SECTIONS) or f"seed={seed}" not in "\n".join(lines):
        raise SimulationError(f"{corner.header}: cannot make a mismatch header of it")
    path = corner.folder / f"header_mismatch_{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(corner, name, body, outputs, header=None):
    """Write NAME.sp with the corner's header and netlist, run ngspice, check its outputs."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"weydet model: {name}\n.include {header or corner.header}\n"
                    f".include {corner.netlist}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M) or "simulation(s) aborted" in text:
        raise SimulationError(f"{name}: ngspice failed, see {log}")
    if "timestep too small" in text.lower():
        raise SimulationError(f"{name}: timestep too small, see {log}")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise SimulationError(f"{name}: {output} was not written, see {log}")
    return folder


# Front end shared by the decks
# Controls reach the blocks from pads through 50 ohm, the code bits directly into the
# attenuator's own inverters, BLANK, HOLD and AZ through kit buffers as in the core.

def code_sources(code):
    lines = []
    for bit in range(BITS):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vb{bit} bpad{bit} 0 {level}\nrb{bit} bpad{bit} b{bit} 50")
    return "\n".join(lines)


# Supply, reference current and the bias block, enabled
BIAS = """
vdd vdd 0 {vdd}
iiref vdd iref 10u
riref vdd iref 10meg
ven enpad 0 {vdd}
rven enpad en 50
xbias iref en vbn vbp vcm vcmc vdd 0 bias
"""

FRONT_END = BIAS + """vhi hipad 0 {HI}
rvhi hipad hi 50
xatt refin rfin b0 b1 b2 b3 b4 b5 b6 b7 b8 vcm tone rfm vdd 0 atten
xrnrf rfm brf hi blank vcm 0 rangenet
xrntn tone btn hi blank vcm 0 rangenet
xdet brf btn vbn outrf outtn vdd 0 detpair
xshrf outrf shrf hold holdb vbp vdd 0 sh
xshtn outtn shtn hold holdb vbp vdd 0 sh
cw_brf brf 0 2f
cw_btn btn 0 2f
cw_outrf outrf 0 5f
cw_outtn outtn 0 5f
cw_shrf shrf 0 10f
cw_shtn shtn 0 10f
.nodeset v(xdet.xqrf.t)=0 v(xdet.xqtn.t)=0
"""


# Attenuator and range nets at 2.4 GHz

def attenuator_deck(vdd):
    """AC at the carrier: tone base and REFC per code in both ranges, and the RF path."""
    lines = [FRONT_END.replace("{HI}", "0"), code_sources(0),
             "vbl blpad 0 0\nrbl blpad blank 50",
             "vho holdpad 0 0\nrho holdpad hold 50\nvhb holdbpad 0 {vdd}\nrhb holdbpad holdb 50",
             "vref refemf 0 dc 0 ac 1\nrref refemf refin 10",
             "vrf rfemf 0 dc 0 ac 0\nrrf rfemf rfin 25",
             ".control", "set noaskquit"]
    for high in (0, 1):
        lines.append(f"alter vhi dc = {vdd * high}")
        lines.append("alter vref ac = 0\nalter vrf ac = 1")
        lines.append(f"ac lin 1 {CARRIER_HZ} {CARRIER_HZ}")
        lines.append("let rr = real(v(brf))\nlet ri = imag(v(brf))")
        lines.append(f'echo "rf {high} $&rr $&ri" >> attenuator.txt')
        lines.append("alter vref ac = 1\nalter vrf ac = 0")
        for code in FIT_CODES + CHECK_CODES:
            for bit in range(BITS):
                lines.append(f"alter vb{bit} dc = {vdd if (code >> bit) & 1 else 0}")
            lines.append(f"ac lin 1 {CARRIER_HZ} {CARRIER_HZ}")
            lines.append("let tr = real(v(btn))\nlet ti = imag(v(btn))\n"
                         "let cr = real(v(xatt.refc))\nlet ci = imag(v(xatt.refc))")
            lines.append(f'echo "tone {high} {code} $&tr $&ti $&cr $&ci" >> attenuator.txt')
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def read_attenuator(path):
    """{'rf': {hi: complex}, 'tone': {hi: {code: (tone, refc)}}} from the AC run."""
    rf = {}
    tone = {0: {}, 1: {}}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            if fields[0] == "rf" and len(fields) == 4:
                rf[int(fields[1])] = complex(float(fields[2]), float(fields[3]))
            elif fields[0] == "tone" and len(fields) == 7:
                values = [float(x) for x in fields[3:]]
                tone[int(fields[1])][int(fields[2])] = (complex(*values[:2]), complex(*values[2:]))
            else:
                raise ValueError
        except (ValueError, IndexError, KeyError):
            raise SimulationError(f"{path}:{number}: cannot read '{line}'") from None
    expected = set(FIT_CODES + CHECK_CODES)
    for high in (0, 1):
        if high not in rf or set(tone[high]) != expected:
            raise SimulationError(f"{path}: range {high} is incomplete")
    return {"rf": rf, "tone": tone}


# Detector pair with its range nets and S/Hs through the common window

def burst_schedule():
    """Window open and hold times of each burst, and the end of the run."""
    schedule = []
    start = REST_FIRST
    for amplitude, window, shift in BURSTS:
        opened = start + shift * PERIOD
        hold = opened + window
        schedule.append((opened, hold))
        start = hold + HOLD_TIME + REST
    return schedule, schedule[-1][1] + HOLD_TIME + REST_LAST


def envelope_pwl(points):
    return " ".join(f"{time * 1e9:.5f}n {value:.6g}" for time, value in points)


def detector_deck(emf_rf, emf_ref):
    """Transient of the front end at code 511 in the low range, one burst per row of BURSTS.

    emf_rf and emf_ref give, per burst, the EMFs that put its amplitude on each base. The tone
    runs through the bursts and its level steps over one carrier period in each rest, so the
    reference's AC coupling sees no DC shift. The RF ramps up 1.5 ns before the window, as the
    PA does ahead of t_W. As in the core, the bases are blanked again at the hold, and the
    S/Hs track again 2 ns later.
    """
    schedule, end = burst_schedule()
    blank = [(0, 1)]
    hold = [(0, 0)]
    rf = [(0, 0)]
    ref = [(0, emf_ref[0])]
    for index, (start, stop) in enumerate(schedule):
        blank += [(start - 0.05e-9, 1), (start + 0.05e-9, 0), (stop - 0.05e-9, 0),
                  (stop + 0.05e-9, 1)]
        hold += [(stop - 0.05e-9, 0), (stop + 0.05e-9, 1), (stop + HOLD_TIME - 0.05e-9, 1),
                 (stop + HOLD_TIME + 0.05e-9, 0)]
        rf += [(start - RF_LEAD, 0), (start - RF_LEAD + 1e-9, emf_rf[index]),
               (stop + 1e-9, emf_rf[index]), (stop + 2e-9, 0)]
        if index + 1 < len(schedule):
            change = stop + HOLD_TIME + 2e-9
            change = np.ceil(change / PERIOD) * PERIOD
            ref += [(change, emf_ref[index]), (change + PERIOD, emf_ref[index + 1])]
    ref.append((end, emf_ref[-1]))
    blank.append((end, 1))
    hold.append((end, hold[-1][1]))
    rf.append((end, 0))
    scale = "{vdd}"
    return "\n".join([
        FRONT_END.replace("{HI}", "0"), code_sources(511),
        f"vblank blsrc 0 pwl({envelope_pwl([(t, v) for t, v in blank])})",
        f"bblank blpad 0 v = {scale}*v(blsrc)\nrbl blpad blin 50\nxbl blank blin vdd 0 sg13g2_buf_2",
        f"vhold hosrc 0 pwl({envelope_pwl(hold)})",
        f"bhold hopad 0 v = {scale}*v(hosrc)\nrho hopad hoin 50",
        "xho hold hoin vdd 0 sg13g2_buf_4\nxhb holdb hold vdd 0 sg13g2_inv_4",
        "cw_blank blank 0 20f\ncw_hold hold 0 20f\ncw_holdb holdb 0 20f",
        "xaz az blank vdd 0 sg13g2_buf_2\nxazb azb az vdd 0 sg13g2_inv_2",
        "xazlate azlate blank vdd 0 sg13g2_buf_1\nxazlateb azlateb azlate vdd 0 sg13g2_inv_1",
        "xcmpnet shrf shtn pip pin pop pon lip lin az azb azlate azlateb vcmc vdd 0 cmpnet",
        "xpreamp pip pin pop pon vbp vdd 0 preamp",
        f"vrfenv rfenv 0 pwl({envelope_pwl(rf)})",
        f"vrefenv refenv 0 pwl({envelope_pwl(ref)})",
        f"bref refemf 0 v = v(refenv)*cos(2*pi*{CARRIER_HZ}*time)\nrref refemf refin 10",
        f"brf rfemf 0 v = v(rfenv)*sin(2*pi*{CARRIER_HZ}*time)\nrrf rfemf rfin 25",
        ".control", "set noaskquit",
        "save v(shrf) v(shtn) v(brf) v(btn) v(outrf) v(outtn)",
        f"tran 5p {end * 1e9:.4f}n 0 10p",
        "linearize v(shrf) v(shtn) v(brf) v(btn) v(outrf) v(outtn)",
        "wrdata detector.txt v(shrf) v(shtn) v(brf) v(btn) v(outrf) v(outtn)",
        "quit", ".endc"])


DETECTOR_COLUMNS = ("shrf", "shtn", "brf", "btn", "outrf", "outtn")


def read_wrdata(path, names, rows=100):
    """wrdata writes the scale and the value for every vector; return the scale and
    {name: values}."""
    try:
        table = np.loadtxt(path)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 * len(names) or len(table) < rows:
        raise SimulationError(f"{path}: expected {2 * len(names)} columns of data")
    time = table[:, 0]
    return time, {name: table[:, 2 * i + 1] for i, name in enumerate(names)}


# Window delay and hold delay of the phases block

PHASES_DECK = BIAS + """vpa pasrc 0 pulse(0 {vdd} 5n 100p 100p 20n 100n)
rpa pasrc pa_en 50
vmark marksrc 0 {vdd}
rmark marksrc markin 50
xmark cmp_en markin vdd 0 sg13g2_buf_1
xphases pa_en cmp_en en ready win blank hold holdb az azb azlate azlateb strobe vbp vdd 0 phases
vlp lpsrc 0 0.352
vln lnsrc 0 0.35
rlp lpsrc lip 1k
rln lnsrc lin 1k
xlatch lip lin strobe en cmp ready vdd 0 latch
cw_blank blank 0 20f
cw_hold hold 0 20f
cw_holdb holdb 0 20f
cw_az az 0 20f
cw_azb azb 0 20f
cw_azlate azlate 0 10f
cw_azlateb azlateb 0 10f
cw_strobe strobe 0 10f
.nodeset v(pa_en)=0 v(hold)=0 v(ready)=0
.control
set noaskquit
save v(pa_en) v(win) v(hold) v(strobe) v(ready)
tran 5p 60n 0 20p
meas tran t_w trig v(pa_en) val={half} rise=1 targ v(win) val={half} rise=1
meas tran t_hold trig v(pa_en) val={half} fall=1 targ v(hold) val={half} rise=1
meas tran t_strobe trig v(pa_en) val={half} fall=1 targ v(strobe) val={half} rise=1
meas tran t_ready trig v(pa_en) val={half} fall=1 targ v(ready) val={half} rise=1
meas tran t_release trig v(pa_en) val={half} fall=1 targ v(hold) val={half} fall=1
echo "t_w $&t_w" >> phases.txt
echo "t_hold $&t_hold" >> phases.txt
echo "t_strobe $&t_strobe" >> phases.txt
echo "t_ready $&t_ready" >> phases.txt
echo "t_release $&t_release" >> phases.txt
quit
.endc
"""


def read_pairs(path, names):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise SimulationError(f"{path}: cannot read '{line}'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise SimulationError(f"{path}: cannot read '{line}'") from None
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)}")
    return values


# Noise: the front end in track and the preamplifier, by .noise (an estimate: ngspice has no
# periodic noise analysis and its devices are silent in transient)

NOISE_FRONT_DECK = FRONT_END.replace("{HI}", "0") + code_sources(0) + """
vbl blpad 0 {vdd}
rbl blpad blank 50
vho holdpad 0 0
rho holdpad hold 50
vhb holdbpad 0 {vdd}
rhb holdbpad holdb 50
vref refemf 0 dc 0 ac 1
rref refemf refin 10
vrf rfemf 0 dc 0
rrf rfemf rfin 25
.control
set noaskquit
noise v(shrf,shtn) vref dec 20 1e3 2e10
setplot noise1
wrdata front.txt onoise_spectrum
setplot noise2
let total = onoise_total
echo "front_v $&total" >> noise.txt
quit
.endc
"""

# The same front end with the window open, where the source, R_M and ladder reach the bases,
# and the bases' differential noise at the carrier, which the detector mixes down
def edited(text, *changes):
    """text with each (old, new) replaced; an old that is not there is an error, so a derived
    deck can never silently run as its source."""
    for old, new in changes:
        if old not in text:
            raise ValueError(f"deck text not found: {old!r}")
        text = text.replace(old, new)
    return text


NOISE_WINDOW_DECK = edited(
    NOISE_FRONT_DECK,
    ("vbl blpad 0 {vdd}", "vbl blpad 0 0"),
    ("echo \"front_v $&total\" >> noise.txt", "echo \"window_v $&total\" >> noise.txt"),
    ("wrdata front.txt onoise_spectrum", "wrdata window.txt onoise_spectrum"),
    ("quit\n.endc", f"""noise v(brf,btn) vref lin 3 {CARRIER_HZ - 1e8:.6g} {CARRIER_HZ + 1e8:.6g}
setplot noise3
let carrier = onoise_spectrum[1]
echo "carrier_density $&carrier" >> noise.txt
quit
.endc"""))

# The comparator network's input clamps in auto-zero: the kT/C that the end of auto-zero
# freezes on PIP and PIN, and the share of an S/H step that reaches PIP with the clamps open.
# The inputs are driven as from the S/Hs' 1 pF, so the source's own noise stays below the
# carrier as in the circuit.
NOISE_CLAMP_DECK = BIAS + """vsh shsrc 0 dc 0.75 ac 1
rshrf shsrc shrf 50
rshtn shsrc shtn 50
xholdrf shrf 0 cap_cmim w=25.8u l=25.8u
xholdtn shtn 0 cap_cmim w=25.8u l=25.8u
vaz azpad 0 {vdd}
raz azpad azin 50
xaz az azin vdd 0 sg13g2_buf_2
xazb azb az vdd 0 sg13g2_inv_2
vazlate azlatepad 0 {vdd}
razlate azlatepad azlatein 50
xazlate azlate azlatein vdd 0 sg13g2_buf_1
xazlateb azlateb azlate vdd 0 sg13g2_inv_1
xcmpnet shrf shtn pip pin pop pon lip lin az azb azlate azlateb vcmc vdd 0 cmpnet
xpreamp pip pin pop pon vbp vdd 0 preamp
.control
set noaskquit
noise v(pip,pin) vsh dec 20 1e3 1e11
setplot noise2
let total = onoise_total
echo "clamp_v $&total" >> noise.txt
alter vaz dc = 0
alter vazlate dc = 0
ac lin 1 1e7 1e7
let share = mag(v(pip))
echo "clamp_share $&share" >> noise.txt
quit
.endc
"""

NOISE_PREAMP_DECK = BIAS + """vin inp vcmc dc 0 ac 1
rinn vcmc inn 1
xpreamp inp inn pop pon vbp vdd 0 preamp
cload pop 0 74f
cloadn pon 0 74f
.control
set noaskquit
ac lin 1 1e7 1e7
let gain = mag(v(pop,pon))
echo "preamp_gain $&gain" >> noise.txt
noise v(pop,pon) vin dec 20 1e3 2e10
setplot noise1
wrdata preamp.txt onoise_spectrum
setplot noise2
let total = onoise_total
echo "preamp_out_v $&total" >> noise.txt
quit
.endc
"""


def droop_deck(bench_text):
    """The droop bench's own deck, at this corner's temperature; it echoes droop_mv."""
    body = [line for line in bench_text.splitlines()[1:] if not line.lower().startswith(".end")
            or line.lower().startswith(".endc")]
    text = "\n".join(body)
    return text.replace('echo "droop_mv = $&droop"', 'echo "droop_mv $&droop" >> droop.txt') \
               .replace('echo "held_step_mv = $&step"', 'echo "held_step_mv $&step" >> droop.txt')


def bench_body(path):
    """A signoff deck's body for run_deck: no title or .end, includes made absolute."""
    path = Path(path)
    body = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {(path.parent / words[1].strip(chr(34))).resolve()}"
        elif words and words[0].lower() == ".end":
            continue
        body.append(line)
    return "\n".join(body)


def pair_mismatch(corner, root, seeds, offset_mv):
    """Input-referred offset of the detector pair in each mismatch sample, from the
    detector_mismatch bench's own deck. offset_mv reads a run's detector.txt."""
    body = bench_body(Path(root) / "benches" / "detector_mismatch.sp")
    offsets = []
    for seed in seeds:
        name = f"pair_mismatch_{seed}"
        folder = run_deck(corner, name, body, ["detector.txt"], mismatch_header(corner, seed))
        offsets.append(offset_mv(folder / "detector.txt"))
    return offsets


def characterise(corner, root, noise_runs=True):
    """Run the block decks at the corner; return the raw results for the fits. The noise
    runs serve only the random terms."""
    vdd = corner.vdd
    results = {"corner": corner.name, "vdd": vdd, "temp": corner.temp}

    folder = run_deck(corner, "attenuator", attenuator_deck(vdd), ["attenuator.txt"])
    results["attenuator"] = read_attenuator(folder / "attenuator.txt")

    folder = run_deck(corner, "phases", PHASES_DECK.replace("{half}", f"{vdd / 2:.4f}"),
                      ["phases.txt"])
    results["phases"] = read_pairs(folder / "phases.txt",
                                   ("t_w", "t_hold", "t_strobe", "t_ready", "t_release"))

    rf = results["attenuator"]["rf"][0]
    tone = results["attenuator"]["tone"][0][511][0]
    emf_rf = [burst[0] / abs(rf) for burst in BURSTS]
    emf_ref = [burst[0] / abs(tone) for burst in BURSTS]
    folder = run_deck(corner, "detector", detector_deck(emf_rf, emf_ref), ["detector.txt"])
    results["detector"] = read_wrdata(folder / "detector.txt", DETECTOR_COLUMNS)

    bench = (Path(root) / "benches" / "droop.sp").read_text()
    folder = run_deck(corner, "droop", droop_deck(bench), ["droop.txt"])
    results["droop"] = read_pairs(folder / "droop.txt", ("droop_mv", "held_step_mv"))

    if not noise_runs:
        return results
    folder = run_deck(corner, "noise_front", NOISE_FRONT_DECK, ["noise.txt", "front.txt"])
    noise = read_pairs(folder / "noise.txt", ("front_v",))
    noise["front"] = read_wrdata(folder / "front.txt", ("density",), rows=50)
    folder = run_deck(corner, "noise_window", NOISE_WINDOW_DECK, ["noise.txt", "window.txt"])
    noise.update(read_pairs(folder / "noise.txt", ("window_v", "carrier_density")))
    noise["window"] = read_wrdata(folder / "window.txt", ("density",), rows=50)
    folder = run_deck(corner, "noise_clamp", NOISE_CLAMP_DECK, ["noise.txt"])
    noise.update(read_pairs(folder / "noise.txt", ("clamp_v", "clamp_share")))
    folder = run_deck(corner, "noise_preamp", NOISE_PREAMP_DECK, ["noise.txt", "preamp.txt"])
    noise.update(read_pairs(folder / "noise.txt", ("preamp_out_v", "preamp_gain")))
    noise["preamp"] = read_wrdata(folder / "preamp.txt", ("density",), rows=50)
    results["noise"] = noise
    return results
