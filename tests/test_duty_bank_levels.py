# Duty register bank levels

import re
import subprocess

import numpy as np

from benches import loop
from benchlib import spicerun

VDD = 0.7
PERIOD = 0.25e-9
HOLD = 2e-9


def gray(code):
    return code ^ (code >> 1)


def ports(path):
    match = re.search(r"(?im)^\.subckt\s+duty_sync\s+(.*(?:\n\+.*)*)", path.read_text())
    assert match, f"{path} holds no duty_sync"
    return match.group(1).replace("\n+", " ").split()


def run_bank(folder, codes, clock=True):
    """The behavioural bank alone, its Gray lines stepped through codes every HOLD; the binary lines at the end of
    each hold."""
    lines = []
    for bit in range(6):
        points, level = ["0 0"], 0.0
        for index, code in enumerate(codes):
            start = index * HOLD + 0.05e-9
            new = VDD * ((gray(code) >> bit) & 1)
            points += [f"{start:.4e} {level}", f"{start + 20e-12:.4e} {new}"]
            level = new
        lines.append(f"Vgray{bit} gray{bit} 0 pwl({' '.join(points)})")
    clock_source = (f"pulse(0 {VDD} 0.1n 10p 10p {PERIOD / 2 - 10e-12:.3e} {PERIOD:.3e})" if clock else "0")
    deck = f"""* behavioural duty bank
.param vdd={VDD}
.include {spicerun.SPICE / 'behav' / 'duty_sync.sp'}
{chr(10).join(lines)}
Vclock clock 0 {clock_source}
Vsupply vdd 0 {VDD}
xbank gray0 gray1 gray2 gray3 gray4 gray5 clock duty0 duty1 duty2 duty3 duty4 duty5 vdd 0 duty_sync
.control
tran 1p {len(codes) * HOLD:.4e} 0 20p
wrdata lines.txt v(duty0) v(duty1) v(duty2) v(duty3) v(duty4) v(duty5)
quit
.endc
.end
"""
    (folder / "bank.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bank.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    table = np.loadtxt(folder / "lines.txt")
    read = []
    for index in range(len(codes)):
        row = table[np.searchsorted(table[:, 0], (index + 1) * HOLD - 0.1e-9), 1::2]
        read.append(sum(int(row[bit] > VDD / 2) << bit for bit in range(6)))
    return read


def test_behavioural_bank_decodes_every_code(tmp_path):
    codes = list(range(64)) + [31, 32, 31, 0, 63]
    print(f"stepping the Gray lines through {len(codes)} codes")
    assert run_bank(tmp_path, codes) == codes


def test_behavioural_bank_holds_without_its_clock(tmp_path):
    print("Gray lines stepped with the clock stopped")
    assert run_bank(tmp_path, [5, 40, 63], clock=False) == [0, 0, 0]


def test_behavioural_bank_has_the_transistor_banks_ports():
    behavioural = ports(spicerun.SPICE / "behav" / "duty_sync.sp")
    assert behavioural == ports(spicerun.SPICE / "duty_sync.sp")
    assert len(behavioural) == 15


def test_only_the_transistor_loop_carries_the_transistor_bank():
    assert "duty_sync.sp" in loop.TRANSISTOR_LEVELS
    for levels in (loop.SETTLING_LEVELS, loop.BEHAVIOURAL_LEVELS):
        assert "behav/duty_sync.sp" in levels and "duty_sync.sp" not in levels
