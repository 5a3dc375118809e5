#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# replay.py   Tightest extrema of the test image on the transistor tile
# ----------------------------------------------------------------------------

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import flip_point as fp  # noqa: E402
import offset  # noqa: E402
import score  # noqa: E402

COUNT = 20                  # tightest maxima, and as many minima
WORKERS = 4                 # tile sessions side by side, one core each

# ctrl rises 0.5 ns after the operating point; flags are read 1 ns before a
# 30 ns evaluation would end, as in the function bench
RELEASE = offset.RELEASE
READ = RELEASE + offset.EDGE + 30.0 - 1.0
STOP = READ + 0.05


# ----------------------------------------------------------------------------
# Neighbourhoods
# ----------------------------------------------------------------------------

def neighbourhoods(pixels, count=COUNT):
    """(kind, position, nine tile pixels) of the tightest maxima, then minima."""
    maxima, minima = score.tightest(pixels, count)
    if len(maxima) < count or len(minima) < count:
        raise score.ScoreError(f"the image has fewer than {count} maxima or minima")
    cases = []
    for kind, positions in (("max", maxima), ("min", minima)):
        for r, c in positions:
            cases.append((kind, (r, c), [pixels[r][c]] + score.neighbours(pixels, r, c)))
    return cases


def patch_image(cases):
    """Each case as a 3x3 patch side by side, so one model run scores them all.

    Centre k sits at row 1, column 3k + 1, and every one of its neighbours
    lies inside its own patch.
    """
    rows = [[], [], []]
    for _, _, tile in cases:
        patch = [[tile[8], tile[1], tile[2]],
                 [tile[7], tile[0], tile[3]],
                 [tile[6], tile[5], tile[4]]]
        for r in range(3):
            rows[r].extend(patch[r])
    return rows


def model_flags(cases, params, work):
    flags = score.run_model(patch_image(cases), params, work)
    return [flags[(1, 3 * k + 1)] for k in range(len(cases))]


# ----------------------------------------------------------------------------
# Transistor tile
# ----------------------------------------------------------------------------

def race_commands(vdd, tile):
    lines = [f"alter v_pixel{k} dc={volts:.9f}" for k, volts in enumerate(tile)]
    lines.append(f"tran {offset.PRINT_STEP:g}n {STOP:g}n 0 {offset.MAX_STEP:g}n")
    for flag in offset.FLAGS:
        lines.append(f"meas tran {flag} find v({flag}) at={READ:g}n")
    return lines


def transistor_flags(folder, header, netlist, vdd, cases):
    """One precharge run and one session of races for this worker's cases."""
    folder.mkdir(parents=True, exist_ok=True)
    bench = offset.Bench(folder, header, netlist, vdd)
    results = []
    try:
        bench.precharge()
        session = offset.Session(folder, offset.race_deck(header, netlist), "races")
        bench.session = session
        for index, (_, _, tile) in cases:
            log = session.run(race_commands(vdd, tile))
            offset.fatal(f"race {index}", log)
            levels = fp.read_measurements(log, offset.FLAGS)
            results.append((index, tuple(fp.flag_state(levels[flag], vdd) for flag in offset.FLAGS)))
        bench.close()
    finally:
        bench.close(abort=True)
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    runner = characterise.Runner(folder, header, netlist, vdd)
    try:
        params = characterise.characterise(runner, characterise.FIT_LEVELS)
    finally:
        runner.close(abort=True)
    path = characterise.write_params(folder, params, f"model parameters at {os.environ['SIGNOFF_CORNER']}")

    pixels = score.read_image(characterise.IMAGE)
    cases = neighbourhoods(pixels)
    model = model_flags(cases, path, folder / "score")

    indexed = list(enumerate(cases))
    shares = [indexed[worker::WORKERS] for worker in range(WORKERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(transistor_flags, folder / f"worker{worker}", header, netlist, vdd, share)
                for worker, share in enumerate(shares)]
        tile = dict(pair for job in jobs for pair in job.result())

    truth = score.truth(pixels)
    differences = wrong = 0
    for index, (kind, (r, c), _) in enumerate(cases):
        is_max, is_min, max_margin, min_margin = truth[(r, c)]
        exact = (is_max, is_min)
        margin = max_margin if kind == "max" else min_margin
        differs = tile[index] != model[index]
        differences += sum(a != b for a, b in zip(tile[index], model[index]))
        wrong += sum(a != b for a, b in zip(tile[index], exact))
        print(f"neighbourhood {index + 1:2d}: {kind} at ({r}, {c}), margin {1e3 * margin:.3f} mV, "
              f"exact {int(exact[0])}{int(exact[1])}, model {int(model[index][0])}{int(model[index][1])}, "
              f"transistors {int(tile[index][0])}{int(tile[index][1])}"
              + (", differs" if differs else ""))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"replay: {len(cases)} neighbourhoods, {cpu.ru_utime + cpu.ru_stime:.0f} CPU-seconds of child processes")
    print(f"flags_differing = {differences}")
    print(f"flags_wrong = {wrong}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (characterise.BenchError, fp.FlipError, score.ScoreError, KeyError, OSError, ValueError) as error:
        print(f"replay bench failed: {error}", file=sys.stderr)
        sys.exit(1)
