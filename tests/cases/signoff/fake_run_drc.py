# tests/cases/signoff/fake_run_drc.py -- a stand-in for the kit's run_drc.py, for
# tests/cases/signoff/kit_drc.tcl only (it is copied into a made-up kit folder there).
# It counts its runs in <fake kit>/runs.txt and, by the mode in <fake kit>/mode.txt:
#   crash       dies by signal 11 before writing any report (every run)
#   crash2      dies by signal 11 on its first two runs, then leaves the clean fixture
#               report (tests/fixtures/signoff/drc_clean) and exits 0
#   violations  leaves the one-violation fixture report (drc_one) and exits 1
import os, shutil, signal, sys
here = os.path.dirname(os.path.abspath(__file__))
kit = os.path.abspath(os.path.join(here, *[".."] * 5))
runs_f = os.path.join(kit, "runs.txt")
n = int(open(runs_f).read()) + 1 if os.path.exists(runs_f) else 1
open(runs_f, "w").write(str(n))
mode = open(os.path.join(kit, "mode.txt")).read().strip()
rundir = [a.split("=", 1)[1] for a in sys.argv[1:] if a.startswith("--run_dir=")][0]
fx = open(os.path.join(kit, "fixtures.txt")).read().strip()
if mode == "crash" or (mode == "crash2" and n <= 2):
    os.kill(os.getpid(), signal.SIGSEGV)
src = os.path.join(fx, "drc_clean" if mode == "crash2" else "drc_one")
os.makedirs(rundir, exist_ok=True)
for f in os.listdir(src):
    shutil.copy(os.path.join(src, f), rundir)
sys.exit(0 if mode == "crash2" else 1)
