#!/usr/bin/env python3
# Recoda loop bench

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import characterize  # noqa: E402

MODEL = ROOT / "build" / "model" / "recoda_model"


def log(message):
    print(f"loop: {message}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def environment():
    env = characterize.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    return env


# Run the model program and pass its figures through
def run_model(arguments):
    if not MODEL.exists():
        raise SystemExit(f"loop: {MODEL.relative_to(ROOT)} is missing; build it with make -C model")
    command = [str(MODEL)] + [str(argument) for argument in arguments]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    figures = {}
    for line in process.stdout:
        print(line, end="", flush=True)
        match = re.fullmatch(r"(\w+) = (\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if process.wait() != 0:
        raise SystemExit(f"loop: the model failed with exit code {process.returncode}")
    return figures


def characterization(env):
    started = cpu_seconds()
    folder = env["dir"] / "characterization"
    characterize.characterize(env, folder)
    print(f"characterize_cpu_s = {cpu_seconds() - started:.1f}", flush=True)
    return folder


def stage_model(env):
    tables = characterization(env)

    # Calibrate, ramp and write the loop constants
    started = cpu_seconds()
    run_model([tables, env["dir"]])
    print(f"model_cpu_s = {cpu_seconds() - started:.1f}", flush=True)

    # Estimate the jitter from the noise decks and the loop constants
    started = cpu_seconds()
    try:
        import noise
    except ImportError as error:
        raise SystemExit(f"loop: the jitter estimate cannot run: {error}")
    noise.jitter(env, env["dir"], env["dir"] / "loop.txt")
    print(f"noise_cpu_s = {cpu_seconds() - started:.1f}", flush=True)
    return 0


def stage_lock(env):
    # Characterise the ring at the corner's own temperature alone, which is all the comparison reads
    characterize.TEMPERATURES = (env["temperature"],)
    tables = characterization(env)

    # Run the fit and the settling run
    started = cpu_seconds()
    try:
        import lock
    except ImportError as error:
        raise SystemExit(f"loop: the transistor loop cannot run: {error}")
    result = lock.run(env, tables)
    print(f"lock_cpu_s = {cpu_seconds() - started:.1f}", flush=True)
    if result is None:
        log("the transistor loop did not settle, so neither the model comparison nor the check runs")
        return 0

    # Run the model from the same start and compare the phase trajectories
    # The comparison comes before the check run, which is the longest stage.
    keys = ["band", "code", "kv", "n", "gear", "step_ps", "offsets_ps"]
    missing = [key for key in keys if key not in result]
    if missing:
        raise SystemExit(f"loop: the lock run returned no {', '.join(missing)}")
    start = env["dir"] / "step_start.txt"
    lines = ["label = settling"] + [f"{key} = {result[key]}" for key in keys[:-1]]
    lines.append("offsets_ps = " + " ".join(f"{float(offset):.6g}" for offset in result["offsets_ps"]))
    # Anchor the model's ring on the code where the transistor loop held lock
    if "lock_code" in result:
        lines.append(f"lock_code = {result['lock_code']:.6g}")
    start.write_text("\n".join(lines) + "\n")
    started = cpu_seconds()
    figures = run_model([tables, env["dir"], "--compare", start])
    print(f"compare_cpu_s = {cpu_seconds() - started:.1f}", flush=True)

    # Report the worse of the phase and correction comparisons
    if "compare_error_pct" not in figures:
        raise SystemExit("loop: the model comparison printed no compare_error_pct")
    print(f"model_error_pct = {figures['compare_error_pct']:.6g}", flush=True)

    # Check the whole loop on transistors
    started = cpu_seconds()
    lock.check(env, tables)
    print(f"check_cpu_s = {cpu_seconds() - started:.1f}", flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser(description="Recoda loop model and transistor loop benches")
    parser.add_argument("stage", choices=["model", "lock"])
    arguments = parser.parse_args()
    env = environment()
    log(f"stage {arguments.stage} at corner {env['corner']}, run folder {env['dir']}")
    if arguments.stage == "model":
        return stage_model(env)
    return stage_lock(env)


if __name__ == "__main__":
    sys.exit(main())
