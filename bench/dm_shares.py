# Differential DC current by mismatch group

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mallard.errors import MallardError  # noqa: E402

RUN = ROOT / "build" / "dm_shares"
SAMPLES = 60
MISMATCHED = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim")
CELLS = ("md_bias", "md_input", "md_mirror_p", "md_mirror_n", "md_cmfb")

# Each group keeps its own mismatch and every other device is drawn at nominal.
# A cell listed with None keeps all of its devices, and "rest" takes whatever no
# other group of that cell names.
GROUPS = {
    "pair": {"md_input": ["xm1a", "xm1b"]},
    "degeneration": {"md_input": ["xrda", "xrdb"]},
    "tails": {"md_input": ["xm2a", "xm2as", "xm2b", "xm2bs"]},
    "p_ratio": {"md_mirror_p": ["xm3", "xm4"]},
    "p_copy": {"md_mirror_p": ["xm4c"]},
    "p_rest": {"md_mirror_p": "rest"},
    "n_ratio": {"md_mirror_n": ["xm3", "xm4"]},
    "injection": {"md_mirror_n": ["xminj"]},
    "n_rest": {"md_mirror_n": "rest"},
    "cmfb": {"md_cmfb": None},
    "bias": {"md_bias": None},
}

FIGURE = re.compile(r"^idc_ua\s*=(.*)$", re.MULTILINE)


def say(text):
    print(f"dm_shares: {text}", flush=True)


def instance(line):
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return None
    if not any(field in MISMATCHED for field in fields[1:]):
        return None
    return fields[0].lower()


# names of the devices that a group keeps in one cell
def kept(cell, lines, group):
    choice = GROUPS[group].get(cell, [])
    names = [name for name in map(instance, lines) if name]
    if choice is None:
        return set(names)
    if choice == "rest":
        named = {device for other in GROUPS.values() if isinstance(other.get(cell), list) for device in other[cell]}
        return set(names) - named
    missing = set(choice) - set(names)
    if missing:
        raise MallardError(f"group {group}: {cell} has no {', '.join(sorted(missing))}")
    return set(choice)


# copy the schematics with every device outside the group at nominal
def write_group(group):
    folder = RUN / group
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        lines = (ROOT / "spice" / f"{cell}.spice").read_text().splitlines()
        keep = kept(cell, lines, group)
        out = []
        for line in lines:
            name = instance(line)
            out.append(line if name is None or name in keep else f"{line} mm_ok=0")
        (folder / f"{cell}.spice").write_text("\n".join(out) + "\n")

    # the top cell beside them, so that its includes read the copies
    shutil.copy(ROOT / "spice" / "mallard_drive.spice", folder / "mallard_drive.spice")
    config = (ROOT / "signoff" / "mallard_drive.toml").read_text()
    relative = folder.relative_to(ROOT)
    for line, redirected in (('schematic = "spice/{cell}.spice"', f'schematic = "{relative}/{{cell}}.spice"'),
                             ('top_schematic = "spice/mallard_drive.spice"',
                              f'top_schematic = "{relative}/mallard_drive.spice"')):
        if line not in config:
            raise MallardError(f"signoff/mallard_drive.toml has no line {line} to redirect")
        config = config.replace(line, redirected)
    (folder / "config.toml").write_text(config)
    return folder


def read_samples(spec_folder):
    samples = sorted(spec_folder.glob("tt_sample_*"))
    if len(samples) != SAMPLES:
        raise MallardError(f"{spec_folder}: {len(samples)} sample folders, expected {SAMPLES}")
    values = []
    for sample in samples:
        found = FIGURE.findall((sample / "run.log").read_text())
        if len(found) != 1:
            raise MallardError(f"{sample}: {len(found)} idc_ua lines")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise MallardError(f"{sample}: idc_ua is not a number: {found[0].strip()}") from None
    return values


def spread(values):
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MallardError("need two or more finite samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


# share of each group in the sum of the groups' variances
def shares(sigmas):
    total = sum(sigma**2 for sigma in sigmas.values())
    if total <= 0:
        raise MallardError("every group has zero spread")
    return {group: sigma**2 / total for group, sigma in sigmas.items()}


def run_group(group, cores):
    folder = write_group(group) if group != "all" else None
    config = str((folder / "config.toml").relative_to(ROOT)) if folder else "signoff/mallard_drive.toml"
    out = RUN / group / "signoff"
    command = ["signoff", "sim", config, "cm_error", "--corner", "tt", "--schematic",
               "--samples", str(SAMPLES), "-j", str(cores), "--out", str(out.relative_to(ROOT))]
    (RUN / group).mkdir(parents=True, exist_ok=True)
    with open(RUN / group / "signoff.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MallardError(f"group {group}: signoff sim exited {status}, see {RUN / group / 'signoff.log'}")
    return read_samples(out / "spec" / "cm_error")


def main():
    cores = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    chosen = sys.argv[2:] or list(GROUPS)
    unknown = set(chosen) - set(GROUPS)
    if unknown:
        raise MallardError(f"no group {', '.join(sorted(unknown))}")
    shutil.rmtree(RUN, ignore_errors=True)
    sigmas = {}
    for group in ["all", *chosen]:
        say(f"{group}: {SAMPLES} samples at tt on the schematics")
        mean, sigma = spread(run_group(group, cores))
        say(f"{group}: mean {mean:+.2f} uA, sigma {sigma:.2f} uA")
        if group != "all":
            sigmas[group] = sigma
        else:
            whole = (mean, sigma)
    table = [f"cm_error at tt, schematic, {SAMPLES} samples a group (fixed seeds)",
             f"all devices: mean {whole[0]:+.2f} uA, sigma {whole[1]:.2f} uA",
             f"root sum of the groups' variances: {math.sqrt(sum(s**2 for s in sigmas.values())):.2f} uA",
             "group          sigma uA  share"]
    for group, share in sorted(shares(sigmas).items(), key=lambda item: -item[1]):
        table.append(f"{group:<14} {sigmas[group]:8.2f}  {100 * share:4.0f} %")
    (RUN / "shares.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))


if __name__ == "__main__":
    try:
        main()
    except MallardError as error:
        say(f"failed: {error}")
        sys.exit(1)
