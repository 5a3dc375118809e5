#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# score.py   Image scoring of the real-number tile model
# ----------------------------------------------------------------------------

import argparse
import subprocess
import sys
import zlib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "monarc_model.sv"
HARNESS = ROOT / "model" / "score_tb.sv"

LOW = 0.7                   # V, pixel range
HIGH = 1.2
FALSE_FLAG_MARGIN = 0.010   # V, a flag beaten by more than this is false
RANGE_SLACK = 1e-9          # V, rounding of a printed image

# neighbour k at (row + dr, col + dc), clockwise from north as in tile.spice
NEIGHBOURS = [(-1, 0), (-1, 1), (0, 1), (1, 1), (1, 0), (1, -1), (0, -1), (-1, -1)]


class ScoreError(Exception):
    pass


# ----------------------------------------------------------------------------
# Images
# ----------------------------------------------------------------------------

def read_text_image(text, name="image"):
    """Volts as rows of numbers after a 'ROWS COLS' line; '#' starts a comment."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise ScoreError(f"{name}: line {number} is not a row of numbers") from None

    if not rows:
        raise ScoreError(f"{name}: no image in the file")
    size = rows.pop(0)
    if len(size) != 2 or any(s != int(s) for s in size):
        raise ScoreError(f"{name}: the first line must be 'ROWS COLS'")
    height, width = int(size[0]), int(size[1])
    if len(rows) != height or any(len(row) != width for row in rows):
        raise ScoreError(f"{name}: expected {height} rows of {width} values")
    return rows


def read_png_image(data, name="image"):
    """An 8-bit greyscale PNG, mapped linearly onto 0.7 to 1.2 V."""
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise ScoreError(f"{name}: not a PNG file")

    chunks, position = {}, 8
    compressed = b""
    while position + 8 <= len(data):
        length = int.from_bytes(data[position:position + 4], "big")
        kind = data[position + 4:position + 8]
        body = data[position + 8:position + 8 + length]
        if len(body) != length:
            raise ScoreError(f"{name}: truncated PNG chunk")
        if kind == b"IDAT":
            compressed += body
        else:
            chunks.setdefault(kind, body)
        position += 12 + length
        if kind == b"IEND":
            break

    header = chunks.get(b"IHDR")
    if header is None or len(header) != 13 or not compressed:
        raise ScoreError(f"{name}: PNG without a header or image data")
    width = int.from_bytes(header[0:4], "big")
    height = int.from_bytes(header[4:8], "big")
    depth, colour, interlace = header[8], header[9], header[12]
    if depth != 8 or colour != 0:
        raise ScoreError(f"{name}: only 8-bit greyscale PNG is accepted "
                         f"(bit depth {depth}, colour type {colour})")
    if interlace != 0:
        raise ScoreError(f"{name}: interlaced PNG is not accepted")

    try:
        raw = zlib.decompress(compressed)
    except zlib.error:
        raise ScoreError(f"{name}: corrupt PNG image data") from None
    if len(raw) != height * (width + 1):
        raise ScoreError(f"{name}: PNG image data has the wrong length")

    grey, previous = [], bytearray(width)
    for row in range(height):
        start = row * (width + 1)
        kind, line = raw[start], bytearray(raw[start + 1:start + 1 + width])
        for i in range(width):
            left = line[i - 1] if i else 0
            up = previous[i]
            up_left = previous[i - 1] if i else 0
            if kind == 0:
                predictor = 0
            elif kind == 1:
                predictor = left
            elif kind == 2:
                predictor = up
            elif kind == 3:
                predictor = (left + up) // 2
            elif kind == 4:
                estimate = left + up - up_left
                distances = (abs(estimate - left), abs(estimate - up), abs(estimate - up_left))
                predictor = (left, up, up_left)[distances.index(min(distances))]
            else:
                raise ScoreError(f"{name}: unknown PNG filter {kind} in row {row}")
            line[i] = (line[i] + predictor) & 0xFF
        grey.append(list(line))
        previous = line

    return [[LOW + (HIGH - LOW) * g / 255 for g in row] for row in grey]


def read_image(path):
    path = Path(path)
    if not path.is_file():
        raise ScoreError(f"{path}: no such file")
    data = path.read_bytes()
    if data[:8] == b"\x89PNG\r\n\x1a\n":
        pixels = read_png_image(data, str(path))
    else:
        try:
            text = data.decode("ascii")
        except UnicodeDecodeError:
            raise ScoreError(f"{path}: neither a PNG nor a text image") from None
        pixels = read_text_image(text, str(path))

    if len(pixels) < 3 or len(pixels[0]) < 3:
        raise ScoreError(f"{path}: an image must be at least 3x3")
    for r, row in enumerate(pixels):
        for c, volts in enumerate(row):
            if not LOW - RANGE_SLACK <= volts <= HIGH + RANGE_SLACK:
                raise ScoreError(f"{path}: pixel ({r}, {c}) at {volts:g} V is outside "
                                 f"{LOW:g} to {HIGH:g} V")
    return pixels


# ----------------------------------------------------------------------------
# Exact comparison
# ----------------------------------------------------------------------------

def neighbours(pixels, r, c):
    return [pixels[r + dr][c + dc] for dr, dc in NEIGHBOURS]


def truth(pixels):
    """Each interior pixel: (is maximum, is minimum, max margin, min margin).

    The maximum margin is the centre less its highest neighbour, the minimum
    margin its lowest neighbour less the centre; both are positive at a true
    extremum.
    """
    result = {}
    for r in range(1, len(pixels) - 1):
        for c in range(1, len(pixels[0]) - 1):
            around = neighbours(pixels, r, c)
            centre = pixels[r][c]
            max_margin = centre - max(around)
            min_margin = min(around) - centre
            result[(r, c)] = (max_margin > 0, min_margin > 0, max_margin, min_margin)
    return result


def tightest(pixels, count):
    """The count true maxima and the count true minima nearest their competitor."""
    table = truth(pixels)
    maxima = sorted((m, rc) for rc, (is_max, _, m, _) in table.items() if is_max)
    minima = sorted((m, rc) for rc, (_, is_min, _, m) in table.items() if is_min)
    return [rc for _, rc in maxima[:count]], [rc for _, rc in minima[:count]]


# ----------------------------------------------------------------------------
# Scoring
# ----------------------------------------------------------------------------

@dataclass
class Score:
    maxima: int = 0
    minima: int = 0
    max_hits: int = 0
    min_hits: int = 0
    false_flags: int = 0
    near_flags: int = 0         # flags on a beaten centre within the margin
    pixels: int = 0
    max_agree: int = 0          # pixels whose flag_max equals the exact answer
    min_agree: int = 0
    missed: list = field(default_factory=list)
    false: list = field(default_factory=list)

    @property
    def max_hit_pct(self):
        return 100.0 * self.max_hits / self.maxima if self.maxima else None

    @property
    def min_hit_pct(self):
        return 100.0 * self.min_hits / self.minima if self.minima else None


def read_flags(text, expected, name="flags"):
    """'r c flag_max flag_min' lines, one for each interior pixel exactly."""
    flags = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise ScoreError(f"{name}: line {number} is not 'row col flag_max flag_min'")
        try:
            r, c = int(words[0]), int(words[1])
        except ValueError:
            raise ScoreError(f"{name}: line {number} has no pixel position") from None
        if words[2] not in ("0", "1") or words[3] not in ("0", "1"):
            raise ScoreError(f"{name}: line {number} has an unknown flag ({words[2]} {words[3]})")
        if (r, c) in flags:
            raise ScoreError(f"{name}: pixel ({r}, {c}) is written twice")
        flags[(r, c)] = (words[2] == "1", words[3] == "1")

    missing = [rc for rc in expected if rc not in flags]
    extra = [rc for rc in flags if rc not in expected]
    if missing or extra:
        raise ScoreError(f"{name}: {len(missing)} interior pixels without flags, "
                         f"{len(extra)} positions outside the interior")
    return flags


def score(pixels, flags):
    result = Score()
    for rc, (is_max, is_min, max_margin, min_margin) in truth(pixels).items():
        flag_max, flag_min = flags[rc]
        result.pixels += 1
        result.max_agree += flag_max == is_max
        result.min_agree += flag_min == is_min
        if is_max:
            result.maxima += 1
            result.max_hits += flag_max
            if not flag_max:
                result.missed.append(("max", rc, max_margin))
        elif flag_max:
            if -max_margin > FALSE_FLAG_MARGIN:
                result.false_flags += 1
                result.false.append(("max", rc, max_margin))
            else:
                result.near_flags += 1
        if is_min:
            result.minima += 1
            result.min_hits += flag_min
            if not flag_min:
                result.missed.append(("min", rc, min_margin))
        elif flag_min:
            if -min_margin > FALSE_FLAG_MARGIN:
                result.false_flags += 1
                result.false.append(("min", rc, min_margin))
            else:
                result.near_flags += 1
    return result


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def write_pixels(pixels, path):
    lines = [f"{len(pixels)} {len(pixels[0])}"]
    lines += [" ".join(repr(float(v)) for v in row) for row in pixels]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(pixels, params, work):
    """Compile the model with its harness and evaluate every interior pixel."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    params = Path(params).resolve()
    if not params.is_file():
        raise ScoreError(f"{params}: no such parameter file")
    write_pixels(pixels, work / "pixels.txt")
    flags_path = work / "flags.txt"
    flags_path.unlink(missing_ok=True)

    compile_run = subprocess.run(["iverilog", "-g2012", "-o", "score.vvp", str(MODEL), str(HARNESS)],
                                 cwd=work, capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise ScoreError("iverilog failed:\n" + compile_run.stderr)
    model_run = subprocess.run(["vvp", "-n", "score.vvp", f"+monarc_params={params}",
                                "+pixels=pixels.txt", "+flags=flags.txt"],
                               cwd=work, capture_output=True, text=True)
    (work / "vvp.log").write_text(model_run.stdout + model_run.stderr)
    fatal = any(word in model_run.stdout + model_run.stderr for word in ("FATAL", "ERROR", "Error"))
    if model_run.returncode != 0 or fatal:
        raise ScoreError("vvp failed:\n" + model_run.stdout[-2000:] + model_run.stderr[-2000:])
    if not flags_path.is_file():
        raise ScoreError("the model wrote no flags file")

    expected = {(r, c) for r in range(1, len(pixels) - 1) for c in range(1, len(pixels[0]) - 1)}
    return read_flags(flags_path.read_text(), expected, str(flags_path))


def write_table(pixels, flags, path):
    """Per pixel: position, class, margins and flags, for the hit-rate map."""
    lines = ["row col true_max true_min max_margin_mv min_margin_mv flag_max flag_min"]
    for (r, c), (is_max, is_min, max_margin, min_margin) in sorted(truth(pixels).items()):
        flag_max, flag_min = flags[(r, c)]
        lines.append(f"{r} {c} {int(is_max)} {int(is_min)} {1e3 * max_margin:.6f} "
                     f"{1e3 * min_margin:.6f} {int(flag_max)} {int(flag_min)}")
    Path(path).write_text("\n".join(lines) + "\n")


def report(result):
    lines = [f"true maxima {result.maxima}, flagged {result.max_hits}",
             f"true minima {result.minima}, flagged {result.min_hits}",
             f"flags on a centre beaten by at most 10 mV: {result.near_flags}",
             f"pixels whose flag equals the exact answer: {100.0 * result.max_agree / result.pixels:.2f} % "
             f"(maximum), {100.0 * result.min_agree / result.pixels:.2f} % (minimum) of {result.pixels}"]
    for kind, (r, c), margin in sorted(result.missed, key=lambda item: item[2]):
        lines.append(f"missed {kind} at ({r}, {c}), margin {1e3 * margin:.3f} mV")
    for kind, (r, c), margin in result.false:
        lines.append(f"false {kind} flag at ({r}, {c}), beaten by {-1e3 * margin:.3f} mV")
    if result.max_hit_pct is None:
        lines.append("no true maximum in the interior, so no maximum hit rate")
    else:
        lines.append(f"max_hit_pct = {result.max_hit_pct:.4f}")
    if result.min_hit_pct is None:
        lines.append("no true minimum in the interior, so no minimum hit rate")
    else:
        lines.append(f"min_hit_pct = {result.min_hit_pct:.4f}")
    lines.append(f"false_flags = {result.false_flags}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="score the tile model on an image")
    parser.add_argument("image", help="text file of volts or 8-bit greyscale PNG")
    parser.add_argument("--params", required=True, help="fitted model parameters")
    parser.add_argument("--work", default="build/score", help="folder for the model run")
    args = parser.parse_args(argv)

    try:
        pixels = read_image(args.image)
        flags = run_model(pixels, args.params, args.work)
        result = score(pixels, flags)
        write_table(pixels, flags, Path(args.work) / "score.txt")
    except ScoreError as error:
        print(f"score: {error}", file=sys.stderr)
        return 1

    print(report(result))
    if result.max_hit_pct is None or result.min_hit_pct is None:
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
