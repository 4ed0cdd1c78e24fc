import sys

from funsync.measure import MeasureError
from funsync.spice import CPU_SECONDS, Corner, SimulationError, run_deck

TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.71, 1.80, 1.89)
NOMINAL_TEMP = 27
NOMINAL_VDD = 1.80
FIXED_BAND = 8
FINE = 128
TARGET = 800e6
SURVEY_BANDS = (8, 24)

# RUN LENGTH
# As in the dco bench: the first eleven cycles after enable read fast, and six cycles from
# rise 12 at 40 steps read within 0.1% of a longer, finer run.
SKIP = 11
CYCLES = 6
STEPS = 40
SLOWEST = 300e6             # survey window, below the slowest band 24 of any corner
FASTEST = 1.2e9             # survey step, above band 8 of any corner
SPREAD = 1.35               # widest change of frequency over temperature and supply

# HOLD AT A FIXED CODE
# One run at the corner's own temperature and supply, read over twelve cycles from cycle 12 and
# from each of HOLD_TIMES. At 40 steps a cycle two readings of one code scatter by about 0.03%,
# so this run steps 10 ps.
HOLD_FINE = 134
HOLD_TIMES = (50e-9, 100e-9, 200e-9, 300e-9, 400e-9, 500e-9)
HOLD_CYCLES = 12
HOLD_STEP = 10e-12


def log(text):
    print(text, file=sys.stderr, flush=True)


def code_levels(band, fine, vdd):
    """Levels of the code sources, which drive the pins through kit inverters."""
    lines = []
    for bit in range(5):
        lines.append(f"alter vb{bit} dc = {vdd * (1 - ((band >> bit) & 1)):.4f}")
    for bit in range(8):
        lines.append(f"alter vf{bit} dc = {vdd * (1 - ((fine >> bit) & 1)):.4f}")
    return lines


def testbench(corner):
    """The dco with its bias, code drivers and CKV load as in the dco bench, at literal supplies."""
    codes = []
    for bit in range(5):
        codes.append(f"Vb{bit} NB{bit} 0 dc 1.8")
        codes.append(f"XIb{bit} NB{bit} 0 0 VDD VDD BAND{bit} sky130_fd_sc_hd__inv_2")
    for bit in range(8):
        codes.append(f"Vf{bit} NF{bit} 0 dc 1.8")
        codes.append(f"XIf{bit} NF{bit} 0 0 VDD VDD FINE{bit} sky130_fd_sc_hd__inv_1")
    return "\n".join([
        corner.includes(),
        ".options method=trap",
        "Vdd VDD 0 dc 1.8",
        "Vdco VDDD 0 dc 1.8",
        "Xbias VDD 0 0 VDD VBN VBP VDD 0 bias",
        "Cw_VBN VBN 0 5f",
        *codes,
        "Ven NEN 0 pwl(0 1.8 0.5n 1.8 0.55n 0)",
        "XIen NEN 0 0 VDD VDD EN sky130_fd_sc_hd__inv_2",
        "Xdco VBN BAND4 BAND3 BAND2 BAND1 BAND0 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 EN CKV VDDD 0 dco",
        *(f"XL{index} CKV 0 0 VDD VDD NL{index} sky130_fd_sc_hd__inv_4" for index in range(1, 5)),
        "Cw_CKV CKV 0 5f",
    ])


def window(fastest, slowest):
    """Largest step and stop time for a run whose frequency lies between the two."""
    return 1 / fastest / STEPS, 1e-9 + (SKIP + CYCLES + 1.5) / slowest


def control(runs):
    """One transient a run of (temp, vdd, band, fine, tmax, tstop), each from its own operating point."""
    lines = ["set num_threads=1", "option klu", "shell rm -f drift_runs.txt"]
    for index, (temp, vdd, band, fine, tmax, tstop) in enumerate(runs):
        if index:
            lines.append("destroy all")
        # option temp overrides the corner's .temp for the next analysis. A tt header at 125 C
        # gave the same table, so no run keeps the corner's temperature by mistake.
        lines += [
            f"option temp = {temp}",
            f"alter vdd dc = {vdd}",
            f"alter vdco dc = {vdd}",
            f"alter @ven[pwl] = [ 0 {vdd} 0.5n {vdd} 0.55n 0 ]",
            *code_levels(band, fine, vdd),
            f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e}",
            "let tcycles = -1",
            f"meas tran tcycles trig v(ckv) val={vdd / 2} rise={SKIP + 1} targ v(ckv) val={vdd / 2} rise={SKIP + CYCLES + 1}",
            f"echo run {temp} {vdd} {band} {fine} $&tcycles >> drift_runs.txt",
        ]
    lines.append("rusage all")
    return lines


