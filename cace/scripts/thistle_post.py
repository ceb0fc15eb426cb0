# thistle_post.py -- CACE script hook (tool ngspice, `script: thistle_post.py`) for every vga_core bench.
# A thin shim: the figures are computed in Tcl by scripts/cace_post.tcl from the ROW/RES lines that the
# project's control script (bench/<name>.ctl) printed to ngspice's stdout, which CACE keeps in
# <run folder>/ngspice_stdout.out. Values come back in SI units.
import glob
import os
import subprocess


def postprocess(results, conditions):
    # the template is build/cace/templates/cace_<bench>.sch, so CACE{filename} is cace_<bench>
    bench = conditions["filename"][len("cace_"):]
    simpath = conditions["simpath"]
    if "iterations" in conditions:
        # collated Monte Carlo: simpath is the last iteration; take every iteration of this condition set
        dirs = sorted(glob.glob(os.path.join(os.path.dirname(simpath), "run_*")))
    else:
        dirs = [simpath]
    root = os.environ.get("CACE_ROOT", os.getcwd())
    post = os.path.join(root, "scripts", "cace_post.tcl")
    # once per parameter: rerun the failed runs without self-heating, all at once (see scripts/cace_post.tcl)
    param_dir = os.path.dirname(os.path.dirname(simpath)) if "iterations" in conditions else os.path.dirname(simpath)
    marker = os.path.join(param_dir, "retry.done")
    if not os.path.exists(marker):
        p = subprocess.run(["tclsh", post, "--retry", param_dir], capture_output=True, text=True)
        if p.returncode != 0:
            raise RuntimeError(f"scripts/cace_post.tcl --retry {param_dir}: {p.stderr.strip()}")
        with open(marker, "w") as f:
            f.write(p.stdout)
    args = ["tclsh", post, bench] + dirs
    args += [f"{k}={v}" for k, v in conditions.items() if isinstance(v, (str, int, float)) and " " not in str(v)]
    # a collated condition (Monte Carlo iterations) arrives as the list of its values
    args += [f"{k}={','.join(map(str, v))}" for k, v in conditions.items() if isinstance(v, list)]
    p = subprocess.run(args, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"scripts/cace_post.tcl {bench} {simpath}: {p.stderr.strip()}")
    out = {}
    for line in p.stdout.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0] == "RESULT":
            out[f[1]] = [float(x) for x in f[2:]]
    return out
