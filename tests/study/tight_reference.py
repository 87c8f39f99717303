#!/usr/bin/env python3
"""Compare candidate tight runs with a fine reference, on the tight-run batches a CI build wrote.

usage: tight_reference.py BUILD_FOLDER [WORKERS]

Each batch of BUILD/runs/characterise that holds a tight run, the old one (reltol 1e-6, trtol
0.05, 0.2 ps step) or the one of the step rule (reltol 1e-7, trtol 0.05), is run again with other
tolerances and steps, and its two delays and two transitions are read with .meas. The reference
is reltol 1e-7, trtol 0.05 and a 0.05 ps step. Errors are printed as fractions of the convergence
limit, 0.2% or 0.05 ps. The enable and disable units of the three-state buffers are left out and
counted, because .meas cross= does not read their fixture waveforms.
"""
import concurrent.futures
import glob
import os
import re
import shutil
import subprocess
import sys

VARIANTS = {
    "reference": ("reltol=1e-7 trtol=0.05", lambda ramp: 0.05e-12),
    "old tight": ("reltol=1e-6 trtol=0.05", lambda ramp: 0.2e-12),
    "1e-7, ramp/20": ("reltol=1e-7 trtol=0.05", lambda ramp: ramp / 20),
    "1e-6, ramp/20": ("reltol=1e-6 trtol=0.05", lambda ramp: ramp / 20),
}
QUANTITIES = ("delay 1", "delay 2", "transition 1", "transition 2")


def run(batch, name, tolerances, step_of, scratch):
    text = open(batch).read()
    folder = os.path.dirname(batch)
    work = os.path.join(scratch, name.replace(" ", "_").replace(",", "").replace("/", "_"),
                        "_".join(folder.split(os.sep)[-4:]))
    os.makedirs(work, exist_ok=True)
    shutil.copy(os.path.join(folder, ".spiceinit"), work)
    vdd = float(re.search(r"^vV(?:PWR|DD) \S+ 0 ([\d.]+)", text, re.M).group(1))
    pin, out = re.search(r"^wrdata \S+ v\((\w+)\) v\((\w+)\)", text, re.M).groups()
    corners = re.search(rf"alter @v{pin}\[pwl\] = \[ ([^\]]+)\]", text).group(1).split()
    step = step_of(float(corners[4]) - float(corners[2]))

    text = re.sub(r"^option reltol=1e-[67] trtol=0.05$", "option " + tolerances, text, flags=re.M)
    text = re.sub(r"^tran (\S+) (\S+) 0 \1$", lambda m: f"tran {step:.6g} {m.group(2)} 0 {step:.6g}", text,
                  flags=re.M)
    measures = []
    for cross in (1, 2):
        measures.append(f"meas tran in{cross} when v({pin})={vdd / 2} cross={cross}")
        for share in (20, 50, 80):
            measures.append(f"meas tran out{share}_{cross} when v({out})={share / 100 * vdd} cross={cross}")
    measures.append("let points = length(time)\necho points $&points")
    text = re.sub(r"^wrdata .*$", "\n".join(measures), text, flags=re.M)
    open(os.path.join(work, "probe.cir"), "w").write(text)

    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    output = subprocess.run(["ngspice", "-b", "probe.cir"], cwd=work, capture_output=True, text=True,
                            env=environment).stdout
    read = {}
    for key in ("in1", "in2", "out20_1", "out50_1", "out80_1", "out20_2", "out50_2", "out80_2"):
        found = re.search(rf"^{key}\s*=\s*([-\d.e+]+)", output, re.M)
        if not found:
            raise RuntimeError(f"{work}: no {key} in the ngspice output")
        read[key] = float(found.group(1))
    values = {
        "delay 1": read["out50_1"] - read["in1"],
        "delay 2": read["out50_2"] - read["in2"],
        "transition 1": abs(read["out80_1"] - read["out20_1"]),
        "transition 2": abs(read["out80_2"] - read["out20_2"]),
        "points": int(re.search(r"^points (\d+)", output, re.M).group(1)),
    }
    return "/".join(folder.split(os.sep)[-4:]), name, values


def limit(value):
    return max(0.002 * abs(value), 0.05e-12)


def main():
    build = sys.argv[1]
    workers = int(sys.argv[2]) if len(sys.argv) > 2 else 4
    batches, fixtures = [], 0
    for batch in sorted(glob.glob(os.path.join(build, "runs", "characterise", "*", "plain", "*", "*", "batch*.cir"))):
        text = open(batch).read()
        if not re.search(r"^option reltol=1e-[67] trtol=0.05$", text, re.M):
            continue
        if re.search(r"^alter @vfixg_", text, re.M) and not re.search(r"^alter @vfixg_\w+\[pwl\] = \[ 0 0 1 0 \]$",
                                                                          text, re.M):
            fixtures += 1
            continue
        batches.append(batch)
    if not batches:
        sys.exit(f"no batch with a tight run under {build}/runs/characterise")
    if fixtures:
        print(f"left out: {fixtures} tight runs of enable or disable units, whose fixture waveforms .meas cannot read")
    scratch = os.path.join(build, "study", "tight_reference")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(run, batch, name, tolerances, step_of, scratch)
                   for batch in batches for name, (tolerances, step_of) in VARIANTS.items()]
        for future in futures:
            job, name, values = future.result()
            results.setdefault(job, {})[name] = values

    print("| Job | " + " | ".join(f"{name}: points, worst error" for name in VARIANTS if name != "reference") + " |")
    print("|---|" + "---|" * (len(VARIANTS) - 1))
    for job, runs in sorted(results.items()):
        reference = runs["reference"]
        cells = []
        for name in VARIANTS:
            if name == "reference":
                continue
            worst = max(abs(runs[name][q] - reference[q]) / limit(reference[q]) for q in QUANTITIES)
            cells.append(f"{runs[name]['points']}, {worst:.3f}")
        print(f"| {job} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