def simulate(corner, name, runs):
    text = "\n".join([f"* dco drift at {corner.name}", testbench(corner), ".control", *control(runs), ".endc", ".end"])
    folder = run_deck(corner, name, text, outputs=["drift_runs.txt"])
    return read_runs(folder / "drift_runs.txt")


def hold_control(band, fine, vdd):
    stop = HOLD_TIMES[-1] + (HOLD_CYCLES + 2) / SLOWEST
    half = vdd / 2
    lines = [
        "set num_threads=1",
        "option klu",
        "shell rm -f drift_hold.txt",
        f"alter vdd dc = {vdd}",
        f"alter vdco dc = {vdd}",
        f"alter @ven[pwl] = [ 0 {vdd} 0.5n {vdd} 0.55n 0 ]",
        *code_levels(band, fine, vdd),
        f"tran {HOLD_STEP:.4e} {stop:.4e} 0 {HOLD_STEP:.4e}",
        "let window = -1",
        f"meas tran window trig v(ckv) val={half} rise={SKIP + 1} targ v(ckv) val={half} rise={SKIP + HOLD_CYCLES + 1}",
        f"echo hold {band} {fine} 0 $&window >> drift_hold.txt",
    ]
    for start in HOLD_TIMES:
        # a failed measure keeps the value before it
        lines += [
            "let window = -1",
            f"meas tran window trig v(ckv) val={half} td={start:.4e} rise=1 targ v(ckv) val={half} td={start:.4e} rise={HOLD_CYCLES + 1}",
            f"echo hold {band} {fine} {start:.4e} $&window >> drift_hold.txt",
        ]
    return lines + ["rusage all"]


def hold(corner, band, fine=HOLD_FINE):
    """{start: hertz} of one code, from cycle 12 (start 0) and from each of HOLD_TIMES."""
    text = "\n".join([f"* dco hold at {corner.name}", testbench(corner), ".control",
                      *hold_control(band, fine, corner.vdd), ".endc", ".end"])
    folder = run_deck(corner, "hold", text, outputs=["drift_hold.txt"])
    return read_hold(folder / "drift_hold.txt")


def hold_figures(windows):
    """Largest change from each window to the 500 ns one in %, from 50 ns and from cycle 12."""
    last = windows[max(windows)]
    settled = max(abs(frequency / last - 1) for start, frequency in windows.items() if start > 0)
    return 100 * settled, 100 * (last / windows[0] - 1)


# RESULTS

def read_hold(path):
    """{start: hertz} from the hold run's lines."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the hold file ({error.strerror})") from None
    windows = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 5 or words[0] != "hold":
                raise ValueError
            start, duration = float(words[3]), float(words[4])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not duration > 0:
            raise MeasureError(f"{path}:{number}: the hold window from {start * 1e9:g} ns was not read")
        windows[start] = HOLD_CYCLES / duration
    expected = [0.0] + [round(start, 12) for start in HOLD_TIMES]
    if sorted(round(start, 12) for start in windows) != expected:
        raise MeasureError(f"{path}: expected hold windows from cycle 12 and {', '.join(f'{t * 1e9:g}' for t in HOLD_TIMES)} ns")
    return windows


def read_runs(path):
    """{(temp, vdd, band, fine): hertz} from the deck's run lines."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the run file ({error.strerror})") from None
    freqs = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 6 or words[0] != "run":
                raise ValueError
            key = (float(words[1]), float(words[2]), int(words[3]), int(words[4]))
            duration = float(words[5])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        # a failed measure leaves the -1 set before it
        if not duration > 0:
            raise MeasureError(f"{path}:{number}: the ring did not run {CYCLES} cycles at "
                               f"{key[0]:g} C, {key[1]:g} V, band {key[2]}, fine {key[3]}")
        freqs[key] = CYCLES / duration
    if not freqs:
        raise MeasureError(f"{path}: no runs")
    return freqs


def lookup(freqs, temp, vdd, band, fine):
    for (t, v, b, f), value in freqs.items():
        if abs(t - temp) < 1e-6 and abs(v - vdd) < 1e-6 and b == band and f == fine:
            return value
    raise MeasureError(f"no run at {temp:g} C, {vdd:g} V, band {band}, fine {fine}")


