# One run folder per worker: what each gate check writes

Every check line declares what it writes (`out=`, `tools/run_checks.tcl`);
the runner refuses two checks that name one path, or one inside the other's folder, before
anything runs (`runner-check` plants both cases).

## How the declarations were taken
The whole gate of commit 053ce02 was run once with each check's command under
`strace -f -e trace=openat,creat,mkdir,mkdirat,rename,renameat,renameat2,unlink,unlinkat`
(a copy of `tools/run_checks.tcl` with that wrapper, in a clean clone, `make test`, 8 jobs,
2026-12-17: 128 passed, 0 failed, 1758 s wall). Every successful write, create, rename target
and unlink under the tree was collected per check; folders that several checks only created
(`mkdir -p`) were left out. Paths a tool opened relative to its own working folder (Magic,
ngspice, Verilator in their run folders) were not resolved; they lie in the folders of the
check that ran the tool. The strace wrapper and the scripts that read its output were not
committed (one-off).

## What it found: paths written by more than one check
| path | checks | fixed by |
|---|---|---|
| `build/views/rf16x16/sta/*` (sta scripts, logs, `top.v`) | `views-rf16x16-sta`, `fault-views-sta-rows` | the STA check writes `sta_fault_<fault>/` for a planted fault |
| `build/lef/rf16x16/read_place.tcl` | `lef`, `fault-lef`, `tile`, `fault-tile` | LEF faults in `build/lef/fault/<name>.<fault>/`; the gate's tile checks run `make tile-run` / `make tile-fault` on the LEF the `lef` check wrote |
| `views/rf16x16/rf16x16.lef` | `lef`, `tile`, `fault-tile` | as above |
| `build/slice/main/slice.spice` | `slice-netlist`, `slice-layout` | the netlist is a file rule (written when missing or older than `cells/slice`) |
| `build/bitcell/sch/rf_bitcell.spice` | `bitcell`, `bitcell-snm-crosscheck` | the cross-check writes its netlist in its own folder |

The two known before this run (`views-<name>-sta` with `fault-views-sta-rows`, `fault-lef` with
`tile`) are among them; the other three were found by this run. The `lef` check's `git diff`
wrote `.git/index` (index refresh): it now runs `git --no-optional-locks diff`.