def pushing(freqs, temp, band, fine=FINE):
    """MHz/V over the supply range, and % of frequency for 1% of supply, at one temperature."""
    low, high = min(SUPPLIES), max(SUPPLIES)
    slope = (lookup(freqs, temp, high, band, fine) - lookup(freqs, temp, low, band, fine)) / (high - low)
    nominal = lookup(freqs, temp, NOMINAL_VDD, band, fine)
    return slope / 1e6, slope * NOMINAL_VDD / nominal


def drift(freqs, vdd, band, fine=FINE):
    """ppm/C from the cold to the hot end, and the spread in MHz over the three temperatures."""
    cold, hot = min(TEMPERATURES), max(TEMPERATURES)
    nominal = lookup(freqs, NOMINAL_TEMP, vdd, band, fine)
    slope = (lookup(freqs, hot, vdd, band, fine) - lookup(freqs, cold, vdd, band, fine)) / (hot - cold)
    values = [lookup(freqs, temp, vdd, band, fine) for temp in TEMPERATURES]
    return 1e6 * slope / nominal, (max(values) - min(values)) / 1e6


def figures(freqs, band_800):
    """The printed figures for band 8 and for the band near 800 MHz, both at fine 128."""
    values = {"band_800": band_800}
    for prefix, band in (("", FIXED_BAND), ("b800_", band_800)):
        values[prefix + "f_mhz"] = lookup(freqs, NOMINAL_TEMP, NOMINAL_VDD, band, FINE) / 1e6
        values[prefix + "push_mhz_v"], values[prefix + "push_pct"] = pushing(freqs, NOMINAL_TEMP, band)
        # worst over temperature by size, keeping its sign
        worst = max((pushing(freqs, temp, band) for temp in TEMPERATURES), key=lambda pair: abs(pair[1]))
        values[prefix + "push_worst_pct"] = worst[1]
        values[prefix + "drift_ppm_c"], values[prefix + "drift_mhz"] = drift(freqs, NOMINAL_VDD, band)
    return values


def table(freqs):
    lines = ["temp   vdd   band fine   MHz"]
    for (temp, vdd, band, fine), value in sorted(freqs.items()):
        lines.append(f"{temp:5.0f} {vdd:5.2f} {band:5d} {fine:4d} {value / 1e6:9.3f}")
    return "\n".join(lines)


def nearest_band(f_a, f_b, target=TARGET):
    """Band whose fine-128 frequency is nearest target; the period grows about linearly with band."""
    band_a, band_b = SURVEY_BANDS
    if not f_a > f_b > 0:
        raise MeasureError(f"band {band_b} ({f_b / 1e6:.1f} MHz) is not slower than band {band_a} ({f_a / 1e6:.1f} MHz)")
    estimate = band_a + (band_b - band_a) * (1 / target - 1 / f_a) / (1 / f_b - 1 / f_a)
    return int(min(31, max(0, round(estimate))))


def main():
    try:
        corner = Corner()

        # BAND NEAR 800 MHZ
        survey = [(NOMINAL_TEMP, NOMINAL_VDD, band, FINE, *window(FASTEST, SLOWEST)) for band in SURVEY_BANDS]
        found = simulate(corner, "survey", survey)
        f_a, f_b = (lookup(found, NOMINAL_TEMP, NOMINAL_VDD, band, FINE) for band in SURVEY_BANDS)
        band_800 = nearest_band(f_a, f_b)
        log(f"band {band_800} is nearest {TARGET / 1e6:.0f} MHz at fine {FINE}")

        # TEMPERATURE AND SUPPLY
        centres = {FIXED_BAND: f_a, band_800: TARGET}
        runs = [(temp, vdd, band, FINE, *window(centres[band] * SPREAD, centres[band] / SPREAD))
                for band in sorted(centres) for temp in TEMPERATURES for vdd in SUPPLIES]
        freqs = simulate(corner, "drift", runs)
        log(table(freqs))
        values = figures(freqs, band_800)

        # HOLD
        windows = hold(corner, band_800)
        values["hold_drift_pct"], values["hold_start_pct"] = hold_figures(windows)
        log("hold at band %d, fine %d: " % (band_800, HOLD_FINE)
            + ", ".join(f"{start * 1e9:g} ns {frequency / 1e6:.4f} MHz" for start, frequency in sorted(windows.items())))
    except (MeasureError, SimulationError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {sum(CPU_SECONDS.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
